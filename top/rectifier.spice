* Rectifier chain
.subckt rectifier RFP RFN VOUT VSS
X1 RFP RFN VSS V1 VSS rect_stage
X2 RFP RFN V1 V2 VSS rect_stage
X3 RFP RFN V2 VOUT VSS rect_stage
.ends rectifier
