* Power-good comparator
.subckt pg_monitor VDD TAPR TAPF REF IB PG VSS

* take the bias, NB carries about a third of IB
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN NB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compare the selected tap with REF
* Pair and mirror are sized for speed. On a store falling at 0.2 V/us the tail current must
* slew the pair's gate through the tap switch and swing O1 by a PMOS VSG, and at ss_cold, with
* about 30 nA in the tail, a W=8 L=4 pair made PG fall 0.1 V late. At W=4 L=2 the rising
* threshold still spreads by 10 mV (one sigma) under mismatch. A 1 pF mirror gate once held
* PG low for over 10 us after a wake.
* The tail is four NB units, twice the first cut, for margin on the dropout under mismatch.
* At ss_cold PG then falls no lower than 0.981 V in 30 samples, against 0.957 V with three
* units, and the quiescent current at tt grows by 106 nA.
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 D1 VIN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 O1 REF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 O1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain up, O2 high below the threshold
XM5 O2 O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 O2 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detect a missing bias (BD high)
* The pull-up is a long standard-Vt PMOS gated by NB, so it passes only picoamps once
* the bias runs and still loses to the detector NMOS at 1.95 V.
* Each L=20 device is drawn as four of L=5, so that no inner node carries a long channel's
* charge on a fast supply ramp.
XMPD1A BDA_1 NB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD1B BDA_2 NB BDA_1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD1C BDA_3 NB BDA_2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD1D BDA NB BDA_3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD2A BD_1 NB BDA VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD2B BD_2 NB BD_1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD2C BD_3 NB BD_2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD2D BD NB BD_3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND BD NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* drive PG, GOOD = NOR(O2, BD)
* The gates are skewed toward PG low (standard-Vt PMOS in the NOR and the PG driver),
* so a store too low for any logic still leaves PG near VSS.
XMPG1 GA O2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPG2 GOOD BD GA VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNG1 GOOD O2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG2 GOOD BD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPI1 GOODB GOOD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNI1 GOODB GOOD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI2 PG GOODB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNI2 PG GOODB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* select TAPR while PG is low and TAPF while it is high
XMSRN VIN GOODB TAPR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSRP VIN GOOD TAPR VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSFN VIN GOOD TAPF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSFP VIN GOODB TAPF VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* add estimated wire loads
CWIRE_BDA_1 BDA_1 VSS 1f
CWIRE_BDA_2 BDA_2 VSS 1f
CWIRE_BDA_3 BDA_3 VSS 1f
CWIRE_BD_1 BD_1 VSS 1f
CWIRE_BD_2 BD_2 VSS 1f
CWIRE_BD_3 BD_3 VSS 1f
CWIRE_NB NB VSS 3f
CWIRE_TAIL TAIL VSS 2f
CWIRE_VIN VIN VSS 3f
CWIRE_D1 D1 VSS 2f
CWIRE_O1 O1 VSS 2f
CWIRE_O2 O2 VSS 2f
CWIRE_BDA BDA VSS 1f
CWIRE_BD BD VSS 2f
CWIRE_GA GA VSS 1f
CWIRE_GOOD GOOD VSS 3f
CWIRE_GOODB GOODB VSS 3f

* load PG against its driver's gate kicks
* The edges of GOODB inject the driver's channel charge into PG, which the kit inverter loads
* with only a few femtofarads. On a return from a sag at ss_cold PG dipped to -0.25 V while
* VOUT overshot to 1.42 V, and at its fall PG went up to 0.2 V above the store. About 50 fF
* holds both kicks to a few tens of millivolts, and PG still rises in 30 ns at ss_cold.
XCPG PG VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends pg_monitor
