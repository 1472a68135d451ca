# Limiter slow to catch a weak field

When a weak field lifts the store through the limiter's balance, the output passes the 1.26 V end of the regulation band and stays above it for tens of microseconds. From an empty store at -14 dBm (ss_cold, schematic) the output reached 1.366 V at 64 us before the limiter brought it back to 1.259 V at 80 us.

Below the balance the OTA holds the shunt gate near VSS. Once the store passes 1.23 V the gate must climb about 0.4 V (0.55 V at ss_cold) before the shunt conducts, and the OTA charges the 5 pF Miller capacitor with at most its tail current, 150 nA at tt, so about 30 mV/us. The tail replica of the shunt helps only once the shunt itself conducts.

The `limstep` testbench shows the effect without RF: a 200 kohm Norton stand-in for the rectifier at -14 dBm gives the 3 uA load plus 2 uA of excess at 1.23 V, so the store rises through the balance at about 20 mV/us. The figures below are from `signoff sim signoff/hilwatt.toml limstep --samples 0` (schematic), with the time above 1.26 V counted from the first crossing of 1.23 V.

| Limiter | tt peak, above 1.26 V | ss_cold | ff_hot |
| --- | --- | --- | --- |
| first cut, tail 1.5 times IB | 1.359 V, 24.2 us | 1.420 V, 38.3 us | 1.306 V, 17.2 us |
| lvt replica | 1.356 V, 17.4 us | 1.417 V, 22.8 us | 1.303 V, 14.4 us |
| lvt replica and tail 3 times IB | 1.326 V, 13.6 us | 1.381 V, 17.3 us | 1.279 V, 10.8 us |

The OTA now has the lvt replica and a tail of 3 times IB. The quiescent current at 1.0 V rises from 0.80 to 0.92 uA (tt), the knee current at 1.20 V is 1.67 nA (ff_hot), full-load VOUT is 1.2353 V (ss_cold), and the worst phase margin falls from 57.1 to 49.6 deg (ff_hot). A larger tail would cost more phase margin at ff_hot, so the peak of the first approach is not removed: the output still leaves the band for 11 to 17 us with 2 uA of excess. Removing it needs a gate that waits near the shunt's threshold below the balance without raising the knee current, which has not been designed.
