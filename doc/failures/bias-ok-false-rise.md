# Bias OK flag rose with a dead core on a slow ramp

## Seen
On a slow wake at ss_cold (-14 dBm, 3 uA, from an empty store) OK rose at VOUT 0.891 V, fell at 1.002 V for 4.6 us and rose again at 1.094 V. The bias alone shows the same double rise on a slow ramp at ss_cold. With the start testbench's rippled ramps (`signoff sim signoff/hilwatt.toml start --corner ss_cold`, schematic) OK rose twice on both the 20 us and the 100 us ramp, first at VDD 0.914 and 0.821 V, while the output sinks still carried no current.

## Cause
The first rise is false. At ss_cold the core stays dead up to about 1 V on such a ramp, and every core and detector device carries femtoamps, so CREEP, DEAD and RUN only follow the supply through their capacitances (CREEP and DEAD near 0.4 and 0.15 of VDD, RUN near 0.75 of VDD). The OK gate read RUN as high, and T is high by its own pull-up whenever the core carries no current, so OK rose. Near 1 V the dead-core detector's pull-up gained enough current to lift DEAD. RUN then fell, which dropped OK and fired the kick, and OK came back once the core ran. No detector flipped back from a good state, so hysteresis or a latch on OK would only have held a false OK high through the kick, with the limiter's OTA unbiased and its clamp released.

## Fix
OK now also needs a low IDLE. IDLE compares a VN copy of the core (two units) with a VP copy (one unit), and a MIM capacitor to VDD holds it high while no real current flows. It falls as soon as the output sinks conduct, and it stays high in a creeping core. The same start runs now give one rise at every corner: first high at 1.195 and 1.019 V (ss_cold, 20 and 100 us ramps), 0.974 and 0.751 V (tt) and 0.702 and 0.545 V (ff_hot). The start testbench prints the worst count as `ok_edges`. The IDLE leg adds 12 nA to `iq` at tt (0.916 to 0.929 uA).
