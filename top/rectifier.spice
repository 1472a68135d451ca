* Rectifier chain
.subckt rectifier RFP RFN VOUT VSS
X1 RFP RFN VSS V1 VSS rect_stage
X2 RFP RFN V1 V2 VSS rect_stage
X3 RFP RFN V2 VOUT VSS rect_stage

* well junctions of each stage
XW1 VSS V1 VSS stage_wells
XW2 V1 V2 VSS stage_wells
XW3 V2 VOUT VSS stage_wells

* estimated wire loads, for the stages side by side at a 75 um pitch
* RF bus: two metal 4 lines 2 um wide and 2 um apart above the row, 150 um each, with metal 3 spurs
* down to the coupling capacitors (RFP's spurs 7.4 um, crossing under RFN, and RFN's 3.4 um)
* metal 4 area 300 um2 at 8.42 aF/um2, both edges 300 um at 36.68 aF/um, spurs at 12.37 aF/um2 and 40.99 aF/um
CWIRE_RFP RFP VSS 15.9f
CWIRE_RFN RFN VSS 14.6f
* 105 um side by side at 94 aF/um scaled from 0.57 to 2 um, and three spur crossings of 4 um2 at 84.03 aF/um2
CWIRE_RF RFP RFN 3.8f
* each link 55 um of metal 3, 1 um wide, between neighbouring hold capacitors below the coupling capacitors
CWIRE_V1 V1 VSS 5.2f
CWIRE_V2 V2 VSS 5.2f
.ends rectifier

* Deep n-well junctions of one stage
* Magic's sky130 extraction gives no pw2dn and no ps2dn outside the photodiode layer, so the
* junctions of the drawn wells are kept here, outside the leaf that LVS compares.
* The kit gives these diodes a series resistance near 1e-11 ohm in ngspice, which leaves false
* microamp currents on VLO and VHI. Benches set rs=0 on both models with altermod.
* The extracted stage already holds the deep n-well's capacitance to the substrate (21.6 fF from
* VHI to VSS), so the same altermod also sets cj=0 and cjsw=0 on XDSUB, which keeps its leakage.
.subckt stage_wells VLO VHI VSS

* isolated p-well under the NMOS pair and its tap, as drawn (10.74 x 7.93 um)
XDPW VLO VHI sky130_fd_pr__model__parasitic__diode_pw2dn area=85.22 perim=37.35

* deep n-well under both pairs, as drawn (12.80 x 14.06 um)
XDSUB VSS VHI sky130_fd_pr__model__parasitic__diode_ps2dn area=180.03 perim=53.73
.ends stage_wells
