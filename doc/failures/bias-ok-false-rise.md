# Bias OK flag rose with a dead core on a slow ramp

## Seen
On a slow wake at ss_cold (-14 dBm, 3 uA, from an empty store) OK rose at VOUT 0.891 V, fell at 1.002 V for 4.6 us and rose again at 1.094 V. The same double rise is seen on the bias alone with a 0 to 1.2 V ramp over 60 us at ss_cold: OK rises at 0.85 V, falls at 0.98 V and rises at 1.08 V. The output sinks carry no current until the last rise.

## Cause
The first rise is false. At ss_cold the core is dead up to about 1 V on such a ramp, and every core and detector device carries femtoamps, so CREEP, DEAD and RUN only follow the supply through their capacitances (CREEP and DEAD near 0.4 and 0.15 of VDD, RUN near 0.75 of VDD). The OK gate read RUN as high, and T is high by its own pull-up whenever the core carries no current, so OK rose. Near 1 V the dead-core detector's pull-up gained enough current to lift DEAD. RUN then fell, which dropped OK and fired the kick, and OK came back once the core ran. Nothing flipped back from a good state, so hysteresis on OK alone would have held a false OK high through the kick.

## Fix
OK now also needs a low IDLE. IDLE compares a VN copy of the core (two units) with a VP copy (one unit), and a MIM capacitor to VDD holds it high while no real current flows. It falls as soon as the output sinks conduct, and stays high in a creeping core. On the 60 us ramp OK now rises once, at 1.08 V (ss_cold), 0.81 V (tt) and 0.58 V (ff_hot). The start testbench counts OK's rising edges on slow ramps with ripple (`ok_edges`). The IDLE leg adds 12 nA to the quiescent current at tt.
