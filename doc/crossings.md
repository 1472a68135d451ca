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
| `iq` | at most 2 uA | 1.160 uA | 1.102 uA | 0.888 uA | 1.776 uA |
| `pg_rise` | 1.04 to 1.16 V | 1.1034 V | 1.1026 V | 1.1027 V | 1.1085 V |
| `pg_hyst` | at least 50 mV | 79.7 mV | 80.0 mV | 80.2 mV | 80.1 mV |
| `loop_stability` | at least 45 deg | 58.8 deg | 60.9 deg | 61.5 deg | 49.5 deg |
| `startup` | at least 0.9 | 1 | 1 | 1 | 1 |
| `bias_ok_edges` | exactly 1 | 1 | 1 | 1 | 1 |
| `limiter_knee` | at most 30 nA | 0.678 nA | 0.029 nA | 0.029 nA | 1.675 nA |
| `limiter_full_load` | at most 1.247 V | 1.2315 V | 1.2310 V | 1.2353 V | 1.2282 V |
| `pg_dropout` | at least 0.95 V | 1.0479 V | 1.0599 V | 1.0402 V | 1.0104 V |

These figures are from the run of `make crossings` after the third review's mends (E1, E4, E6, E7), which took 4 minutes on two cores. Every block works at every crossing and every row is met. The run before those mends had missed `pg_dropout` at `ss_lowrc` (0.9386 V), where the power-good comparator was slowest. The quiescent current at `ff_hot_low` (1.776 uA) was the highest of any corner in that run, on a limiter from before the OTA's boost hysteresis, the divider's tap plates and the clamp's sixteen-device trickle stack; the datasheet's "Quiescent current" gives the current circuit's, and the `iq` row itself is stated at tt. The mismatch rows (`limiter_load_mismatch` on `limreg`) were not run here, and neither were the RF testbenches (`rf`, `wake`).
