# Power-good late on RF dropout

When RF is removed from a regulated store and the 20 uA load discharges the 100 pF store at 0.2 V/us, PG must fall close to its static falling threshold of 1.02 V. The `pg_dropout` row asks for a single fall at a store voltage of at least 0.95 V. With the 0.8 pF speed-up capacitor across the divider's top resistor, PG fell at 0.916 V at ss_cold.

The speed-up capacitor brings TAPF down with the store, so the selected tap crosses VREF at about 1.06 V even at ss_cold. The remaining 0.15 V came from the comparator. Its bias follows the falling store, so at ss_cold the tail carried only about 26 nA near 1.0 V. With that current the W=8 L=4 pair's gate lagged TAPF by about 40 mV behind the tap switch, and O1 had to swing from VDD down by a PMOS VSG (about 0.45 V) before the gain stage turned over, through the drains of the large pair and the W=4 L=2 mirror.

The pair is now W=4 L=2 and the mirror W=2 L=2, which cuts the capacitance that the tail must slew by about four. That alone meets the row with margin at nominal mismatch. The tail then grows from two to four NB units, because the fall spreads by 15 to 17 mV (one sigma) under mismatch and a three-unit tail let one sample of 30 fall at 0.957 V. The static thresholds move by a few millivolts, and the rising threshold spreads by 10 mV (one sigma) under mismatch instead of 8 mV.

| Monitor | tt | ss_cold | ff_hot | ss_lowrc | ss_cold, 30 samples |
| --- | --- | --- | --- | --- | --- |
| W=8 L=4 pair, W=4 L=2 mirror, tail 2 NB | 0.997 V | 0.916 V | 0.973 V | 0.939 V | not run |
| W=4 L=2 pair, W=2 L=2 mirror, tail 2 NB | 1.029 V | 0.998 V | 0.993 V | 1.009 V | not run |
| the same, tail 3 NB | 1.043 V | 1.022 V | 1.005 V | 1.028 V | 0.957 to 1.056 V |
| the same, tail 4 NB | 1.053 V | 1.037 V | 1.011 V | 1.040 V | 0.981 to 1.065 V |

The table gives the store voltage at PG's fall from `signoff sim signoff/hilwatt.toml dropout --corner CORNER --samples 0` (the last column with `--samples 30`), and for ss_lowrc from `signoff sim benches/crossings.toml dropout --corner ss_lowrc --samples 0`. The stage and shunt are extracted and the monitor is simulated from its schematic. The last two rows include the 50 fF load on PG from the note "Power-good kicked past the rails by its own driver", which moves the fall by 1 mV at most. The fall lies above the static threshold at nominal mismatch, because the speed-up capacitor leads the tap by more than the comparator lags.

The last row is the monitor as built. Its cost and static figures are listed below.

| Row | Before | After | Run |
| --- | --- | --- | --- |
| `iq` | 0.916 uA | 1.022 uA | `iq --corner tt` |
| `pg_rise` | 1.1007 V | 1.1030 V | `pg --corner tt` |
| `pg_hyst` | 80.0 mV | 79.9 mV | `pg --corner tt` |
| `pg_rise_mismatch` | 1.0861 to 1.1172 V | 1.0886 to 1.1243 V | `pg --corner tt --samples 30` |
| `pg_hyst_mismatch` | 77.2 to 82.5 mV | 77.9 to 81.9 mV | `pg --corner tt --samples 30` |

Under mismatch at ss_cold the rising threshold spans 1.0879 to 1.1247 V and at ff_hot 1.0954 to 1.1297 V, with the hysteresis at least 78.0 mV. The inverted tap-switch fault still leaves no hysteresis (0 mV at tt).
