# Hilwatt

Hilwatt is a 915 MHz RF-to-DC harvester macro on SKY130 for a battery-free automotive sensor tag. It takes the field from a balanced 73 ohm antenna through an off-chip L-match and charges the tag's 100 pF store to a limited 1.23 V. A power-good output tells the tag when the store is usable.

The rectifier is three cross-coupled differential-drive stages (Wong and Chen, *Power efficient multi-stage CMOS rectifier design for UHF RFID tags*, Section 3), fed in parallel through MIM coupling capacitors and stacked in series at DC. Each stage sits in its own deep n-well, with its p-well tied to the stage's low node and its n-well to its high node, so every transistor has its body on its source and the stacked stages carry no body effect. A shunt limiter holds the store at 1.23 V, a power-good comparator with switched-tap hysteresis watches it, and a self-biased reference feeds both.

```
            off-chip                 Hilwatt macro
 antenna  +---------+  RFP  +-------------+-------------+-------------+
 73 ohm --| L-match |=======| rect_stage  | rect_stage  | rect_stage  |-- VOUT --+-- 100 pF store
 balanced | Q = 40  |  RFN  | VSS..V1     | V1..V2      | V2..VOUT    |          +-- load
          +---------+       +-------------+-------------+-------------+          |
                         VREF 0.6 V ----+--------------------------------+       |
                                        |                                |       |
           bias (OK) --> lim_clamp, lim_ota --> shunt gate <-- Miller C --+-------+
           bias -------> pg_monitor (pg_div taps switched by PG) --> PG
```

## Results

The table gives every row of the sign-off at each corner, with the source of its figure. The datasheet (`doc/datasheet.md`) carries the same table with the model's curves, the PCE loss budget, the power-good and start-up figures and the layout pictures. The table is written into both documents by `python3 doc/plots/rows_table.py build/signoff/hilwatt/spec/values.csv --run "..."` after a whole `signoff run signoff/hilwatt.toml`.

<!-- rows begin -->
<!-- rows end -->

Two findings of the design review's third review are mended only in part and stand on `signoff/pending`: in the wake testbench's sag to 0.1 V two limiter nodes are still pulled below VSS through their capacitors to VDD (E4), and on a weak wake at ss_cold the output still overshoots the band for a few microseconds (E7). No row is missed by either.

The drawn blocks' own rows are in the document "Layout": the stage's reverse current at 85 C (70.46 nA at ff_hot, at most 100 nA) and the shunt's full-load current (0.75018 mA at ss_cold, at least 0.75 mA), both from `signoff run` on `signoff/rect_stage.toml` and `signoff/shunt.toml`, extracted.

The weak rows hold down to these input powers with 3 uA, on the extracted stage and shunt (`make weak-margin`, that is `signoff sim signoff/hilwatt.toml rf --at prf_dbm=P --at rload=1e12 --at iload=3e-6 --corner C`, run before the third review's mends to the limiter, monitor and bias):

| Corner | Lowest power that holds | One decibel below | Lower still |
| --- | --- | --- | --- |
| tt | -15 dBm (1.2272 V) | -16 dBm, 1.1220 V, misses `weak_vout` | -17 dBm, 0.370 V |
| ss_cold | -14 dBm (1.2278 V) | -15 dBm, 0.785 V, PG low (0.783 V after the mends) | -16 and -17 dBm, no balance |
| ff_hot | -17 dBm (1.1692 V) | | |

At ss_cold the weak rows have one decibel of margin. The match's resonance moves from 892 MHz (ff_hot) to 935 MHz (ss_cold) as the chip's input capacitance changes, which costs at most 0.15 dB of input power at 915 MHz (`make resonance`, recorded in "Antenna match tuning").

## Sign-off

The project is signed off by the sign-off tool `signoff`, which the project needs installed. `signoff run signoff/hilwatt.toml` runs every testbench of the macro at the corners tt, ss_cold and ff_hot, with fixed-seed mismatch runs where matching matters, and holds each figure to the specification's limits in `signoff/hilwatt.limits.toml`. `signoff/rect_stage.toml` and `signoff/shunt.toml` judge the two drawn blocks: DRC, netgen LVS and one row on the extracted netlist each. The verdict is the last line of each run, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, a row each with its reason and figure.

Each run also plants the configuration's faults in a copy of the project and checks that a row catches them: the power-good tap switches driven the wrong way round (caught by `pg_hyst`), a missing via on the stage's hold capacitor (caught by LVS in the stage configuration), and the bias resistor typed a decade short (caught by `iq`, 8.35 uA at tt), a slip that the model sees through the limiter, monitor and bias current of its block simulations. With that slip applied to a copy, the `model` testbench at tt (`signoff sim signoff/hilwatt.toml model --corner tt`) gave a model PCE at -10 dBm into 33 kohm of 29.50 % instead of 42.09 %, with the transistors at 30.34 % instead of 43.46 %.

The macro holds no synthesised logic. Its power-good and clamp gates are transistor circuits inside the analog blocks, and they are judged by the analog rows. The specification's logic checks (the self-checking bench, the reset test in Icarus, the OpenROAD flow and the slack at slow and fast corners) therefore have nothing to judge. The configuration is of kind models with no Liberty, and signoff reports its logic, Liberty, arc and reference checks as not applicable. They will apply once the backscatter modulator brings logic.

## Model

`model/harvester.py` is a piecewise-linear switch-resistor model of the harvester, after Wong and Chen, *Power efficient multi-stage CMOS rectifier design for UHF RFID tags*, Section 5. It computes PCE, VOUT, output ripple and the split of the available power against input power and load in about a second a point. Its parameters come from block simulations that the `model` testbench makes at each corner on the cells under sign-off, so the stage is the extracted one. The same testbench runs the transistors at -14 and -10 dBm into 33 kohm, and the row `model_agreement` holds the larger PCE difference to 3 percentage points. The datasheet describes the model and its parameters, and `make model-curves` writes its curves and loss budget.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| RFP, RFN | input | differential RF from the L-match, no DC path on chip |
| VOUT | output | rectified and limited store, 1.23 V nominal, 100 pF off-chip |
| PG | output | power-good in the VOUT domain, high above 1.10 V, low again below 1.02 V (static thresholds) |
| VREF | input | 0.6 V reference, driven through 10 kohm |
| VSS | ground | ground and substrate |

## Layout

The rectifier stage and the shunt device are drawn in Magic from the kit's device generators (`layout/rect_stage.tcl`, `layout/shunt.tcl`), and both pass DRC and netgen LVS in their own sign-off configurations. Every testbench that holds them simulates their extracted netlists, and the other blocks are still schematics with estimated wire loads. The stage's deep n-well and p-well junctions, which Magic does not extract, stay in the rectifier parent with the drawn areas. The document "Layout" gives the parasitics of every drawn net.

| Rectifier stage (71.5 by 51.1 um) | Shunt (21.8 by 7.0 um) |
| --- | --- |
| ![rectifier stage](doc/pictures/rect_stage.png) | ![shunt](doc/pictures/shunt.png) |

## Getting started

The project needs the sign-off tool `signoff`, ngspice 45, Magic, the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy, SciPy, Matplotlib and pytest (from `requirements.txt`). On a machine of the project's kind every tool but pytest is already installed. The sign-off verdict of `signoff run` is its last line, and only SIGNOFF PASS is signed off.

Two commands set up and run everything on a fresh machine. The first draws the layouts and runs the main job, the rf testbench at typical, -10 dBm and 33 kohm. The second runs the tests.

```
make rf
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it installs the packages, runs `make test`, draws the layouts with `make layout`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. One whole CI run in a clean clone with an empty HOME took 1392 s (23.2 minutes) on 8 cores, 1373 s of it in `signoff run signoff/hilwatt.toml` and 13 s in the two drawn blocks' configurations. The checks of the design review are `make review-r1`, `make review-r6`, `make review-r8`, `make review-e2`, `make review-e3` and `make review-e7`, recorded in the Design review. `make crossings` runs the blocks' short testbenches at the crossings of the specification's ranges, recorded in "Crossings", `make weak-margin` runs the weak rows below their input power, `make resonance` reads the chip's input impedance and the match's resonance at every corner, `make weak-wake` records a wake from an empty store at -14 dBm with 3 uA (over an hour), `make bias-tempco` applies the bias resistor's temperature coefficient by hand (recorded in "Bias resistor temperature coefficient"), `make match` tunes the match again on the extracted stage, `make model-curves` runs the `model` testbench at every corner and writes the datasheet's model curves, loss budget and agreement table, and `make wake-plot` writes the datasheet's wake plots.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | one hand-written SPICE subcircuit for each leaf block |
| `layout/` | the Magic scripts of the drawn blocks and the picture script |
| `top/` | the parent netlists `rectifier`, `limiter` and `hilwatt`, which the testbenches include |
| `benches/` | ngspice testbenches, the Python command testbenches `rf.py`, `wake.py`, `dropout.py` and `model.py` with their shared `harvest.py`, and the match (`match.spice`, written by `tune_match.py`) |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | pytest tests of the testbenches' own measurements, and the planted faults in `tests/faults/` |
| `model/` | the Python harvester model |
| `doc/` | the datasheet with its plots and their scripts (`doc/plots/`), the model's parameters and records at each corner (`doc/model/`, written by `make model-curves`), the design review, the layout, the match tuning record, the crossings and a note for each design failure |

## Testbenches

| Testbench | What it runs | Figures |
| --- | --- | --- |
| `rf` | the macro behind the antenna and match. Each trial holds VOUT at a precharge through a bench source and reads the source's mean current over the last 100 of 300 RF cycles, which is the current a free store would take there. A trial continues from its own window means until its last two 100-cycle windows agree within 1 % of the load current, or prints nothing. The first trial starts V1 and V2 at thirds, and later ones start from the nearest settled trial, scaled. The search brackets the balance against the current that load, limiter, monitor and bias draw with RF off (from operating points), stops below 1 % of the load current within six trials, and prints nothing otherwise, saying so where the store loses current even at 0.05 V. PCE counts the held store's current as its energy change. `--carrier` sets the RF frequency, and `--impedance` also prints the chip's input impedance and the match's resonance. | `pce_pct`, `vout_v`, `pg_high`, `vpair_max_v` |
| `wake` | the macro at 0 dBm and 20 uA: 10 us from an empty store, RF returning onto a store resting at 1.2 V, and RF returning after the load has let the store sag to 0.1, 0.5 and 0.9 V | `awake`, `vpair_max_v` |
| `leak` | chain, shunt and clamp from a 1.2 V store with RF off, every stage started resolved, after a 50 us settling transient | `ileak_na` |
| `iq` | limiter, monitor and bias at VOUT = 1.0 V, from a transient | `iq_ua` |
| `pg` | bias, divider and monitor on a slow VOUT ramp up and down, PG loading a kit inverter | `vrise_v`, `hyst_mv` |
| `loop` | limiter loop gain by double injection at the shunt gate, at 1 uA, 60 uA and full load | `pm_deg` |
| `start` | the bias on 1 us and 1 ms ramps from zero and after sags to 0.1 to 0.9 V, and on 20 and 100 us ramps from zero with 5 mV of 2 MHz ripple | `ibias_ratio`, `ok_edges` |
| `limiter_dc`, `limreg` | the limiter's knee and full-load balance, and its settled VOUT at full load | `ishunt_120_na`, `vout_full_v`, `vout_v` |
| `dropout` | the macro with RF removed from a resting 1.23 V store, 20 uA discharging it to 0.6 V | `vout_pg_fall_v` (printed only when PG falls exactly once) |
| `limstep` | the limiter and bias on a 200 kohm stand-in for the rectifier at -14 dBm with 2 uA of excess, rising through the balance | `peak_v`, `above_us` (no row) |
| `wake_record` | the macro from an empty store for 100 us, run by `make weak-wake` at -14 dBm and 3 uA: the overshoot, the settling into the band and the rising edges of OK and PG | `peak_v`, `above_band_us`, `settle_us`, `ok_edges`, `pg_edges`, `pg_rise_us` (no row) |
| `model` | block simulations of the stage, its wells and the limiter, monitor and bias at the corner, the model at -14 and -10 dBm into 33 kohm, and the rf testbench at the same two points | `pce_err_pp`, with the model's and the transistors' PCE and VOUT |
| `stage_leak` (stage configuration) | one extracted stage at 0.4 V, RF pins at ground, resolved start, 85 C | `ileak_na` |
| `shunt_iv` (shunt configuration) | the extracted shunt with D at 1.23 V and the gate at 0.8117 V | `id_ma` |

`vpair_max_v` is the largest voltage between any two terminals of any kit device of the macro over the measured window. The RF testbenches take their device list from the netlists that signoff hands them.

The deep n-well diodes of the kit carry a series resistance near 1e-11 ohm in ngspice, which leaves microamp rounding errors on the stage rails. Every testbench that holds the rectifier therefore sets `rs=0` on those diode models with `altermod` before its transient.
