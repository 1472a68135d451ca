# Full-load balance on the macro thrown off by its start

The limiter's full-load testbench now runs the macro behind the antenna at 0 dBm with the 20 uA load. Three ways of starting a free store failed at tt before the balance was taken from a held store instead. Each was a single run of `signoff sim signoff/hilwatt.toml limreg --corner tt`, with the extracted stage and shunt and the other blocks from their schematics.

| Start | What happened |
| --- | --- |
| store at 1.27 V, limiter from its operating point there | the gate starts high, the shunt draws milliamps, the store falls to 0.89 V within 30 ns and is back at 1.23 V only after 550 ns |
| store held at 1.235 V by an ideal source for 200 cycles, then released | held 6 mV above the balance, the shunt carries 2.7 mA against the rectifier's 0.2 mA, and on release the store falls to 1.05 V |
| store fed from 1.232 V through 1 kohm, limiter from its operating point at 1.21 V | the gate starts low and the OTA lifts it into the Miller capacitor at about 1 V/us, below the fast path's trip, so the store climbs to 1.40 V and is still there after 490 ns |

Each start throws the store far from the balance, and the divider's tap then returns to its resistive ratio with a time constant near 3 us (2.5 Mohm against about 1.3 pF), so no run of a few hundred cycles settles.

The testbench now finds the balance as the rf testbench does, from the current of a held store: one trial at 1.225 V gives the rectifier's current, the limiter's own current comes from operating points on a 2.5 mV grid above it and then on a 0.25 mV grid about the crossing, and the balance is where the two meet. The boost current is read from the operating point at the balance. A run takes about 35 s of one core at ss_cold.
