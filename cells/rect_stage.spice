* Rectifier stage
.subckt rect_stage RFP RFN VLO VHI VSS

* coupling, bottom plate (metal 3) on the RF pins
* 25 x 25 um (1.1 pF) is about fifteen times the load at A and B, so A to B sees about 94 % of the pin swing
XCA A RFP sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCB B RFN sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* bridge NMOS, bodies on VLO
* L=0.35 gives more current than L=0.15 at low drive (the LVT NMOS rolls up its threshold at short L)
* W=8 in 2 fingers gains 1 to 2 points of PCE over W=6 for 10 fF more input capacitance
XMNA A B VLO VLO sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMNB B A VLO VLO sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* bridge PMOS, bodies on VHI
* sized at ss_cold, where it sets the conduction drop at a 0.6 V gate drive
* L=0.6 holds its off current near 70 nA per stage at ff 85 C, which is the chain leakage (L=0.5 gave 140 nA)
* the kit model scales this off current with the finger count more than with W, so 4 fingers of 4 um
XMPA A B VHI VHI sky130_fd_pr__pfet_01v8_lvt W=16 L=0.6 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMPB B A VHI VHI sky130_fd_pr__pfet_01v8_lvt W=16 L=0.6 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* hold, 0.87 pF for about 20 mV ripple at 35 uA
XCH VHI VLO sky130_fd_pr__cap_mim_m3_1 W=22 L=22

.ends rect_stage
