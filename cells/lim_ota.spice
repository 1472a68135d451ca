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

* sense the store well above the balance
* A pair of its own compares TAP with the reference. XMS4 is 15 % wider than XMS3, so Z turns
* off once TAP falls to about 5 mV above the balance at ss_cold (7 mV at tt), more than three
* sigma of the pair's offset. While the boost is off, XMS5 adds about 10 % more through XMSH,
* so Z turns on 2.5 to 3 mV higher and snaps once it starts. The pair is 192 um2 a side,
* because the lvt PMOS mismatch sets the offset (1.35 mV sigma at 128 um2, 1.15 mV at 192).
XMSB TS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMS1A DS INP TS VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS1B DS INP TS VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS1C DS INP TS VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS1D DS INP TS VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS2A Z INN TS VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS2B Z INN TS VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS2C Z INN TS VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS2D Z INN TS VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS3 DS DS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 Z DS VSS VSS sky130_fd_pr__nfet_01v8 W=4.6 L=8 ad=1.33 as=1.33 pd=9.78 ps=9.78
XMS5 ZH DS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSH Z ZB ZH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZP ZB Z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZN ZB Z VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set the level the boost stops at
* XMRS is one finger of the shunt. XMRA and the follower XMNB are lvt, so RT keeps 0.1 V of
* headroom under VDD at ss_cold, where regular devices had left XMRB out of saturation.
XMRB RT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRA RT RT RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRS RS RS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=0.73 as=0.73 pd=5.29 ps=5.29

* boost the gate while Z is high
* About 100 times IB charges the Miller capacitor through XMNB, three times XMRA, so the gate
* leaves VSS at 0.8 V/us and stops near the level at which the shunt carries a few uA. The
* boost only lifts the gate, so the OTA alone sets the gate at any balance and the loop's margin.
XMBS SRC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=1 ad=29 as=29 pd=200.58 ps=200.58
XMPS SW ZB SRC VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNB SW RT OUT VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends lim_ota
