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

* isolated p-well under the NMOS pair and its tap, about 25 fF + 12 fF at 0 V
XDPW VLO VHI sky130_fd_pr__model__parasitic__diode_pw2dn area=64 perim=32

* deep n-well under both pairs, about 15 fF + 49 fF at 0 V
XDSUB VSS VHI sky130_fd_pr__model__parasitic__diode_ps2dn area=200 perim=60
.ends stage_wells
