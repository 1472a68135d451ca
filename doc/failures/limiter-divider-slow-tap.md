# Limiter divider's tap slow to recover after a wake

With the drawn limiter divider simulated from its extraction in the macro, the first clean-clone CI run missed the row `function` at ss_cold. After the wake from an empty store at 0 dBm the output overshot to 1.51 V, and once the bias flag rose the limiter pulled it down to 1.09 V and held it there. The tap stayed within 1 mV of the 0.6 V reference while VOUT lay between 1.09 and 1.16 V, a ratio of 0.52 to 0.55 against the divider's 20/41 (0.488), and VOUT then crept up at about 10 mV/us. Its cycle means over the last 2 us of the 10 us run were 1.1382 to 1.1639 V. The return after the sag to 0.1 V at tt ended the same way (1.1368 to 1.1647 V), and `wake` at tt and ff_hot ended in the band but still rising (1.1529 to 1.1762 V and 1.1728 to 1.1936 V). The same testbenches on the schematic divider had ended between 1.21 and 1.22 V (`wake`, the clamp after its mend of the supply fall).

The tap sees the divider's resistance (about 2.5 Mohm) and its capacitance, about 0.7 pF through the OTA's input pair to VDD and 0.65 pF of XCL to VSS. The capacitive ratio is near 0.52, not 0.488, so a fast move of VOUT reaches the tap in the wrong ratio and the resistors take microseconds to correct it. The extraction adds about 1 fF between each chain node and its neighbour in the other arm and 34 fF from the tap to VSS, which slows the correction further. The limiter regulates the tap, not VOUT, so VOUT carries the tap's error for as long as it lasts.

The macro's testbenches then simulated the divider's schematic until the divider was compensated. Read by simulation at the balance, the pairs' capacitance to VDD was about 1.1 pF rather than 0.7 pF, because the boost comparator's pair also hangs on TAP.

The 0.65 pF capacitor is replaced by five equal MIM plates of 22.5 um inside the divider, two from VDD to TAP and three from TAP to VSS. With the pairs' share and the extracted wiring (92 fF to VDD, 149 fF to VSS) added, the capacitance to VDD stands to that to VSS as 20/21, the inverse of the arms' resistances, so the tap follows a fast VDD at the divider ratio. The row `tap_step` (`signoff run signoff/lim_div.toml -j 2`, extracted divider) steps VDD from 1.23 V to 1.10 or 1.36 V in 10 ns. At 0.1 us after the edge, TAP is 0.08 to 5.38 % of its step away from the ratio over the three corners, against 18.5 to 38.8 % for the previous divider.

On the macro with the extracted divider, the wake testbench at 0 dBm with 20 uA prints `awake = 1` at tt, ss_cold and ff_hot. From an empty store the cycle means over the last 2 us are 1.2002 to 1.2035 V, 1.2065 to 1.2088 V and 1.1973 to 1.2018 V, and after RF returns onto a resting store 1.2225 to 1.2234 V, 1.2284 to 1.2287 V and 1.2188 to 1.2200 V. These runs went through a copy of the configuration with a 120 minute time-out, because the run from an empty store alone took about 28 minutes on the shared machine. The loop at tt keeps a margin of 67.26 deg (`signoff sim signoff/hilwatt.toml loop --corner tt --samples 0 -j 1`). At ff_hot it is 62.72 deg with one ring of the load step (step_gap_pp 5.16), against 49.76 deg with the previous divider.

One effect remains. During the ramp from 0 V the OTA is not yet biased and its pairs couple more of VDD into TAP, so the tap ends the ramp 16 to 24 mV above the ratio. Behind the larger plates this drains slowly, and VOUT ends the 10 us wake 18 to 20 mV under the level at which the return settles, still rising at 1 to 3 mV/us.
