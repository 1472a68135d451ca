* Limiter clamp and fast path
.subckt lim_clamp VDD G IB VSS

* compensate the loop, bottom plate on VDD
* Four 25 x 25 um plates make the 50 x 50 um capacitor, because the kit's MIM generator
* stops at 30 um a side.
XCM1 G VDD sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCM2 G VDD sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCM3 G VDD sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCM4 G VDD sky130_fd_pr__cap_mim_m3_1 W=25 L=25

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
* 5 to 12 nA, so the comparator fires early in a fast rise.
* The stack is sixteen devices of L=10 rather than eight of L=20, with the same channel area.
* At W=0.42 L=20 the kit's model bin puts the effective pclm at zero, and ngspice refused a
* mismatch sample at ss_cold in which it came out negative. At L=10 it is about 0.35.
* Each inner node of the stack carries a 0.1 pF MIM capacitor to VDD, about three times the
* gate capacitance it sees. Tied only to the gates on VSS, the nodes lagged a falling VDD
* and were stranded above it once the stack turned off. The capacitors also supply the
* channel charge on a fast supply ramp, which pulled the bare nodes 2 V below VSS.
XMPT1 K1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT2 K2 VSS K1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT3 K3 VSS K2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT4 K4 VSS K3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT5 K5 VSS K4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT6 K6 VSS K5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT7 K7 VSS K6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT8 K8 VSS K7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT9 K9 VSS K8 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT10 K10 VSS K9 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT11 K11 VSS K10 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT12 K12 VSS K11 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT13 K13 VSS K12 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT14 K14 VSS K13 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT15 K15 VSS K14 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT16 S VSS K15 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK1 K1 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK2 K2 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK3 K3 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK4 K4 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK5 K5 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK6 K6 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK7 K7 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK8 K8 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK9 K9 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK10 K10 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK11 K11 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK12 K12 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK13 K13 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK14 K14 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCK15 K15 VDD sky130_fd_pr__cap_mim_m3_1 W=6.5 L=8
XCS S VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XMNS S S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* catch S and G below VSS
* A falling VDD pulls about 0.2 uA out of S through the sense capacitor and 1 uA out of G through
* the Miller capacitor, and below about 0.5 V nothing else can supply them. These wide lvt
* devices conduct from VDD only once their node is under VSS, and are off by 0.3 V at rest.
* Each is 40 fingers of 10 um, with the clamped node on the 20 inner strips, which halves
* that node's junction and keeps it off the sense node's response.
XMNSC VDD VSS S VSS sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=40 ad=61 as=58 pd=432.2 ps=411.6
XMNGC VDD VSS G VSS sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=40 ad=61 as=58 pd=432.2 ps=411.6

* compare the sensed current with a long lvt pull-up
XMNM Y S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPY Y VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPH H Y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNH H Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull the gate up to a threshold below VDD while the rise lasts
* The follower lifts G no higher than about VDD - 0.5 V, so it turns the shunt on only above
* 1.05 V (ff_hot) to 1.35 V (ss_cold) and cannot stall a wake at a VDD the OTA cannot serve.
XMNF VDD H G VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends lim_clamp
