# Limiter slow to catch a weak field

When a weak field lifts the store through the limiter's balance, the output passes the 1.26 V end of the regulation band and stays above it for tens of microseconds. From an empty store at -14 dBm (ss_cold, schematic) the output reached 1.366 V at 64 us before the limiter brought it back to 1.259 V at 80 us.

Below the balance the OTA holds the shunt gate near VSS. Once the store passes 1.23 V the gate must climb about 0.4 V (0.55 V at ss_cold) before the shunt conducts, and the OTA charges the 5 pF Miller capacitor with at most its tail current, 150 nA at tt, so about 30 mV/us. The tail replica of the shunt helps only once the shunt itself conducts.

The `limstep` testbench shows the effect without RF: a 200 kohm Norton stand-in for the rectifier at -14 dBm gives the 3 uA load plus 2 uA of excess at 1.23 V, so the store rises through the balance at about 20 mV/us. The figures below are from `signoff sim signoff/hilwatt.toml limstep --samples 0` (schematic), with the time above 1.26 V counted from the first crossing of 1.23 V.

| Limiter | tt peak, above 1.26 V | ss_cold | ff_hot |
| --- | --- | --- | --- |
| first cut, tail 1.5 times IB | 1.359 V, 24.2 us | 1.420 V, 38.3 us | 1.306 V, 17.2 us |
| lvt replica | 1.356 V, 17.4 us | 1.417 V, 22.8 us | 1.303 V, 14.4 us |
| lvt replica and tail 3 times IB | 1.326 V, 13.6 us | 1.381 V, 17.3 us | 1.279 V, 10.8 us |

With the lvt replica and a tail of 3 times IB, the quiescent current at 1.0 V rose from 0.80 to 0.92 uA (tt), the knee current at 1.20 V was 1.67 nA (ff_hot), full-load VOUT 1.2353 V (ss_cold), and the worst phase margin fell from 57.1 to 49.6 deg (ff_hot). A larger tail would cost more phase margin at ff_hot, so the output still left the band for 11 to 17 us.

The OTA now has a slew boost that acts only far from the balance. A small comparator pair of its own, with a 10 % skew in its mirror, goes high once TAP is 6 to 8 mV above the reference (DC, schematic). It then switches about 20 times IB onto the gate through a follower whose gate sits one diode above a one-finger replica of the shunt. The gate leaves VSS at 0.2 to 0.7 V/us and slows near the level at which the shunt carries 1 to 1.5 uA, so the boost cannot throw the store far below the band. Below the balance and at every regulated point the comparator is low, so the knee, the full-load point and the loop's margin are set by the OTA alone. The table's last row and the rows below are from the same commands with the extracted shunt and the other cells from the schematic.

| Limiter | tt peak, above 1.26 V | ss_cold | ff_hot |
| --- | --- | --- | --- |
| slew boost | 1.259 V, 0 us | 1.286 V, 7.5 us | 1.248 V, 0 us |

The lowest VOUT after the peak is 1.209 V (tt), 1.216 V (ss_cold) and 1.201 V (ff_hot). Over 30 mismatch samples at ss_cold (`limstep --corner ss_cold --samples 30`) the peak is 1.277 to 1.304 V and the time above 1.26 V 6.3 to 9.4 us. The boost costs 0.10 uA of quiescent current (`iq` 1.026 uA at tt). The knee stays at 1.67 nA (ff_hot, 2.50 nA at worst over 30 samples), full-load VOUT at 1.2353 V (ss_cold, and 1.2281 to 1.2408 V over 30 samples in `limreg`), and the worst phase margin is 50.1 deg (ff_hot). These come from `iq`, `limiter_dc`, `limreg` and `loop`.

At ss_cold the comparator fires about 1 us late, at 12 mV above the balance, and the follower stops the gate below the 0.53 V the shunt needs there, so the first overshoot is smaller but not removed at that corner. In one of the 30 samples at ss_cold the comparator's offset leaves its output partly high at the settled point. The follower is then off, because the gate sits above the boost's stop level, but with less than about 1 uA of excess such a sample would hold the store a few millivolts lower in a slow cycle.

The comparator and the boost were reworked later, with hysteresis and a larger pair (note "Limiter boost comparator without hysteresis").
