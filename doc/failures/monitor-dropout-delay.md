# Power-good late on RF dropout

When RF is removed from a regulated store and the 20 uA load discharges the 100 pF store at 0.2 V/us, PG must fall close to its static falling threshold of 1.02 V. The `pg_dropout` row asks for a single fall at a store voltage of at least 0.95 V. With the 0.8 pF speed-up capacitor across the divider's top resistor, PG fell at 0.916 V at ss_cold.

The speed-up capacitor brings TAPF down with the store, so the selected tap crosses VREF at about 1.06 V even at ss_cold. The remaining 0.15 V came from the comparator. Its bias follows the falling store, so at ss_cold the tail carried only about 26 nA near 1.0 V. With that current the W=8 L=4 pair's gate lagged TAPF by about 40 mV behind the tap switch, and O1 had to swing from VDD down by a PMOS VSG (about 0.45 V) before the gain stage turned over, through the drains of the large pair and the W=4 L=2 mirror.

The pair is now W=4 L=2 and the mirror W=2 L=2, which cuts the capacitance that the tail must slew by about four. The tail grows from two to three NB units. The static thresholds stay within a few millivolts, and the rising threshold spreads by 10 mV (one sigma) under mismatch instead of 8 mV.

| Monitor | tt | ss_cold | ff_hot | ss_lowrc |
| --- | --- | --- | --- | --- |
| W=8 L=4 pair, W=4 L=2 mirror, tail 2 NB | 0.997 V | 0.916 V | 0.973 V | 0.939 V |
| W=4 L=2 pair, W=2 L=2 mirror, tail 2 NB | 1.029 V | 0.998 V | 0.993 V | 1.009 V |
| W=4 L=2 pair, W=2 L=2 mirror, tail 3 NB | 1.043 V | 1.022 V | 1.005 V | 1.029 V |
| the same with the 50 fF load on PG | 1.043 V | 1.022 V | 1.005 V | 1.028 V |

The table gives the store voltage at PG's fall from `signoff sim signoff/hilwatt.toml dropout --corner CORNER --samples 0`, and for ss_lowrc from `signoff sim benches/crossings.toml dropout --corner ss_lowrc --samples 0`. The stage and shunt are extracted and the monitor is simulated from its schematic. The fall now lies above the static threshold, because the speed-up capacitor leads the tap by more than the comparator lags.

The last row is the monitor as built, with the load capacitor on PG from the note "Power-good kicked past the rails by its own driver". Its cost and static figures are listed below.

| Row | Before | After | Run |
| --- | --- | --- | --- |
| `iq` | 0.916 uA | 0.962 uA | `iq --corner tt` |
| `pg_rise` | 1.1007 V | 1.1024 V | `pg --corner tt` |
| `pg_hyst` | 80.0 mV | 79.8 mV | `pg --corner tt` |
| `pg_rise_mismatch` | 1.0861 to 1.1172 V | 1.0876 to 1.1242 V | `pg --corner tt --samples 30` |
| `pg_hyst_mismatch` | 77.2 to 82.5 mV | 77.9 to 81.9 mV | `pg --corner tt --samples 30` |

Under mismatch at ss_cold the rising threshold spans 1.0875 to 1.1240 V and at ff_hot 1.0927 to 1.1286 V, with the hysteresis at least 78.0 mV. The `startup` row stays at 0.999998 or better at every corner, and the inverted tap-switch fault still leaves no hysteresis (-0.003 mV at tt).
