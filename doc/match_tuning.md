# Antenna match tuning

The RF benches drive the macro from a balanced 73 ohm antenna through an off-chip L-match. The series inductance is split over both legs, and each half carries the loss of a Q = 40 coil at 915 MHz. A shunt capacitor across RFP and RFN makes up the rest of the parallel capacitance that the chip itself does not provide. Both live in `benches/match.spice`, which `benches/tune_match.py` writes. Never edit the include by hand. Rerun the script whenever `cells/rect_stage.spice` changes.

## Tuning run

You run the tuning with `make match` or, from the project root, with

```
python3 benches/tune_match.py
```

The script simulates the rectifier chain alone in ngspice with the kit's tt models at 27 C, -10 dBm and 33 kohm. The 100 pF store is precharged near its final value, V1 and V2 start at thirds, and each stage's A and B start at that stage's midpoint. The limiter and monitor are left out because they draw under 1 uA at 1 V. Every run lasts 300 RF cycles and is averaged over the last 100.

The script first reads the chip's large-signal input impedance from the fundamental of the differential pin current, computes the L-match with the coil loss, and repeats this four times. It then tries a 3 by 3 grid of inductance (0.94, 1, 1.06) and shunt capacitance (0.85, 1, 1.15) around the computed values at the found precharge, and keeps the point with the highest DC output power. Each operating point is found by a secant on the store's mean current, in at most four runs. The whole tuning takes about 20 runs and a minute and a half, with three runs at a time.

## Result

The last run gave the values below.

| Quantity | Value |
| --- | --- |
| Series inductance, total | 96.86 nH (48.43 nH per leg) |
| Coil resistance per leg | 6.96 ohm |
| Off-chip shunt capacitance | 165 fF |
| Chip input at the operating point | 4.68 kohm, 133 fF |
| VOUT | 1.234 V |
| PCE | 46.1 % |
| Conversion, DC out over RF in at the pins | 56.2 % |

The grid point beat the computed match (91.37 nH, 194 fF, 45.9 %) by 0.2 percentage points, which is within the scatter of one run, so both lie on the same flat ridge of the resonance.

## Notes on use

The include defines `rf_on` (default 1) and `rf_delay` (default 0) with `.param` lines. A bench that changes them must set them after the include, because ngspice keeps the last definition. `prf_dbm` must be defined by the bench.

The kit's parasitic diodes in each stage carry a series resistance near 1e-11 ohm in ngspice, which leaves false currents of about a microamp on the stage rails and lets a resting stage collapse. The tuning decks therefore set `rs=0` on both diode models of every stage with `altermod` before the transient, and every RF or leakage bench must do the same.
