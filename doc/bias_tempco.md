# Bias resistor temperature coefficient

The bias block sets its branch current as n VT ln 8 / R, with R a single res_xhigh_po_0p35 of l = 190 um (XRS, about 1.40 Mohm). ngspice drops the temperature coefficient of this resistor, so every simulated corner uses the resistance at the model's nominal temperature. The dividers of the limiter and the power-good monitor are ratios of like resistors and do not care, but the bias current follows XRS directly.

## Coefficients

The kit model (`sky130_fd_pr__res_xhigh_po` in `libs.tech/combined/continuous/models_resistors.spice`) gives the body these coefficients about tnom = 25 C:

| Coefficient | Value |
| --- | --- |
| tc1 | -1.47e-3 - 5e-7 rs per kelvin, with rs the corner's sheet resistance in ohm |
| tc2 | 2.7e-6 per kelvin squared |

The rs term is easy to miss. It makes tc1 -2.62e-3 at the high-resistance corners (rs = 2300 ohm) and -2.32e-3 at the low ones (rs = 1700 ohm), well above the -1.47e-3 of the first term alone. The resistance at a temperature T is scaled by 1 + tc1 dT + tc2 dT^2, with dT = T - 25 C:

| Corner | Sheet | dT | Scale | Scale with tc1 = -1.47e-3 only |
| --- | --- | --- | --- | --- |
| ss_cold (-40 C) | 2300 ohm | -65 K | 1.18171 | 1.10696 |
| ff_hot (85 C) | 1700 ohm | 60 K | 0.87052 | 0.92152 |

The runs below use the full kit expression (first scale column), which moves the current furthest.

## Applying the scale

The cell carries the parameter `bias_res_scale`, which multiplies the length of XRS. The cell sets it to 1 itself, so CI and every testbench run unchanged. A configuration applies another value through the params of a corner, and `benches/tempco.toml` adds two such corners, `ss_cold_tc` and `ff_hot_tc`, to the sign-off configuration.

An ngspice deck (pg, loop, start) receives the corner's params after the cells, so the corner's value wins. The Python testbenches include the corner's header ahead of the cells, where the cell's own default would win. For them, `benches/tempco.py` writes a copy of the cells with the default replaced by the corner's value and then runs the named testbench on it. The configuration names these runs `dropout_tc` and `wake_tc`. The scale reaches the cell in both routes: the start testbench's reference current falls from 69.8 to 58.9 nA at ss_cold and rises from 160.4 to 183.2 nA at ff_hot (IBL, twice the branch current), and each Python run logs the scale it applied.

`make bias-tempco` runs pg, loop, start, dropout and wake at ss_cold and ff_hot with scale 1, and then the same testbenches at `ss_cold_tc` and `ff_hot_tc`, with wake at 0 dBm and 20 uA as in its rows. On two cores wake takes about 25 minutes at ss_cold and 13 minutes at ff_hot. The target makes every run before it fails on a missed row.

## Results

Each figure comes from `make bias-tempco` (runs in `build/tempco/plain`, `plain_wake`, `kit` and `kit_wake`) on the circuit with the third review's mends (E1, E4, E6, E7), with the bias, divider, monitor, limiter OTA and clamp from their schematics. The dropout, wake and loop testbenches use the extracted rectifier stage and shunt. In the scaled columns the dropout and wake figures are printed as `dropout_tc` and `wake_tc`, which no row judges, so they are compared with the limits here. The whole target took 52 minutes while other runs shared the machine.

| Row | Figure | Limit | ss_cold, scale 1 | ss_cold, scale 1.18171 | ff_hot, scale 1 | ff_hot, scale 0.87052 |
| --- | --- | --- | --- | --- | --- | --- |
| `pg_rise` | `pg.vrise_v` | 1.04 to 1.16 V | 1.1026 V | 1.1027 V | 1.1085 V | 1.1081 V |
| `pg_hyst` | `pg.hyst_mv` | at least 50 mV | 80.01 mV | 80.05 mV | 80.05 mV | 80.00 mV |
| `loop_stability` | `loop.pm_deg` | at least 45 deg | 70.24 deg | 71.79 deg | 50.20 deg | 48.09 deg |
| `startup` | `start.ibias_ratio` | at least 0.9 | 1 | 1 | 1 | 1 |
| `bias_ok_edges` | `start.ok_edges` | exactly 1 | 1 | 1 | 1 | 1 |
| `pg_dropout` | `dropout.vout_pg_fall_v` | at least 0.95 V | 1.0374 V | 1.0323 V | 1.0104 V | 1.0124 V |
| `function` | `wake.awake` | 1 | 1 | 1 | 1 | 1 |
| `wake_stress` | `wake.vpair_max_v` | at most 1.95 V | 1.5353 V | 1.5405 V | 1.4965 V | 1.4965 V |

The power-good thresholds do not move, since the monitor compares ratios against VREF. The loop's phase margin at ff_hot falls by 2.1 deg with the larger hot bias current and stays 3.1 deg above its limit. The dropout figure at ss_cold falls by 5 mV with the smaller cold bias current. Every wake ends awake, and the largest terminal pair moves by no more than 5 mV. No row moves out, so nothing needed mending.

Before the mends of E1 and E7, the same target had given a dropout figure of 0.9203 V at ss_cold (0.8969 V scaled), already missed, and a loop margin of 49.64 deg at ff_hot (47.50 deg scaled).
