# Layout

Four blocks are drawn: the rectifier stage, the shunt device, the limiter OTA and the limiter clamp. Each is a short Magic Tcl script in `layout/` that places the kit's device generators and paints the wires, wells and taps. `make layout` writes the cells to `build/layout/`, and `make pictures` extracts them and writes the pictures below. Each block has its own sign-off configuration (`signoff/rect_stage.toml`, `signoff/shunt.toml`, `signoff/lim_ota.toml`, `signoff/lim_clamp.toml`), where DRC (the kit's KLayout deck and Magic's full rules), netgen LVS and the extraction are judged, with one row on the block alone. The macro's configuration simulates them from their extracted netlists. The other blocks are still simulated as schematics with estimated wire loads.

## Rectifier stage

![rectifier stage](pictures/rect_stage.png)

The stage is symmetric about the vertical axis between its A half (left) and its B half (right). The two 25 by 25 um coupling capacitors sit on either side, with their bottom plates (metal 3) on RFP and RFN. The deep n-well in the middle holds the PMOS row under its top edge, with the n-well ring on VHI, and the NMOS pair in the isolated p-well, tapped to VLO. The PMOS fingers are interleaved A B A B and the NMOS pair is mirrored, so A and B see the same devices and wiring. The A and B tracks cross once, on the axis. The 22 by 22 um hold capacitor lies below, with a VSS substrate tap under it. The cell is 71.5 by 51.1 um (3650 um2 by signoff's count).

Magic's sky130 extraction gives no junction device for the deep n-well or the isolated p-well, so both junctions stay in the rectifier parent (`stage_wells` in `top/rectifier.spice`) with the drawn areas: the p-well is 10.74 by 7.93 um (85.22 um2, 37.35 um) and the deep n-well 12.80 by 14.06 um (180.03 um2, 53.73 um).

Note that the extraction also carries the deep n-well's own capacitance to the substrate (about 21.6 fF of the 28.9 fF from VHI to VSS), which the junction diode in `stage_wells` models again. It is counted twice in the macro's testbenches, on VHI, a DC node.

The extracted wiring capacitance of each net (`signoff extract signoff/rect_stage.toml rect_stage`) is given below. A and B are equal within 0.3 %.

| Net | To VSS | To VHI | To VLO | A to B | Total, without the coupling capacitor's fringe |
| --- | --- | --- | --- | --- | --- |
| A | 2.81 fF | 3.51 fF | 2.69 fF | 4.09 fF | 13.1 fF |
| B | 2.84 fF | 3.47 fF | 2.68 fF | 4.09 fF | 13.1 fF |
| RFP | 13.35 fF | 0.31 fF | 0.16 fF | | 13.9 fF |
| RFN | 13.35 fF | 0.30 fF | 0.16 fF | | 13.9 fF |
| VHI | 28.92 fF | | 56.21 fF | | 92.7 fF |
| VLO | 10.58 fF | 56.21 fF | | | 72.5 fF |

The fringe between each coupling capacitor's plates adds 55.4 fF in parallel with it (RFP to A, RFN to B). The schematic had assumed 5 fF on A and B, 12 fF of bottom plate on RFP and RFN, and 6 fF on VLO and VHI. Against those estimates the extraction adds about 20 fF to the chip's differential input capacitance, and the match was tuned again on the extracted stage (see "Antenna match tuning").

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

## Limiter clamp

![limiter clamp](pictures/lim_clamp.png)

The clamp is drawn like the OTA, with its PMOS row above a channel of metal 3 tracks and its NMOS row below. The MIM capacitors stand in one row above the PMOS row. Their bottom plates are joined by a metal 3 rail, which drops to the VDD track over the PMOS row and takes the n-tap on the way. Each top plate drops on metal 4 to its own track, at a point clear of the NMOS jumpers that rise past that track.

The trickle stack XMPT1 to XMPT8 is one generator device of eight 20 um fingers on a shared diffusion, with its strips left apart, so it extracts as eight devices in series. Each of its seven inner strips drops to a short track, which the top plate of its own 10 by 10 um capacitor above the row (XCK1 to XCK7) also reaches. The seven tracks share one level of the channel. The sense capacitor XCS, the coupling capacitor XCB, the capacitor XCP and the loop capacitor follow from left to right. The loop capacitor is the generator's 2 by 2 array of 25 um plates (XCM1 to XCM4). The generator joins that array's top plates only within a column, so each column drops to G.

The NMOS row holds, from left to right, the catch on S, the sense diode XMNS and its mirror XMNM, the inverter and NOR devices, the pull-down XMNC, the follower XMNF and the catch on G. Each catch is one generator device of 40 fingers, 10 um by 1 um, with VDD on the 21 even strips, both ends included, and its clamped node on the 20 odd strips between them. XMNC is a single 20 um finger, so a p-tap strip runs on both sides of the NMOS row. The catch on S lies under the stack's S end and the catch on G under the loop capacitor, so the tracks of S and G are 57.0 and 55.5 um long and that of CG 18.4 um.

| Devices | Arrangement |
| --- | --- |
| Sense diode XMNS and mirror XMNM (lvt NMOS, 2 um by 0.5 um) | adjacent single fingers, same orientation, sources on the left |
| Catches XMNSC, XMNGC (lvt NMOS, 400 um by 1 um) | 40 fingers each, clamped node on the inner strips |
| Trickle stack XMPT1 to XMPT8 | one shared diffusion, one capacitor above each inner node |

The cell is 266.5 by 94.3 um (25150 um2 by signoff's count). Magic extracts each catch as 40 devices of 10 um, which netgen merges into one of 400 um. netgen compares W and L only, so the schematic keeps `nf=40` and the junction areas of the drawn fingers.

The extracted wiring capacitance of the key nets (`signoff extract signoff/lim_clamp.toml lim_clamp`) is given below. The schematic had assumed 2 fF on S and CG and nothing on G.

| Net | To VDD | To VSS | To other nets | Total |
| --- | --- | --- | --- | --- |
| G | 267.35 fF | 47.52 fF | 2.65 fF | 317.5 fF |
| S | 97.12 fF | 38.76 fF | 3.60 fF | 139.5 fF |
| CG | 26.08 fF | 7.46 fF | 6.44 fF | 40.0 fF |

S and G run beside VDD along the 40 interleaved fingers of their catch. The trickle nodes K1 to K7, which have little wiring besides their capacitor, carry about 10.7 fF each to VDD. The 97 fF from S to VDD adds about a tenth to the 1 pF sense capacitor. CP carries 16.7 fF, H 15.4 fF and Y 10.2 fF, against the 1 to 2 fF assumed.

The macro's testbenches were run with the clamp from its extraction (stage, shunt and OTA extracted too) and, for comparison, with the clamp's schematic, by `signoff sim signoff/hilwatt.toml leak iq limiter_dc --corner tt,ss_cold,ff_hot --samples 0 -j 2` and `signoff sim signoff/hilwatt.toml wake_sag --corner ss_cold --samples 0 -j 2`. The schematic runs used a copy of the configuration without the clamp's `layout` entry.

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


## Own rows

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| `rect_stage` | Stage reverse current at 85 C, 0.4 V across it, resolved start | at most 100 nA | 11.06 nA | 1.65 nA | 70.46 nA |
| `shunt` | Drain current with D at 1.23 V and the gate at 0.8117 V | at least 0.75 mA | 1.2334 mA | 0.75018 mA | 1.6364 mA |
| `lim_ota` | DC gain from INP to OUT at OUT = 0.45 V | at least 40 | 110.8 | 59.6 | 209.8 |
| `lim_clamp` | Current XMNC sinks from G held at 0.3 V, IB at 0 V, VDD at 1.2 V | at least 12 uA | 1167.6 uA | 1351.3 uA | 1051.0 uA |

The stages are in series, so each carries the chain's whole reverse current, and the stage row holds it to the plan's chain budget. The shunt row's gate voltage is the gate drive at which the schematic's limiter sinks the full 0.75 mA at ss_cold, so that row shows that the drawn device matches the schematic, with little margin by construction. The OTA row is the architecture's knee budget, which needs a gain of at least 40 from TAP to the shunt gate near its threshold. Its testbench (`ota_gain`) feeds IB from a kit resistor of about 7.5 Mohm and sweeps INP through the reference. INP sits 1.41, 1.99 and 1.46 mV under the reference at that output (tt, ss_cold, ff_hot). The clamp row asks for the 12 uA of Miller current that a 2.4 V/us rise drives into the 5 pF loop capacitor, with G still under 0.3 V. Its testbench (`clamp_hold`) starts the cell from its operating point, where H rests at 0 V and CG at VDD, and reads the current into G through a zero-volt source. That current is net of the catch on G and the follower, which both feed G. All figures in this table are from the extracted layouts (`signoff run signoff/rect_stage.toml`, `signoff run signoff/shunt.toml`, `signoff run signoff/lim_ota.toml` and `signoff run signoff/lim_clamp.toml`).
