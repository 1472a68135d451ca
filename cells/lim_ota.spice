* Limiter OTA
.subckt lim_ota VDD INP INN OUT IB VSS

* mirror the bias, tail 3 times IB
* The tail sets how fast the gate leaves VSS when a weak field lifts the store through the
* balance, because the gate must first slew about 0.4 V into the Miller capacitor.
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* compare, 8 fingers a side
* W/L = 256 keeps V_SG at 0.45 V at ss_cold and L = 1.25 um keeps the gain above 40 at ff_hot.
* The wells sit on VDD, because the body effect lifts the tail at ff_hot, where the lvt pair
* would otherwise leave the output too little room to drive the shunt.
XM1A D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1B D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1C D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1D D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1E D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1F D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1G D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1H D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2A OUT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2B OUT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2C OUT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2D OUT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2E OUT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2F OUT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2G OUT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2H OUT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load, long for low offset
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 OUT D1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* grow the tail with the shunt current
* A 1/60 replica of the shunt feeds the tail. It lifts the output swing at ff_hot full load,
* and it lets the OTA slew the Miller capacitor at microamps once the shunt conducts, so
* the gate recovers quickly after an overshoot. It is off at rest. The replica is lvt, so
* it already adds tail current while the gate is below the shunt's threshold.
XMR XR OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR XR XR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPA TAIL XR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
CWIRE_TAIL TAIL VSS 10f
CWIRE_D1 D1 VSS 5f
CWIRE_XR XR VSS 2f
.ends lim_ota
