# Limiter divider's tap slow to recover after a wake

With the drawn limiter divider simulated from its extraction in the macro, the first clean-clone CI run missed the row `function` at ss_cold. After the wake from an empty store at 0 dBm the output overshot to 1.51 V, and once the bias flag rose the limiter pulled it down to 1.09 V and held it there. The tap stayed within 1 mV of the 0.6 V reference while VOUT lay between 1.09 and 1.16 V, a ratio of 0.52 to 0.55 against the divider's 20/41 (0.488), and VOUT then crept up at about 10 mV/us. Its cycle means over the last 2 us of the 10 us run were 1.1382 to 1.1639 V. The return after the sag to 0.1 V at tt ended the same way (1.1368 to 1.1647 V), and `wake` at tt and ff_hot ended in the band but still rising (1.1529 to 1.1762 V and 1.1728 to 1.1936 V). The same testbenches on the schematic divider had ended between 1.21 and 1.22 V (`wake`, the clamp after its mend of the supply fall).

The tap sees the divider's resistance (about 2.5 Mohm) and its capacitance, about 0.7 pF through the OTA's input pair to VDD and 0.65 pF of XCL to VSS. The capacitive ratio is near 0.52, not 0.488, so a fast move of VOUT reaches the tap in the wrong ratio and the resistors take microseconds to correct it. The extraction adds about 1 fF between each chain node and its neighbour in the other arm and 34 fF from the tap to VSS, which slows the correction further. The limiter regulates the tap, not VOUT, so VOUT carries the tap's error for as long as it lasts.

The macro's testbenches now simulate the divider's schematic, and the drawn divider stays signed off in its own configuration. The divider needs its tap capacitance to VSS matched to its resistor ratio against the capacitance to VDD, the extracted wiring included, before it joins the macro. This stands in `signoff/pending`.
