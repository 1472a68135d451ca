* Limiter clamp and fast path
.subckt lim_clamp VDD G IB VSS

* compensate the loop, bottom plate on VDD
XCM G VDD sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* hold the gate low while IB is low and the fast path is idle
* IB carries the bias block's OK flag. CG is NOR(IB, H).
* The H device sits on VDD, so CP rests at VDD whenever the fast path is idle. With the IB
* device on top, CP was left floating near 0.5 V with OK high, and the H edge through
* the gate of the device below drove it 0.3 V above VDD.
XMPO CP H VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI CG IB CP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold CP at VDD while H is high
* About 0.2 pF against the 7 fF gate of XMPO divides the H edge to under 20 mV.
XCP CP VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* pull CG down
XMNI CG IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNO CG H VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* couple CG up from VDD on a cold start
* No PMOS can pull CG up in the first few hundred millivolts of a wake at ss_cold, while
* the Miller capacitor already drags G up with VDD. XMNI sinks this coupling once IB is high.
XCB CG VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* sink the Miller current of a 2.4 V/us rise, 12 uA with G under 0.3 V
XMNC G CG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sense the VDD slew, trickle-biased
* A two-terminal path from VDD to G cannot act, because the Miller capacitor makes G follow
* VDD. The sense capacitor instead feeds a diode that the long PMOS stack pre-biases at
* 3 to 12 nA, so the comparator fires about 0.15 V into a rise above 0.3 V/us.
* The stack is 32 devices of L=5 rather than 8 of L=20. A long channel forming on a fast
* supply ramp draws its charge from the 1 fF nodes beside it, which then dip 2 V below VSS.
XMPT1 K1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT2 K2 VSS K1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT3 K3 VSS K2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT4 K4 VSS K3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT5 K5 VSS K4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT6 K6 VSS K5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT7 K7 VSS K6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT8 K8 VSS K7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT9 K9 VSS K8 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT10 K10 VSS K9 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT11 K11 VSS K10 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT12 K12 VSS K11 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT13 K13 VSS K12 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT14 K14 VSS K13 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT15 K15 VSS K14 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT16 K16 VSS K15 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT17 K17 VSS K16 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT18 K18 VSS K17 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT19 K19 VSS K18 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT20 K20 VSS K19 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT21 K21 VSS K20 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT22 K22 VSS K21 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT23 K23 VSS K22 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT24 K24 VSS K23 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT25 K25 VSS K24 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT26 K26 VSS K25 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT27 K27 VSS K26 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT28 K28 VSS K27 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT29 K29 VSS K28 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT30 K30 VSS K29 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT31 K31 VSS K30 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT32 S VSS K31 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCS S VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XMNS S S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compare the sensed current with a long lvt pull-up
XMNM Y S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPY Y VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPH H Y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNH H Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull the gate up to a threshold below VDD while the rise lasts
* The follower lifts G no higher than about VDD - 0.5 V, so it turns the shunt on only above
* 1.05 V (ff_hot) to 1.35 V (ss_cold) and cannot stall a wake at a VDD the OTA cannot serve.
XMNF VDD H G VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* estimated wire loads
CWIRE_K1 K1 VSS 1f
CWIRE_K2 K2 VSS 1f
CWIRE_K3 K3 VSS 1f
CWIRE_K4 K4 VSS 1f
CWIRE_K5 K5 VSS 1f
CWIRE_K6 K6 VSS 1f
CWIRE_K7 K7 VSS 1f
CWIRE_K8 K8 VSS 1f
CWIRE_K9 K9 VSS 1f
CWIRE_K10 K10 VSS 1f
CWIRE_K11 K11 VSS 1f
CWIRE_K12 K12 VSS 1f
CWIRE_K13 K13 VSS 1f
CWIRE_K14 K14 VSS 1f
CWIRE_K15 K15 VSS 1f
CWIRE_K16 K16 VSS 1f
CWIRE_K17 K17 VSS 1f
CWIRE_K18 K18 VSS 1f
CWIRE_K19 K19 VSS 1f
CWIRE_K20 K20 VSS 1f
CWIRE_K21 K21 VSS 1f
CWIRE_K22 K22 VSS 1f
CWIRE_K23 K23 VSS 1f
CWIRE_K24 K24 VSS 1f
CWIRE_K25 K25 VSS 1f
CWIRE_K26 K26 VSS 1f
CWIRE_K27 K27 VSS 1f
CWIRE_K28 K28 VSS 1f
CWIRE_K29 K29 VSS 1f
CWIRE_K30 K30 VSS 1f
CWIRE_K31 K31 VSS 1f
CWIRE_CP CP VSS 1f
CWIRE_CG CG VSS 2f
CWIRE_S S VSS 2f
CWIRE_Y Y VSS 2f
CWIRE_H H VSS 2f
.ends lim_clamp
