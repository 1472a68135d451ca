Limiter clamp slew sense

* hand-run default, signoff sets vdd
.param vdd=1.2

* one clamp per ramp, each on its own supply: held at vdd for 3 us, then 0.6 V higher
* at 0.3, 1 and 2.4 V/us, with OK high and the gate held at 0 V
VD03 D03 0 PWL(0 {vdd} 3u {vdd} 5u {vdd+0.6})
VD10 D10 0 PWL(0 {vdd} 3u {vdd} 3.6u {vdd+0.6})
VD24 D24 0 PWL(0 {vdd} 3u {vdd} 3.25u {vdd+0.6})
XC03 D03 0 D03 0 lim_clamp
XC10 D10 0 D10 0 lim_clamp
XC24 D24 0 D24 0 lim_clamp

.control
save v(d03) v(d10) v(d24) v(xc03.h) v(xc10.h) v(xc24.h) v(xc03.s) @m.xc03.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 5.5u

* sense diode's bias and node at rest
meas tran diode_a find @m.xc03.xmns.msky130_fd_pr__nfet_01v8_lvt[id] at=2.9u
meas tran s_rest_v find v(xc03.s) at=2.9u
let diode_bias_na = diode_a * 1e9
print diode_bias_na
print s_rest_v

* supply rise at which H crosses half of VDD
* A failed measure keeps the value set before it, so the 1 V/us figure is printed only if H fired.
let t10 = 0
meas tran t10 when v(xc10.h)=v(d10)*0.5 rise=1 from=3u
meas tran t24 when v(xc24.h)=v(d24)*0.5 rise=1 from=3u
if t10 > 0
  let fire_mv_1v = (t10 - 3u) * 1e6 * 1000
  print fire_mv_1v
end
let fire_mv_2v4 = (t24 - 3u) * 2.4e6 * 1000
print fire_mv_2v4

* highest H over VDD in the slower ramps, which stays under half if it never fires
let h_ratio_03 = v(xc03.h) / v(d03)
let h_ratio_10 = v(xc10.h) / v(d10)
meas tran h_ratio_0v3 max h_ratio_03 from=3u
meas tran h_ratio_1v max h_ratio_10 from=3u
.endc
.end
