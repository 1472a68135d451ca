Limiter tap after a fast step of the store

* hand-run defaults, signoff sets vdd and vref, the rows set vstep
.param vdd=1.2 vref=0.6 vbal=1.23 vstep=1.10

* neighbours of the divider from their schematics
.include ../cells/lim_ota.spice
.include ../cells/lim_clamp.spice
.include ../cells/shunt.spice
.include ../cells/bias.spice

* store at the balance, stepped with a 10 ns edge at 0.5 us, reference through its source resistance
VSTORE VOUT 0 PWL(0 {vbal} 0.5u {vbal} 0.51u {vstep})
VREF REFS 0 {vref}
RREF REFS REF 10k

* bias block, IBP loaded like the monitor's input
XBIAS VOUT IBL IBP OK 0 bias
XLOADP IBP IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* limiter cells wired as in top/limiter.spice
XDIV VOUT TAP 0 lim_div
XOTA VOUT TAP REF G IBL 0 lim_ota
XCLAMP VOUT G OK 0 lim_clamp
XSHUNT VOUT G 0 shunt
CWIRE_TAP TAP 0 5f
CWIRE_G G 0 10f

* steer the operating point away from false divider solutions
.nodeset v(tap)=0.6 v(ok)=1.2

.control
save v(vout) v(tap) v(ok)
tran 1n 2.5u

* compare TAP with the divider ratio read at the start
let ratio = v(tap)[0] / v(vout)[0]
let error = v(tap) - ratio * v(vout)
let share = ratio * abs(v(vout)[length(time) - 1] - v(vout)[0])
meas tran okmin min v(ok)
meas tran error_100n find error at=0.61u
meas tran error_300n find error at=0.81u
meas tran error_1u find error at=1.51u
meas tran error_2u find error at=2.49u
let error_100n_mv = error_100n * 1000
let error_300n_mv = error_300n * 1000
let error_1u_mv = error_1u * 1000
let error_2u_mv = error_2u * 1000
echo "tap step $&share V, error after 0.1, 0.3, 1 and 2 us: $&error_100n_mv $&error_300n_mv $&error_1u_mv $&error_2u_mv mV"

* error 0.1 us after the edge, and the worst from there to the end, in percent of the tap's step
let error_pct = abs(error_100n) / share * 100
let window = time ge 0.61u
let worst_pct = vecmax(window * abs(error)) / share * 100

* report only with the bias flag up and the divider on its ratio at the start
let ratio_error = abs(ratio - 20/41)
if okmin > 1.0 & ratio_error < 0.002
  echo "ratio $&ratio at the start"
  print error_pct
  print worst_pct
else
  echo "bias flag low ($&okmin V) or divider off its ratio ($&ratio), no figures"
end
.endc
.end
