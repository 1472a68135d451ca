Power-good thresholds on a slow output ramp

* set hand-run defaults (signoff sets vdd and vref)
.param vdd=1.2 vref=0.6
.param vstart=0.6 vlow=0.95 vhigh=1.2 tramp=1m

* ramp the store from below the bias start-up to above the threshold and back
* The slow part runs at 0.25 mV/us, where the comparator's delay moves a threshold by
* under 1 mV. PG must stay low through the bias start-up below vlow.
VSTORE STORE 0 PWL(0 {vstart} 20u {vstart} 70u {vlow} {70u+tramp} {vhigh} {90u+tramp} {vhigh}
+ {90u+2*tramp} {vlow})
RSTORE STORE VOUT 10

* feed the reference through its source resistance
VREFSRC REFSRC 0 {vref}
RREF REFSRC REF 10k

* place bias, divider and monitor, PG into a kit inverter on VOUT
XBIAS VOUT IBL IBP OK 0 bias
XDIV VOUT TAPR TAPF 0 pg_div
XMON VOUT TAPR TAPF REF IBP PG 0 pg_monitor
XPGLOAD PG 0 0 VOUT VOUT PGB sky130_fd_sc_hd__inv_1

* load the other bias output like the limiter's input
XLIMIB IBL IBL VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(vout) v(pg)

* run the ramp, then find where PG crosses half the store
tran 0.5u 2.09m
let pgover = v(pg) - 0.5 * v(vout)
meas tran vrise_v find v(vout) when pgover=0 rise=1
meas tran vfall_v find v(vout) when pgover=0 fall=1
let hyst_mv = (vrise_v - vfall_v) * 1000
print hyst_mv
.endc
.end
