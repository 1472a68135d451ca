* Limiter divider
.subckt lim_div VDD TAP VSS

* divide by 20/41, balance at 1.230 V with a 0.6 V reference
* 41 equal units of 33 um, 21 from VDD to TAP and 20 from TAP to VSS, so the count sets the ratio.
* The layout alternates the two arms' units (U L U ... L U) with a dummy at each end, and names
* the chain nodes NU1 to NU20 from VDD and NL1 to NL19 from VSS.
* The kit's res_xhigh_po lowers its resistance as the voltage across it grows, so an operating
* point can land with inner nodes hundreds of volts away. Benches that hold the divider set a
* nodeset on every chain node.

* upper arm, 21 x 33 um (693 um)
XU1 VDD NU1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU2 NU1 NU2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU3 NU2 NU3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU4 NU3 NU4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU5 NU4 NU5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU6 NU5 NU6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU7 NU6 NU7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU8 NU7 NU8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU9 NU8 NU9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU10 NU9 NU10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU11 NU10 NU11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU12 NU11 NU12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU13 NU12 NU13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU14 NU13 NU14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU15 NU14 NU15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU16 NU15 NU16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU17 NU16 NU17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU18 NU17 NU18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU19 NU18 NU19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU20 NU19 NU20 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XU21 NU20 TAP VSS sky130_fd_pr__res_xhigh_po_0p35 l=33

* lower arm, 20 x 33 um (660 um)
XL1 VSS NL1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL2 NL1 NL2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL3 NL2 NL3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL4 NL3 NL4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL5 NL4 NL5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL6 NL5 NL6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL7 NL6 NL7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL8 NL7 NL8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL9 NL8 NL9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL10 NL9 NL10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL11 NL10 NL11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL12 NL11 NL12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL13 NL12 NL13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL14 NL13 NL14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL15 NL14 NL15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL16 NL15 NL16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL17 NL16 NL17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL18 NL17 NL18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL19 NL18 NL19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XL20 NL19 TAP VSS sky130_fd_pr__res_xhigh_po_0p35 l=33

* end dummies, 33 um each, tied to VSS
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=33
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=33

* compensate the tap
* The tap sees about 1.1 pF to VDD through the OTA's input pair and its boost comparator's pair,
* whose gates ride on the well and on tails that follow them. Without enough capacitance to VSS a
* fast move of VDD reached TAP in a ratio near 0.55 instead of 20/41, and the resistors took
* microseconds to correct it. Five equal plates set the ratio, two from VDD and three to VSS, so
* that with the pairs' share added C(VDD) / C(VSS) = 20/21 and the tap follows VDD at the divider
* ratio at every frequency. The plates also swamp the charge that the OTA's tail couples into TAP
* when its operating point moves.
XCU1 TAP VDD sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCU2 TAP VDD sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCD1 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCD2 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCD3 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
.ends lim_div
