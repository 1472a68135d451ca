Bias start-up on supply ramps and sags

* set hand-run defaults (signoff sets vdd)
.param vdd=1.2
.param ka=1 kb=1 vlow=0.5
.param ta=10u tchange=10u thold=50u trise=1u
.param ripple=0 fripple=2meg

* drive the supply with one shape for every case
* It starts at ka*vdd, moves to vdd (kb=1) or to vlow (kb=0), holds, then returns to vdd.
* VRIPPLE adds the rectifier's ripple on the slow ramps and is zero elsewhere.
VDD VDD RIPPLE PWL(0 {ka*vdd} {ta} {ka*vdd} {ta+tchange} {kb*vdd+(1-kb)*vlow}
+ {ta+tchange+thold} {kb*vdd+(1-kb)*vlow} {ta+tchange+thold+trise} {vdd})
VRIPPLE RIPPLE 0 SIN(0 {ripple} {fripple})

* load each output with a diode-connected PMOS, like the limiter and monitor inputs
VSENSEL VDD SRCL 0
VSENSEP VDD SRCP 0
XLOADL IBL IBL SRCL SRCL sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADP IBP IBP SRCP SRCP sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* place the bias, OK into a gate
XDUT VDD IBL IBP OK 0 bias
XOKLOAD OK 0 0 VDD VDD OKB sky130_fd_sc_hd__inv_1

.control
save i(vsensel) i(vsensep) v(ok)

* start a reference bias from its operating point at vdd
* Currents are averaged over the last 20 us, since a single point of a source current
* rings by several percent under trapezoidal integration.
tran 0.1u 60u
meas tran ilref avg i(vsensel) from=40u to=60u
meas tran ipref avg i(vsensep) from=40u to=60u
echo "reference: IBL $&ilref A, IBP $&ipref A"

* keep results in variables, since each run opens a new plot
set ilref = "$&ilref"
set ipref = "$&ipref"
set worst = 1

* ramp up from a zero state in 1 us and in 1 ms
foreach ramp 1u 1m
  alterparam ka = 0
  alterparam kb = 1
  alterparam ta = 10n
  alterparam tchange = $ramp
  alterparam thold = 1u
  alterparam trise = 1u
  let tstop = $ramp + 100u
  let tfrom = $ramp + 80u
  let tstep = $ramp / 100
  set tstop = "$&tstop"
  set tfrom = "$&tfrom"
  set tstep = "$&tstep"
  reset
  tran $tstep $tstop uic
  meas tran il avg i(vsensel) from=$tfrom to=$tstop
  meas tran ip avg i(vsensep) from=$tfrom to=$tstop
  meas tran okend find v(ok) at=$tstop
  let ratiol = il / $ilref
  let ratiop = ip / $ipref
  echo "ramp $ramp: IBL ratio $&ratiol, IBP ratio $&ratiop, OK $&okend V"
  if abs(ratiol - 1) > abs($worst - 1)
    set worst = "$&ratiol"
  end
  if abs(ratiop - 1) > abs($worst - 1)
    set worst = "$&ratiop"
  end
end

* sag a running bias for 50 us, then return to vdd in 1 us
foreach level 0.1 0.3 0.5 0.7 0.9
  alterparam ka = 1
  alterparam kb = 0
  alterparam vlow = $level
  alterparam ta = 10u
  alterparam tchange = 10u
  alterparam thold = 50u
  alterparam trise = 1u
  reset
  tran 0.1u 170u
  meas tran ilow avg i(vsensel) from=60u to=70u
  meas tran il avg i(vsensel) from=150u to=170u
  meas tran ip avg i(vsensep) from=150u to=170u
  meas tran okend find v(ok) at=170u
  let ratiol = il / $ilref
  let ratiop = ip / $ipref
  echo "sag to $level V: IBL $&ilow A at the bottom, ratio $&ratiol, IBP ratio $&ratiop, OK $&okend V"
  if abs(ratiol - 1) > abs($worst - 1)
    set worst = "$&ratiol"
  end
  if abs(ratiop - 1) > abs($worst - 1)
    set worst = "$&ratiop"
  end
end

* count OK's rising edges on slow rippled ramps from a zero state
* OK is read high above half of VDD, once VDD is above 0.2 V and no longer swings through zero
* with the ripple.
* The rectifier's ripple is at 1.83 GHz, far faster than any detector node can follow. It is
* stood in for at 2 MHz, which the detectors pass whole, and 5 mV of amplitude makes the
* supply fall for part of every ripple period, since the ripple's slope exceeds the ramp's.
set edges = 1
foreach ramp 20u 100u
  alterparam ka = 0
  alterparam kb = 1
  alterparam ta = 10n
  alterparam tchange = $ramp
  alterparam thold = 1u
  alterparam trise = 1u
  alterparam ripple = 5m
  let tstop = $ramp + 30u
  set tstop = "$&tstop"
  reset
  tran 25n $tstop 0 25n uic
  let high = (v(ok) gt 0.5 * v(vdd)) and (v(vdd) gt 0.2)
  let points = length(high)
  let rises = floor(mean(high[1,points-1] gt high[0,points-2]) * (points - 1) + 0.5)
  let lowest = vecmin(high * v(vdd) + (1 - high) * 10)
  meas tran okend find v(ok) at=$tstop
  echo "rippled ramp $ramp: OK rises $&rises times, first high at VDD $&lowest V, OK $&okend V at the end"
  if abs(rises - 1) > abs($edges - 1)
    set edges = "$&rises"
  end
end

* report the case furthest from one
let ibias_ratio = $worst
print ibias_ratio
let ok_edges = $edges
print ok_edges
.endc
.end
