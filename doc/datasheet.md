# Hilwatt datasheet

Hilwatt is a 915 MHz RF-to-DC harvester macro on SKY130 for a battery-free automotive sensor tag. It takes the field from a balanced 73 ohm antenna through an off-chip L-match, rectifies it in three cross-coupled differential-drive CMOS stages (Wong and Chen, *Power efficient multi-stage CMOS rectifier design for UHF RFID tags*, Section 3), and charges the tag's 100 pF store. Each stage sits in its own deep n-well with its wells on its own DC nodes, so the stacked stages carry no body effect. A shunt limiter holds the store at 1.23 V, a power-good comparator with switched-tap hysteresis tells the tag when the store is usable, and a self-biased reference feeds both.

Every figure below names where it comes from: the Python model, the schematic, or the extracted layout. The rectifier stage and the shunt device are drawn, and every testbench that holds them simulates their extracted netlists. The limiter's amplifier, divider and clamp, the power-good divider and comparator, and the bias block are schematics with estimated wire loads.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| RFP, RFN | input | differential RF from the L-match, no DC path on chip |
| VOUT | output | rectified and limited store, 1.23 V nominal, 100 pF off-chip |
| PG | output | power-good in the VOUT domain, loaded by one kit inverter in every testbench |
| VREF | input | 0.6 V reference, driven through 10 kohm |
| VSS | ground | ground and substrate |

## Operating conditions

| Quantity | Range |
| --- | --- |
| Carrier | 902 to 928 MHz, 915 MHz nominal |
| Available input power | -14 to 0 dBm from a balanced 73 ohm antenna |
| Match | 2 x 48.71 nH with Q = 40 (7.0 ohm a leg) in series, 146.8 fF across the pins, tuned once at tt, -10 dBm and 33 kohm |
| Store | 100 pF at VOUT |
| Load | 33 kohm, or 3 to 20 uA |
| Temperature | -40 to 85 C |
| Process corners | tt at 27 C, ss at -40 C with high R and C (ss_cold), ff at 85 C with low R and C (ff_hot) |

## Electrical characteristics

The table holds every row of the sign-off with its figure at each corner. Rows marked "project row" are the project's own additions to the specification.

<!-- rows begin -->
<!-- rows end -->

## Efficiency

PCE is DC power into the load over the power available from the antenna, with the limiter and the power-good monitor connected. The transistor figure comes from the rf testbench, which holds the store at trial voltages until the current it takes vanishes (see the README).

![PCE and ripple against input power](plots/model_power.png)

The curves are the model's, at 33 kohm and at 3 and 20 uA, and the circles are the transistors at -14 and -10 dBm into 33 kohm at each corner. Above about -8 dBm the limiter holds VOUT near 1.23 V, so PCE into a fixed load falls as the power rises. The model's ripple is the store's droop while the bridge switches are open, and it stays below a millivolt because the 100 pF store is large against the load current over half an RF period.

![PCE and ripple against load at -10 dBm](plots/model_load.png)

PCE at -10 dBm into 33 kohm against the carrier, at tt, from the transistors (`make review-e3` and the CI run, extracted stage and shunt):

| Carrier | 902 MHz | 915 MHz | 928 MHz |
| --- | --- | --- | --- |
| PCE | 42.77 % | 43.46 % | 44.12 % |

The 902 and 928 MHz figures were made before the third design review's mends to the limiter, monitor and bias, which draw under 1.3 uA below 1.2 V. The match resonates at 924 MHz at tt, so the upper band edge gains slightly.

The lowest available power at which the weak rows (`weak_vout`, `weak_pg`) hold with 3 uA, in steps of 1 dB, from the transistors (`make weak-margin`, extracted stage and shunt, run before the third review's mends):

| Corner | Lowest power that holds | One decibel below |
| --- | --- | --- |
| tt | -15 dBm (1.2272 V) | -16 dBm gives 1.1220 V |
| ss_cold | -14 dBm (1.2278 V) | -15 dBm gives 0.785 V, PG low |
| ff_hot | -17 dBm (1.1692 V) | not run |

## PCE loss budget

The budget splits the available power at -10 dBm into 33 kohm among the loss mechanisms of the model, at the model's own operating point. The shares add up to the available power. The model's PCE is the last line of each column, and the transistors' PCE at the same point is given beside it.

<!-- budget begin -->
<!-- budget end -->

![PCE loss budget](plots/loss_budget.png)

Reflection at the match is what the fixed L-match does not deliver into the coil and chip. The coil loss is the match's series resistance (Q = 40). Conduction is the heat in the bridge switches while they carry forward current. Reverse leakage gathers the switches' reverse conduction, the loss element of Wong and Chen's Section 5, the stage's off-state leakage and the well junctions. The loss element is fitted as the rest of the stage's measured input power after the switch model, so it is negative where the switch model overstates that power. The coupling capacitors' plate resistance is read from a lone kit capacitor and dissipates nothing measurable. Their bottom-plate capacitance lies across the pins (Wong and Chen, Section 8.4) and dissipates nothing in these simulations, because the kit and the extraction give it as a plain capacitance to the substrate. It is tuned out by the match, and its top-plate and gate parasitics act only through the divider of Section 6.4, which the model carries as the drive ratio.

The second table takes each mechanism out alone with the match held as tuned. These figures do not add up, because a chip with less loss also looks different to the fixed match.

## Model

The model (`model/harvester.py`) follows the piecewise-linear switch-resistor model of Wong and Chen, *Power efficient multi-stage CMOS rectifier design for UHF RFID tags*, Section 5. Each stage is a full bridge whose switch path closes once the differential drive at A and B reaches twice the device threshold less the stage voltage, and then carries the drive less the stage voltage through a resistance R. Equation (18) gives the stage's mean output current over both half-cycles, and its input power follows from the same window. A shunt loss element across the input carries the rest of the stage's input power. The drive at A and B is the pin amplitude times the divider of the coupling capacitors against the parasitics at A and B (Section 6.4). The three stages share the pins in parallel and a third of VOUT each. The antenna, the coil and the shunt capacitor of the match are solved at the carrier with the chip's admittance at the pin amplitude, and the limiter, monitor and bias draw their DC current at VOUT.

The parameters come from block simulations at the same corner, made by the `model` testbench (`benches/model.py`) on the cells that signoff hands it, so the stage is the extracted one:

| Parameter | Block simulation |
| --- | --- |
| R and the loss element on a grid of pin amplitude (0.3 to 2.4 V) and stage voltage (0.03 to 0.45 V) | one stage driven by an ideal differential sine across a held stage voltage, 400 cycles, the last 100 averaged. R gives the stage's output current, and the loss element the rest of its input power. Wong and Chen size R and the loss element the same way, to give the circuit's current and power |
| threshold | the one value per corner that best gives every conducting grid case's input power from its output current with no loss element |
| stage input susceptance on the same grid | the same simulation, from the fundamental of the pin current |
| divider | small-signal drive of a stage at rest |
| plate resistance | a lone coupling capacitor of the drawn size |
| stage rest leakage, well and substrate junctions | operating points of a stage with RF off and of the drawn well junctions |
| limiter, monitor and bias current | operating points of those blocks at held VOUT levels |

The switch resistance is a table rather than one value because the bridge runs from weak to moderate inversion over the range, and a single R fits one operating point only, as Wong and Chen note. Between grid points the tables are interpolated linearly, which misses the stage current by up to 3 % near -14 dBm at ss_cold and by more in the knee below about 0.65 V of pin amplitude.

The same testbench runs the rf testbench at -14 and -10 dBm into 33 kohm and prints the larger difference as `pce_err_pp` (row `model_agreement`, at most 3 pp).

<!-- agreement begin -->
<!-- agreement end -->

## Power-good

PG rises once VOUT passes the rising tap's threshold and falls again below the falling tap's. The thresholds come from the `pg` testbench on a slow VOUT ramp (schematic), and the VOUT at which PG falls on RF dropout from the `dropout` testbench, with 20 uA discharging the store (extracted stage and shunt, other blocks schematic). The figures are in the row table: rising threshold `pg_rise`, hysteresis `pg_hyst`, their spread over 30 mismatch samples at tt (`pg_rise_mismatch`, `pg_hyst_mismatch`), and the dropout VOUT `pg_dropout` at each corner.

## Start-up

![Wake at 0 dBm](plots/wake_0dbm_ss_cold.png)

The plot shows a wake from an empty store at 0 dBm with 20 uA at ss_cold, where the `wake` testbench finds its largest device terminal pair (`make wake-plot`, extracted stage and shunt, other blocks schematic). VOUT peaks at 1.496 V at 1.84 us while the limiter catches the first rise, PG rises at 3.58 us, and the largest pair is 1.535 V between the body (VOUT) and drain (OK) of the bias block's XMPO4 at 1.88 us, under the 1.95 V limit of `wake_stress`. At tt ([plot](plots/wake_0dbm_tt.png)) PG rises at 2.14 us and the largest pair of this case is 1.386 V on the same device. The tt figure of `wake_stress`, 1.465 V, comes from the testbench's return onto a resting store, a case that the plot does not show.

The time from an empty store to PG high at -14 dBm with 3 uA comes from the slow wake record (`make weak-wake`, that is `signoff sim signoff/hilwatt.toml wake_record --at prf_dbm=-14 --at rload=1e12 --at iload=3e-6`, 100 us, extracted stage and shunt):

| Corner | PG high at | VOUT peak | Time above 1.26 V | Settled into the band by |
| --- | --- | --- | --- | --- |
| tt | 11.4 us | 1.287 V | 1.25 us | 14.3 us |
| ss_cold | 25.0 us | 1.320 V | 5.55 us | 33.3 us |
| ff_hot | 8.8 us | 1.241 V | 0 us | 10.0 us |

The overshoot at ss_cold is an open finding of the design review (E7), listed in `signoff/pending`.

## Quiescent current

The limiter, the power-good monitor and the bias draw the current given by the row `iq` at VOUT = 1.0 V (tt, extracted shunt, other blocks schematic). No noise figure is given.

## Layout

| Rectifier stage (71.5 by 51.1 um) | Shunt (21.8 by 7.0 um) |
| --- | --- |
| ![rectifier stage](pictures/rect_stage.png) | ![shunt](pictures/shunt.png) |

Both blocks pass DRC and netgen LVS in their own sign-off configurations. The document "Layout" gives their parasitics.
