# Limiter nodes carried past the rails by a falling supply

In the wake testbench's sag runs the 20 uA load lets the 100 pF store fall at 0.2 V/us with RF off. Before this fix the sag to 0.1 V left the clamp's sense node S 0.61 V below VSS (tt) and the middle nodes of its trickle stack 0.64 V above VOUT (ss_cold), and the shunt gate G reached -0.31 V at ss_cold. Each of these forward-biases a junction of the clamp.

## Causes

Every such node is either tied by a capacitor to the falling VDD while it rests near VSS, or rests near VDD while its capacitance goes to VSS.

- S rests one lvt diode above VSS (0.24 to 0.41 V). The 1 pF sense capacitor pulls 0.2 uA out of it as VDD falls. The diode turns off, the trickle stack gives only 6 to 12 nA, and S follows VDD down until its junction conducts.
- The 31 inner nodes of the trickle stack rest near VDD, but their capacitance is the gate of the stack, which sits on VSS. The stack is a long RC line (about 160 um of channel at 10 nA), so the middle nodes lag a falling VDD, and once the stack turns off near 0.5 V they are stranded above it.
- G rests near VSS below the balance, and the 5 pF Miller capacitor pulls 1 uA out of it. Below about 0.7 V at ss_cold the OTA's bias collapses and nothing supplies it.
- The clamp node CG is pulled below VSS through XCB in the same way, but stays within 0.21 V (ff_hot).

## Fix

- The trickle stack is now eight pfet_01v8 of W=0.42 L=20 (the same 160 um of channel and 6 to 12 nA), and each of its seven inner nodes has a 10 x 10 um MIM capacitor to VDD, about three times the gate capacitance the node sees. The nodes now follow VDD down. The same capacitors supply the channel charge on a fast supply ramp, which had pulled the bare nodes of an L=20 stack 2 V below VSS (note "Fast-path trickle stack dips below VSS on a wake").
- S and G each get a 400 um wide lvt NMOS from VDD with its gate on VSS. It conducts only once its node is below VSS, and at rest its V_GS is -0.24 V or less on S and at most 0 V on G. At ss_cold each passes about 0.5 uA with its node 0.3 V below VSS.

A first try with 200 um devices left G at -0.299 V and S at -0.295 V at ss_cold, too close to the limit. A 3 x 3 um MIM capacitor from the comparator output Y to VDD would hold Y nearer VDD in the sag, but in a stand-in testbench (limiter and bias with a current source for the rectifier, ss_cold) it slowed the comparator and raised the catch peak by 27 mV, so it was left out. Y stays within 0.26 V of VOUT without it.

With the 400 um devices first given the junctions of a single stripe, the sag to 0.1 V at tt stopped at 5.36 us with "Timestep too small" on the match coil's node, the failure of the note "Wake testbench stopped in a sag run". The devices now carry the junctions of 40 fingers of 10 um, as they are to be drawn, and the same deck finishes.

## Figures

The table gives the bench's `limiter_excursion_v` for each case, the worst node over the sag and return runs (`signoff sim signoff/hilwatt.toml wake --corner CORNER --samples 0 -j 1`, extracted stage and shunt, other blocks schematic), before and after the fix. Node names are under `xdut.xlim`.

| Case | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
| --- | --- | --- | --- | --- | --- | --- |
| Wake from empty | 0.043 V (xota.sw) | 0.043 V (xota.sw) | 0.050 V (xclamp.h) | 0.078 V (xclamp.cg) | 0.054 V (xota.sw) | 0.054 V (xota.sw) |
| Return onto 1.2 V | 0.055 V (xota.sw) | 0.055 V (xota.sw) | 0.025 V (xclamp.h) | 0.026 V (xclamp.h) | 0.072 V (xclamp.k4) | 0.077 V (xota.sw) |
| Sag to 0.1 V and return | 0.607 V (xclamp.s) | 0.225 V (xota.sw) | 0.635 V (xclamp.k16) | 0.292 V (xota.sw) | 0.479 V (xclamp.s) | 0.197 V (xclamp.cg) |
| Sag to 0.5 V and return | 0.356 V (xclamp.k15) | 0.163 V (xclamp.s) | 0.405 V (xclamp.k15) | 0.181 V (xota.sw) | 0.405 V (xclamp.s) | 0.106 V (xota.sw) |
| Sag to 0.9 V and return | 0.130 V (xclamp.k13) | 0.083 V (xota.sw) | 0.161 V (xclamp.k13) | 0.095 V (xota.sw) | 0.106 V (xclamp.k12) | 0.077 V (xota.sw) |
| Whole testbench | 0.6073 V | 0.2251 V | 0.6346 V | 0.2922 V | 0.4791 V | 0.1973 V |

The largest node after the fix is G (through `xota.sw`, which follows it) at ss_cold. Next come the OTA's DS node (0.283 V above VOUT at ss_cold, held up by the gate capacitance of its long diode) and S (0.280 V below VSS at ss_cold).

The clamp on S costs catch speed, because its source junction and overlap load S, and the comparator fires 17 to 45 ns later. RF returning onto a resting store now peaks at 1.493 V (tt), 1.494 V (ss_cold) and 1.543 V (ff_hot), against 1.454, 1.482 and 1.477 V before, and `wake_stress` reads 1.505, 1.552 and 1.565 V. In the stand-in testbench at ff_hot the peak was 1.538 V with both clamps and 1.477 V without the one on S. A smaller clamp would leave S past 0.3 V at ss_cold.

The short testbenches on the mended circuit (`signoff sim signoff/hilwatt.toml leak iq loop limiter_dc limreg start --corner tt,ss_cold,ff_hot --samples 0 -j 2`, extracted shunt) meet every row. The loop's phase margin is 58.50, 69.67 and 49.61 deg (59.09, 70.24 and 50.20 deg before), because the device on G adds to the gate's capacitance. The leakage at 85 C is 101.31 nA at ff_hot (100.6 nA before), the quiescent current at 1.0 V is 1.1443 uA at tt, the knee current is 1.7105 nA at ff_hot and the full-load VOUT 1.2353 V at ss_cold.

These runs were made when the returns lasted 2.5 us and the wake testbench already judged their last 2 us, so its `awake` was 0 at every corner both before and after the fix: the returns after the sag to 0.1 V, and at tt and ss_cold after the sag to 0.5 V, were still rising through the band at the start of that span. The returns now last 3.2 us, and they run as the testbench `wake_sag`.
