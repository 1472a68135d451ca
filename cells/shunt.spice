* Shunt device
.subckt shunt D G VSS

* sink the full-load current, 24 fingers of 5 um
* W = 120 um takes 0.75 mA at 0.83 V of gate drive at ss_cold, within the OTA's reach there,
* and L = 0.5 um keeps it under 2 nA at 85 C with the gate at 50 mV.
XF1 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF2 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF3 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF4 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF5 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF6 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF7 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF8 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF9 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF10 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF11 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF12 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF13 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF14 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF15 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF16 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF17 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF18 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF19 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF20 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF21 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF22 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF23 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
XF24 D G VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29
.ends shunt
