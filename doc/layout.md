# Layout

Two blocks are drawn: the rectifier stage and the shunt device. Each is a short Magic Tcl script in `layout/` that places the kit's device generators and paints the wires, wells and taps. `make layout` writes the cells to `build/layout/`, and `make pictures` extracts them and writes the pictures below. Each block has its own sign-off configuration (`signoff/rect_stage.toml`, `signoff/shunt.toml`), where DRC (the kit's KLayout deck and Magic's full rules), netgen LVS and the extraction are judged, with one row on the block alone. The macro's configuration simulates both from their extracted netlists. The other blocks are still simulated as schematics with estimated wire loads.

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

## Own rows

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| `rect_stage` | Stage reverse current at 85 C, 0.4 V across it, resolved start | at most 100 nA | 11.06 nA | 1.65 nA | 70.46 nA |
| `shunt` | Drain current with D at 1.23 V and the gate at 0.8117 V | at least 0.75 mA | 1.2334 mA | 0.75018 mA | 1.6364 mA |

The stages are in series, so each carries the chain's whole reverse current, and the stage row holds it to the plan's chain budget. The shunt row's gate voltage is the gate drive at which the schematic's limiter sinks the full 0.75 mA at ss_cold, so that row shows that the drawn device matches the schematic, with little margin by construction. All figures in this table are from the extracted layouts (`signoff run signoff/rect_stage.toml` and `signoff run signoff/shunt.toml`).
