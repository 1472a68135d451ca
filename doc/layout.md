# Layout

Five blocks are drawn: the rectifier stage, the shunt device and the limiter's OTA, divider and clamp. Each is a short Magic Tcl script in `layout/` that places the kit's device generators and paints the wires, wells and taps. `make layout` writes the cells to `build/layout/`, with Magic's log beside each cell (`build/layout/CELL.log`), and `make pictures` extracts them and writes the pictures below. Each block has its own sign-off configuration (`signoff/rect_stage.toml`, `signoff/shunt.toml`, `signoff/lim_ota.toml`, `signoff/lim_div.toml`, `signoff/lim_clamp.toml`), where DRC (the kit's KLayout deck and Magic's full rules), netgen LVS and the extraction are judged, with one row on the block alone. The macro's configuration simulates them from their extracted netlists. The other blocks are still simulated as schematics with estimated wire loads.

## Rectifier stage

![rectifier stage](pictures/rect_stage.png)

The A coupling capacitor sits on the left and the B capacitor on the right, both 25 by 25 um with their bottom plates (metal 3) on RFP and RFN. The deep n-well in the middle holds the PMOS row under its top edge, with the n-well ring on VHI, and the NMOS pair in the isolated p-well, tapped to VLO. The 22 by 22 um hold capacitor lies below.

The PMOS fingers are drawn in common centroid, A B B A, so a linear gradient across the row moves both devices alike. The NMOS pair sits side by side on the axis with its centres 2.2 um apart. Since the PMOS row is its own mirror image, A and B are balanced by their routing rather than by mirror symmetry. The two metal 3 tracks cross once, on the axis, so each net takes the upper track on one side and the lower track on the other, and each has one long and one short drain connection and one long and one short gate connection. The upper track runs 0.9 um further out on the left to make up for the A crossover's metal 3, which brings B's wiring capacitance within 0.1 % of A's.

A p+ substrate tap ring on VSS surrounds the deep n-well and collects the substrate current that the switching wells inject before it reaches the neighbouring stages. Its inner edge lies 0.3 um outside the n-well ring (difftap.11 asks 0.13 um), which is 0.7 um from the deep n-well, and it joins the VSS tap below the hold capacitor along the axis. The cell is still 71.5 by 51.1 um (3650 um2 by signoff's count).

Magic's sky130 extraction gives no junction device for the deep n-well or the isolated p-well, so both junctions stay in the rectifier parent (`stage_wells` in `top/rectifier.spice`) with the drawn areas: the p-well is 10.74 by 7.93 um (85.22 um2, 37.35 um) and the deep n-well 12.80 by 14.06 um (180.03 um2, 53.73 um). The layout script prints both, and the test `tests/test_stage_wells.py` draws the stage in a folder of its own and fails unless the parent's diodes carry the printed areas.

The extraction already carries the deep n-well's capacitance to the substrate (120 aF/um2 over 180.03 um2, 21.6 fF of the 31.3 fF from VHI to VSS), which the kit's ps2dn diode in `stage_wells` would model again (14.0 fF at zero bias at tt). It is therefore counted once, in the extraction. Every testbench that holds the rectifier sets `cj=0 cjsw=0` on that diode in the same `altermod` line that removes its series resistance, and the diode keeps its leakage. Note that Magic's rules also give the isolated p-well 120 aF/um2 of overlap to the deep n-well (about 10 fF of the VHI to VLO figure) while the pw2dn diode carries the junction's own 33 fF at zero bias. That part is left counted twice, because it lies across the 0.87 pF hold capacitor.

The extracted wiring capacitance of each net (`signoff extract signoff/rect_stage.toml rect_stage`) is given below. A and B are equal within 0.2 %.

| Net | To VSS | To VHI | To VLO | A to B | Total, without the coupling capacitor's fringe |
| --- | --- | --- | --- | --- | --- |
| A | 2.88 fF | 3.41 fF | 2.71 fF | 4.18 fF | 13.2 fF |
| B | 2.84 fF | 3.42 fF | 2.74 fF | 4.18 fF | 13.2 fF |
| RFP | 13.66 fF | 0.14 fF | 0.17 fF | | 14.0 fF |
| RFN | 13.66 fF | 0.14 fF | 0.17 fF | | 14.0 fF |
| VHI | 31.30 fF | | 55.83 fF | | 94.2 fF |
| VLO | 12.65 fF | 55.83 fF | | | 74.3 fF |

The fringe between each coupling capacitor's plates adds 55.4 fF in parallel with it (RFP to A, RFN to B). The guard ring adds 2.4 fF to VHI and its return under the hold capacitor 2.1 fF to VLO, both DC nodes. The schematic had assumed 5 fF on A and B, 12 fF of bottom plate on RFP and RFN, and 6 fF on VLO and VHI. Against those estimates the extraction adds about 20 fF to the chip's differential input capacitance, and the match was tuned again on the extracted stage (see "Antenna match tuning").

The rectifier parent also carries estimated wire loads for the wiring between the three stages, placed side by side at a 75 um pitch. The RF bus is two metal 4 lines 2 um wide and 2 um apart above the row, 150 um each, with metal 3 spurs down to the coupling capacitors, which gives 15.9 fF from RFP and 14.6 fF from RFN to VSS and 3.8 fF across the pins from the kit's per-um figures. Each link from one stage's VHI to the next stage's VLO is 55 um of metal 3 between neighbouring hold capacitors (5.2 fF). The wire loads and the stage's mends move PCE as below (`signoff sim signoff/hilwatt.toml rf --corner C --at prf_dbm=-10 --at rload=33000 --at iload=0 --samples 0`, extracted stage and shunt, other blocks schematic). The stage's mends alone leave PCE within 0.02 pp, and the 1 pp that the wire loads cost at tt comes back once the match is tuned again.

| Corner | Before the mends | Mends, no wire loads | Mends and wire loads, old match | Match tuned again |
| --- | --- | --- | --- | --- |
| tt | 43.462 % (1.1975 V) | 43.484 % (1.1975 V) | 42.528 % (1.1845 V) | 43.304 % (1.1954 V) |
| ss_cold | 31.576 % (1.0204 V) | | 31.982 % (1.0270 V) | 31.724 % (1.0228 V) |

The last column also holds the drawn limiter divider.

## Shunt

![shunt device](pictures/shunt.png)

The shunt is one generator device of 24 fingers, each 5 um wide and 0.5 um long, with its gate contacted at both ends and a guard ring on VSS. The drain and source straps are 1.9 um of metal 2, which carries about 5.3 mA at the kit's 2.8 mA/um, seven times the 0.75 mA of full load. The cell is 21.8 by 7.0 um (152 um2). Its extracted wiring is 6.27 fF from D to G, 17.86 fF from D to VSS and 14.59 fF from G to VSS.

## Limiter OTA

![limiter OTA](pictures/lim_ota.png)

Every PMOS device sits in one row in a common n-well, with an n-tap strip above and below it, and every NMOS device sits in one row below, with a p-tap strip under it. Between the rows runs a channel of metal 3 tracks, one for each net. PMOS terminals drop to their tracks on metal 2 and NMOS terminals rise to theirs on metal 4, so the two sets of jumpers can cross freely. Gates are joined on metal 1 across each device and leave beside it. From left to right, the PMOS row holds the input pair, the comparator pair, the comparator's inverter and the boost switch (regular PMOS), and then the bias copies, the boost source and the tail replica. Each NMOS group sits under the PMOS devices it serves, which keeps the comparator's nodes short.

The matched devices are placed as follows.

| Devices | Arrangement |
| --- | --- |
| Input pair XM1, XM2 (lvt PMOS, 320 um by 1.25 um a side) | eight units of four 20 um fingers, A B B A A B B A, a two-finger dummy at each end |
| Comparator pair XMS1, XMS2 (lvt PMOS, 48 um by 4 um a side) | four units of two 12 um fingers, A B B A, a one-finger dummy at each end |
| Mirror XM3, XM4 (NMOS, 8 um by 4 um) | four single fingers, A B B A |
| Comparator mirror XMS3, XMS4, XMS5 | side by side, in the same orientation |

The dummies have gate, source and drain on VDD, so LVS drops them. The n-tap under the PMOS row keeps every p-diffusion within 15 um of a tap (rule LU.3). The cell is 192.1 by 51.5 um (9906 um2 by signoff's count).

The extracted wiring adds 105 fF to INP, 98 fF to INN, 78 fF to OUT, 154 fF to TAIL, 75 fF to D1, 24 fF to the comparator's output Z and 46 fF to its tail TS (`signoff extract signoff/lim_ota.toml lim_ota`). INP sees 19 fF to VDD and 13 fF to INN, and most of the rest is to the tracks that its jumpers cross. The schematic had assumed 10 fF on TAIL, 5 fF on D1 and 2 fF on each inner node of the boost. The extra capacitance on Z slows the comparator, so the weak catch at ss_cold is a few millivolts higher from the layout than from the schematic (see "Limiter boost comparator without hysteresis").

## Limiter divider

![limiter divider](pictures/lim_div.png)

The divider is 41 equal units of `res_xhigh_po_0p35`, each 33 um long, drawn by one generator cell of 43 units side by side at a 0.83 um pitch inside a guard ring on VSS. The upper arm (VDD to TAP) takes the 21 odd units and the lower arm (TAP to VSS) the 20 even ones, so the arms alternate U L U ... L U and both have their centroid on the middle unit. The ratio is set by the count, 20/41, and needs no trimmed length. A dummy unit at each end, with both ends on VSS, gives the outer units the same neighbours as the inner ones.

Each arm is a series chain whose links alternate between the top and bottom ends of its units. The upper arm's links run on metal 2 on the inner row of each end and the lower arm's on the outer row, so every link passes over the other arm's contacts without touching them. The chain nodes are labelled NU1 to NU20 from VDD and NL1 to NL19 from VSS, as in the schematic, so that testbenches can reach them. The tap capacitors are five equal MIM plates of 22.5 um (1.03 pF each at tt), which stand to the right of the array in two rows. The three plates to VSS form the upper row and the two from VDD the lower row, and every top plate is on TAP. The bottom plates of a row are joined in one piece of metal 3, which the upper row takes from the guard ring's right side and the lower row from the VDD pin along a metal 3 line under the array. TAP rises to metal 4 beside the guard ring and runs on a bus between the rows, with a finger onto each top plate. The cell is 115.8 by 48.5 um (5614 um2 by signoff's count).

The schematic lists the same 41 units, node names and dummies. LVS merges each arm's series units and drops the dummies as shorted devices. The extracted wiring (`signoff extract signoff/lim_div.toml lim_div`) adds 92.4 fF from TAP to VDD and 149.3 fF from TAP to VSS, most of it between the top plates and the margins of their bottom plates, and 26.5 fF from VDD to VSS. Each chain node has about 0.46 fF to VSS (NU1 1.5 fF, beside the VSS link) and about 1.06 fF to its neighbour in the other arm.

### Tap compensation

The tap sees the divider's 1.9 Mohm and, through the OTA's input pair and its boost comparator's pair, about 1.1 pF whose other side moves with VDD (the gates ride on the n-well and on tails that follow them). The five plates make the divider a compensated one: with the pairs' share and the extracted wiring added, the capacitance from TAP to VDD stands to that from TAP to VSS as the lower arm's resistance to the upper's (20/21), so a fast move of VDD reaches TAP at the divider ratio. The pairs' share was read by simulation at the balance, and the plates are large enough that its spread over the corners moves the ratio by a few percent. Both sets of plates are the same MIM, so the cap corners scale them together.

The row `tap_step` in `signoff/lim_div.toml` holds it. The testbench holds VDD at the 1.23 V balance with an ideal source around the limiter's OTA, clamp, shunt and bias block (from their schematics), steps it to 1.10 or 1.36 V with a 10 ns edge, and compares TAP with the ratio read before the step. The figure is the distance 0.1 us after the edge, in percent of the tap's 63.4 mV step, with at most 10 % allowed. The worst distance over the following 2 us is printed beside it (`signoff run signoff/lim_div.toml -j 2`, extracted divider).

| Corner | To 1.10 V, at 0.1 us | To 1.10 V, worst | To 1.36 V, at 0.1 us | To 1.36 V, worst |
| --- | --- | --- | --- | --- |
| tt | 1.99 % | 3.48 % | 2.30 % | 4.06 % |
| ss_cold | 0.42 % | 0.54 % | 0.08 % | 1.04 % |
| ff_hot | 5.38 % | 9.45 % | 4.89 % | 6.26 % |

On the previous divider, with only its 0.65 pF from TAP to VSS, the same testbench gave 26.1 and 28.5 % at tt, 20.3 and 18.5 % at ss_cold and 38.8 and 35.3 % at ff_hot at 0.1 us (its schematic, through a copy of the configuration pointing at it). The distance that remains grows over the first microsecond after the edge, most at ff_hot (-3.4 mV at 0.1 us, -6.0 mV at 1 us). It comes from the OTA rather than the divider. The ideal source keeps VOUT off the balance, so the OTA drives the shunt gate to a rail, its tail replica follows the gate, and the tail couples into TAP through the input pair. It decays with the tap's time constant, about 13 us.

### The drawn divider in the macro

The macro's configuration simulates the divider from its extraction. The wake from an empty store at 0 dBm with 20 uA, and RF returning onto a store at 1.2 V, now end in the band at every corner (extracted stage, shunt, OTA, divider and clamp, the other blocks from their schematics, one corner at a time). The figures below come from the `wake` testbench's own command, run through a copy of the configuration with a 120 minute time-out, because on the shared machine the run from an empty store alone took about 28 minutes and `signoff sim signoff/hilwatt.toml wake` stops a run at 30.

| Corner | From empty: peak, cycle means over the last 2 us | Return: peak, cycle means over the last 2 us | awake |
| --- | --- | --- | --- |
| tt | 1.422 V, 1.2002 to 1.2035 V | 1.523 V, 1.2225 to 1.2234 V | 1 |
| ss_cold | 1.512 V, 1.2065 to 1.2088 V | 1.513 V, 1.2284 to 1.2287 V | 1 |
| ff_hot | 1.202 V, 1.1973 to 1.2018 V | 1.573 V, 1.2188 to 1.2200 V | 1 |

With the previous divider extracted, the wake from empty had ended at 1.1382 to 1.1639 V at ss_cold (see the note "Limiter divider's tap slow to recover after a wake"). The store still ends the wake from empty 18 to 20 mV under the level at which the return settles. During the ramp from 0 V the OTA is not yet biased, its pairs couple more of VDD into TAP than at the balance, and TAP ends the ramp 16 to 24 mV above the ratio. The loop then holds TAP at the reference, and VOUT rises back at 1 to 3 mV/us while the error drains through the upper arm into the plates on VDD. `signoff sim signoff/hilwatt.toml loop --corner tt --samples 0 -j 1` gives pm_deg 67.26 (67.26, 69.05 and 71.83 deg at the three loop points), step_rings 0 and step_gap_pp 1.69. At ff_hot the same testbench gives pm_deg 62.72 (62.72, 64.20 and 64.60 deg), step_rings 1 (the row allows one), step_overshoot_pct 24.32 and step_gap_pp 5.16. The previous extracted divider had given 58.97 deg at tt and 49.76 deg at ff_hot.

### Operating points with the drawn divider

The kit's `res_xhigh_po` lowers its resistance as the voltage across it grows, and with 41 units in the schematic one of 30 limreg samples at tt once settled with inner nodes hundreds of volts away (see the note "Limiter divider landed on a false operating point"). The extracted divider has every unit as its own device, so the testbenches that hold the limiter were run on it under mismatch. Every run found its true operating point, and no testbench needed a nodeset on the chain nodes.

| Run (extracted divider, stage and shunt, other blocks schematic) | Result |
| --- | --- |
| `signoff sim signoff/hilwatt.toml limiter_dc --corner tt --samples 30` | all 30 samples printed, TAP at 1.20 V 0.58258 to 0.58774 V, knee 0.057 to 0.115 nA, full-load VOUT 1.2218 to 1.2375 V |
| `signoff sim signoff/hilwatt.toml leak --corner tt --samples 20` | all 20 samples printed, 32.26 to 41.42 nA (typical 36.21 nA), shunt 0.86 to 1.39 nA |
| `signoff sim signoff/hilwatt.toml limreg --corner ss_cold --samples 30` | all 30 samples printed, 1.2255 to 1.2415 V |
| `signoff sim signoff/hilwatt.toml leak --corner ff_hot --samples 0` | 100.6 nA |

The limiter testbenches check that TAP lies within 5 mV of the divider ratio before they print, and leak reads the shunt's own current, so a false point would have shown. Under signoff's hsa compatibility mode the `limiter_dc` sweep falls back to gmin stepping at nearly every point, as it did with the two long resistors, and one sample now takes about 2 minutes instead of 1.

With the divider extracted, the limiter's rows move as below from the results table (`signoff sim signoff/hilwatt.toml limiter_dc loop limreg iq --corner tt,ss_cold,ff_hot --samples 0`).

| Row | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| `limiter_knee` (nA) | 0.06374 | 0.02885 | 1.675 |
| `limiter_full_load` (V) | 1.231 | 1.2353 | 1.2282 |
| `loop_stability` (deg) | 58.97 (59.09) | 70.42 (70.24) | 49.76 (50.2) |
| `iq` (uA) | 1.144 | 0.6666 | 1.776 |
| limreg VOUT (V) | 1.2309 | 1.2352 | 1.2281 |

A figure in parentheses is the table's, where it differs. The phase margin at ff_hot drops by 0.4 deg, still above 45 deg. These figures were taken before the divider had its tap plates.

## Limiter clamp

![limiter clamp](pictures/lim_clamp.png)

The clamp is drawn like the OTA, with its PMOS row above a channel of metal 3 tracks and its NMOS row below. The MIM capacitors stand in one row above the PMOS row. Their bottom plates are joined by a metal 3 rail, which drops to the VDD track over the PMOS row and takes the n-tap on the way. Each top plate drops on metal 4 to its own track, at a point clear of the NMOS jumpers that rise past that track.

The trickle stack XMPT1 to XMPT16 is one generator device of sixteen 10 um fingers on a shared diffusion, with its strips left apart, so it extracts as sixteen devices in series. Each of its fifteen inner strips drops to a short track, which the top plate of its own capacitor above the row (XCK1 to XCK15) also reaches. These capacitors are 6.5 um wide and 8 um tall, so that they fit the strip pitch of 10.29 um and stand 1.5 um apart, like the other capacitors. The fifteen tracks share one level of the channel. The sense capacitor XCS, the coupling capacitor XCB, the capacitor XCP and the loop capacitor follow from left to right. The loop capacitor is the generator's 2 by 2 array of 25 um plates (XCM1 to XCM4). The generator joins that array's top plates only within a column, so each column drops to G.

The NMOS row holds, from left to right, the catch on S, the sense diode XMNS and its mirror XMNM, the inverter and NOR devices, the pull-down XMNC, the follower XMNF and the catch on G. Each catch is one generator device of 40 fingers, 10 um by 1 um, with VDD on the 21 even strips, both ends included, and its clamped node on the 20 odd strips between them. XMNC is a single 20 um finger, so a p-tap strip runs on both sides of the NMOS row. The catch on S lies under the stack's S end and the catch on G under the loop capacitor, so the tracks of S and G are 57.0 and 55.5 um long and that of CG 11.0 um.

| Devices | Arrangement |
| --- | --- |
| Sense diode XMNS and mirror XMNM (lvt NMOS, 2 um by 0.5 um) | adjacent single fingers, same orientation, sources on the left |
| Catches XMNSC, XMNGC (lvt NMOS, 400 um by 1 um) | 40 fingers each, clamped node on the inner strips |
| Trickle stack XMPT1 to XMPT16 | one shared diffusion, one capacitor above each inner node |

The cell is 277.1 by 94.4 um (26148 um2 by signoff's count). Magic extracts each catch as 40 devices of 10 um, which netgen merges into one of 400 um. netgen compares W and L only, so the schematic keeps `nf=40` and the junction areas of the drawn fingers.

The extracted wiring capacitance of the key nets (`signoff extract signoff/lim_clamp.toml lim_clamp`) is given below. The schematic had assumed 2 fF on S and CG and nothing on G.

| Net | To VDD | To VSS | To other nets | Total |
| --- | --- | --- | --- | --- |
| G | 267.32 fF | 47.47 fF | 2.78 fF | 317.6 fF |
| S | 97.22 fF | 38.82 fF | 3.23 fF | 139.3 fF |
| CG | 25.49 fF | 6.77 fF | 6.45 fF | 38.7 fF |

S and G run beside VDD along the 40 interleaved fingers of their catch. The trickle nodes K1 to K15, which have little wiring besides their capacitor, carry 6.2 to 6.6 fF each to VDD and 1.3 to 1.7 fF to VSS. The 97 fF from S to VDD adds about a tenth to the 1 pF sense capacitor. CP carries 18.4 fF, H 15.9 fF and Y 10.1 fF, against the 1 to 2 fF assumed.

The macro's testbenches were run with the clamp from its extraction (stage, shunt and OTA extracted too) and, for comparison, with the clamp's schematic, both with the earlier trickle stack of eight L=20 devices, by `signoff sim signoff/hilwatt.toml leak iq limiter_dc --corner tt,ss_cold,ff_hot --samples 0 -j 2` and `signoff sim signoff/hilwatt.toml wake_sag --corner ss_cold --samples 0 -j 2`. The schematic runs used a copy of the configuration without the clamp's `layout` entry.

| Figure | Corner | Drawn clamp | Schematic clamp |
| --- | --- | --- | --- |
| Leakage at 85 C (`leak`) | tt, ss_cold, ff_hot | 36.31, 22.49, 101.40 nA | 36.23, 22.42, 101.31 nA |
| Quiescent current at 1.0 V (`iq`) | tt, ss_cold, ff_hot | 1.3993, 0.6929, 2.2100 uA | 1.3992, 0.6929, 2.2099 uA |
| Knee current (`limiter_dc`) | tt, ss_cold, ff_hot | 0.0638, 0.0288, 1.6983 nA | 0.0638, 0.0288, 1.6980 nA |
| Full-load VOUT (`limiter_dc`) | tt, ss_cold, ff_hot | 1.2307, 1.2350, 1.2277 V | 1.2307, 1.2350, 1.2277 V |
| `limiter_excursion_v`, sag to 0.1, 0.5, 0.9 V | ss_cold | 0.2805, 0.1626, 0.0918 V | 0.2804, 0.1625, 0.0907 V |
| VOUT peak on the return, sag to 0.1, 0.5, 0.9 V | ss_cold | 1.267, 1.468, 1.511 V | 1.260, 1.455, 1.490 V |
| `vpair_max_v`, sag to 0.1, 0.5, 0.9 V | ss_cold | 1.3206, 1.4869, 1.5301 V | 1.3148, 1.4623, 1.4999 V |

The largest excursion is still S, 0.280 V below VSS after the sag to 0.1 V, against the limit of 0.3 V. The `iq` row is stated at tt, where it reads 1.3993 uA, and its 2.21 uA at ff_hot is the same with either clamp. The return peaks rise by 7 to 21 mV with the drawn clamp, because the comparator fires later. In two runs of the sag to 0.9 V at ss_cold, each with the extracted clamp less the wiring of some nets (through the clamp's `extracted` key), the peak was 1.492 V without the wiring of Y and H and 1.507 V without that of S, so most of the delay comes from the comparator's output nodes.

With the stack of sixteen L=10 devices, the drawn clamp gives the figures below in the sag runs (`signoff sim signoff/hilwatt.toml wake_sag --corner C --samples 0 -j 1`, extracted stage, shunt, OTA and clamp, other blocks schematic). At ss_cold the excursions and return peaks are within 1 mV of the drawn clamp's in the table above and the largest terminal pairs are 1.7 to 3.5 mV higher, though that table predates later changes to other blocks.

| Figure, sag to 0.1, 0.5, 0.9 V | ss_cold | ff_hot |
| --- | --- | --- |
| `limiter_excursion_v` | 0.2807, 0.1626, 0.0918 V | 0.1827, 0.1082, 0.1034 V |
| VOUT peak on the return | 1.267, 1.468, 1.512 V | 1.182, 1.304, 1.558 V |
| `vpair_max_v` | 1.3223, 1.4893, 1.5336 V | 1.1940, 1.3116, 1.5881 V |
| `awake` | 1, 1, 1 | 0, 1, 1 |

At ff_hot the return after the sag to 0.1 V has not reached the band by the end of its run (cycle means 1.1124 to 1.1559 V over the last 2 us). The eight-device stack gives the same figures there (the same command in a copy of the project at the commit before the change, `awake` 0, `vpair_max_v` 1.19401 V, `limiter_excursion_v` 0.1828 V), so the new stack does not cause it.


## Own rows

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| `rect_stage` | Stage reverse current at 85 C, 0.4 V across it, resolved start | at most 100 nA | 11.06 nA | 1.65 nA | 70.46 nA |
| `shunt` | Drain current with D at 1.23 V and the gate at 0.8117 V | at least 0.75 mA | 1.2334 mA | 0.75018 mA | 1.6364 mA |
| `lim_ota` | DC gain from INP to OUT at OUT = 0.45 V | at least 40 | 110.8 | 59.6 | 209.8 |
| `lim_div` | Ratio TAP/VDD with VDD at 1.23 V | 0.486829 to 0.488780 | 0.487886 | 0.487886 | 0.487886 |
| `lim_clamp` | Current XMNC sinks from G held at 0.3 V, IB at 0 V, VDD at 1.2 V | at least 12 uA | 1167.6 uA | 1351.3 uA | 1051.0 uA |

The stages are in series, so each carries the chain's whole reverse current, and the stage row holds it to the plan's chain budget. The stage's figures are the same to four digits before and after the common-centroid PMOS, the guard ring and the zeroed substrate diode capacitance, as expected for a DC current. The shunt row's gate voltage is the gate drive at which the schematic's limiter sinks the full 0.75 mA at ss_cold, so that row shows that the drawn device matches the schematic, with little margin by construction. The OTA row is the architecture's knee budget, which needs a gain of at least 40 from TAP to the shunt gate near its threshold. Its testbench (`ota_gain`) feeds IB from a kit resistor of about 7.5 Mohm and sweeps INP through the reference. INP sits 1.41, 1.99 and 1.46 mV under the reference at that output (tt, ss_cold, ff_hot).

The divider row holds the ratio to 20/41 within 0.2 %, which moves the limiter's 1.23 V balance by 2.5 mV, under half of the OTA's 3 sigma offset referred to VOUT. One unit more or less in either arm moves the ratio by at least 1.2 %. The divider draws 123 nA at tt (10.0 Mohm), 107 nA at ss_cold and 145 nA at ff_hot from 1.23 V.

All figures in this table are from the extracted layouts (`signoff run` on `signoff/rect_stage.toml`, `signoff/shunt.toml`, `signoff/lim_ota.toml`, `signoff/lim_div.toml` and `signoff/lim_clamp.toml`).
