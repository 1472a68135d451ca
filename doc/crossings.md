# Crossings

Before the corners count as closed, each block's short testbenches are run once, outside CI, at the crossings that the specification's ranges allow. `make crossings` runs `leak`, `iq`, `pg`, `loop`, `start`, `limiter_dc`, `limreg` and `dropout` without mismatch (`--samples 0`) on the corners of `benches/crossings.toml`, which adds them to the macro's configuration. The rectifier stage and the shunt are their extracted layouts, and the other blocks are schematics.

| Corner | Process | Temperature | Resistors and capacitors | Supply |
| --- | --- | --- | --- | --- |
| `ss_hot` | ss | 85 C | high | 1.2 V |
| `ff_cold` | ff | -40 C | low | 1.2 V |
| `ss_lowrc` | ss | -40 C | low | 1.2 V |
| `ff_hot_low` | ff | 85 C | low | 1.0 V |

The supply is the `vdd` of the testbenches that take it (`start`, and `iq`, whose row sets 1.0 V anyway). A row's own conditions still apply, so `leakage` runs at 85 C on every corner, which makes `ff_cold` and `ff_hot_low` the same leakage run.

| Row | Limit | ss_hot | ff_cold | ss_lowrc | ff_hot_low |
| --- | --- | --- | --- | --- | --- |
| `leakage` | at most 200 nA | 23.0 nA | 100.6 nA | 23.0 nA | 100.6 nA |
| `iq` | at most 2 uA | 0.904 uA | 0.920 uA | 0.782 uA | 1.387 uA |
| `pg_rise` | 1.04 to 1.16 V | 1.1007 V | 1.1008 V | 1.1007 V | 1.1022 V |
| `pg_hyst` | at least 50 mV | 80.0 mV | 80.2 mV | 80.5 mV | 79.9 mV |
| `loop_stability` | at least 45 deg | 58.4 deg | 61.5 deg | 60.9 deg | 49.1 deg |
| `startup` | at least 0.9 | 1.000000 | 0.999996 | 1.000000 | 0.999998 |
| `limiter_knee` | at most 30 nA | 0.678 nA | 0.029 nA | 0.029 nA | 1.675 nA |
| `limiter_full_load` | at most 1.247 V | 1.2315 V | 1.2310 V | 1.2353 V | 1.2282 V |
| `pg_dropout` | at least 0.95 V | 0.9857 V | 1.0049 V | 0.9386 V, missed | 0.9728 V |

Every block works at every crossing. The one miss is `pg_dropout` at `ss_lowrc`, where the power-good comparator is slowest, as at `ss_cold` (0.916 V). Both are the same open case of the design review (E1), and the row is on the pending list. The mismatch rows (`limiter_load_mismatch` on `limreg`) were not run here, and neither were the RF testbenches (`rf`, `wake`).
