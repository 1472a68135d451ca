* Rectifier chain
.subckt rectifier RFP RFN VOUT VSS
X1 RFP RFN VSS V1 VSS rect_stage
X2 RFP RFN V1 V2 VSS rect_stage
X3 RFP RFN V2 VOUT VSS rect_stage

* well junctions of each stage
XW1 VSS V1 VSS stage_wells
XW2 V1 V2 VSS stage_wells
XW3 V2 VOUT VSS stage_wells
.ends rectifier

* Deep n-well junctions of one stage
* Magic's sky130 extraction gives no pw2dn and no ps2dn outside the photodiode layer, so the
* junctions of the drawn wells are kept here, outside the leaf that LVS compares.
* The kit gives these diodes a series resistance near 1e-11 ohm in ngspice, which leaves false
* microamp currents on VLO and VHI. Benches set rs=0 on both models with altermod.
.subckt stage_wells VLO VHI VSS

* isolated p-well under the NMOS pair and its tap, as drawn (10.74 x 7.93 um)
XDPW VLO VHI sky130_fd_pr__model__parasitic__diode_pw2dn area=85.22 perim=37.35

* deep n-well under both pairs, as drawn (12.80 x 14.06 um)
XDSUB VSS VHI sky130_fd_pr__model__parasitic__diode_ps2dn area=180.03 perim=53.73
.ends stage_wells
