# Antenna match tuning

The RF benches drive the macro from a balanced 73 ohm antenna through an off-chip L-match. The series inductance is split over both legs, and each half carries the loss of a Q = 40 coil at 915 MHz. A shunt capacitor across RFP and RFN makes up the rest of the parallel capacitance that the chip itself does not provide. Both live in `benches/match.spice`, which `benches/tune_match.py` writes. Never edit the include by hand. Rerun it whenever the stage's layout or schematic changes.

## Tuning run

You run the tuning with `make match`, which draws the stage, extracts it with `signoff extract signoff/rect_stage.toml rect_stage` and runs

```
python3 benches/tune_match.py build/extracted/rect_stage.spice
```

Without an argument the script takes the schematic, `cells/rect_stage.spice`. It simulates the rectifier chain alone in ngspice with the kit's tt models at 27 C, -10 dBm and 33 kohm. The 100 pF store is precharged near its final value, V1 and V2 start at thirds, and each stage's A and B start at that stage's midpoint. The limiter and monitor are left out because they draw under 1 uA at 1 V. Every run lasts 300 RF cycles and is averaged over the last 100.

The script first reads the chip's large-signal input impedance from the fundamental of the differential pin current, computes the L-match with the coil loss, and repeats this four times. It then tries a 3 by 3 grid of inductance (0.94, 1, 1.06) and shunt capacitance (0.85, 1, 1.15) around the computed values at the found precharge, and keeps the point with the highest DC output power. Each operating point is found by a secant on the store's mean current, in at most four runs. The whole tuning takes about 20 runs and a minute and a half, with three runs at a time.

## Result

The last run (`make match MATCH_JOBS=2`, tt, on the extracted stage inside the rectifier parent with its estimated wire loads) gave the values below.

| Quantity | Value |
| --- | --- |
| Series inductance, total | 97.34 nH (48.67 nH per leg) |
| Coil resistance per leg | 6.995 ohm |
| Off-chip shunt capacitance | 137 fF |
| Chip input at the operating point | 4.71 kohm, 165 fF |
| VOUT | 1.224 V |
| PCE | 45.6 % |
| Conversion, DC out over RF in at the pins | 55.4 % |

The computed match (91.83 nH, 161 fF) gave 45.3 %, and the chosen grid point lies on the grid's edge. The rectifier parent's wire loads for the RF bus (15.9 fF and 14.6 fF to VSS and 3.8 fF across the pins) raise the chip's input capacitance from 153 fF to 165 fF, and the shunt capacitor shrinks by 10 fF to make up for it. Before those wire loads, the same script on the extracted stage had given 97.42 nH and 147 fF, and on the schematic 96.86 nH and 165 fF.

## Resonance across the corners

The match is held while the chip's input moves with the corner. The table below was taken with the match of 97.42 nH and 147 fF, before the rectifier parent's wire loads were added. `make resonance` runs the rf testbench with `--impedance` at -10 dBm and 33 kohm at every corner on the extracted stage. At its balanced point it reads the chip's large-signal input from the fundamental of the pin voltage and of the coil current, less the shunt capacitor's own current. The resonance is the frequency at which the coils, looking into the shunt capacitor, the chip's capacitance and its resistance, present a real impedance. The mismatch loss is the power that the 73 ohm antenna loses by reflection at 915 MHz.

| Corner | Chip input | Resonance | Mismatch loss at 915 MHz | PCE |
| --- | --- | --- | --- | --- |
| tt | 4.69 kohm, 153.3 fF | 924.0 MHz | 0.044 dB | 44.05 % |
| ss_cold | 5.76 kohm, 147.7 fF | 934.9 MHz | 0.118 dB | 31.73 % |
| ff_hot | 4.37 kohm, 174.8 fF | 892.1 MHz | 0.145 dB | 43.76 % |

The resonance moves from 892 to 935 MHz, about 43 MHz across the corners, as the chip's input capacitance moves by 27 fF. At 915 MHz this costs at most 0.15 dB of input power, so the loss of PCE at ss_cold comes from the rectifier itself and not from the match. The tt resonance lies 9 MHz above the carrier because the tuning keeps the grid point with the highest output power, which includes the coil loss.

## Notes on use

The include defines `rf_on` (default 1) and `rf_delay` (default 0) with `.param` lines. A bench that changes them must set them after the include, because ngspice keeps the last definition. `prf_dbm` must be defined by the bench.

The kit's parasitic diodes in each stage carry a series resistance near 1e-11 ohm in ngspice, which leaves false currents of about a microamp on the stage rails and lets a resting stage collapse. The tuning decks therefore set `rs=0` on both diode models of every stage with `altermod` before the transient, and every RF or leakage bench must do the same.
