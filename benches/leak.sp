Reverse leakage from a resting store

.include leak_circuit.spice

* start every stage resolved, A high and B low
.ic v(xrect.v1)=0.4 v(xrect.v2)=0.8
.ic v(xrect.x1.a)=0.4 v(xrect.x1.b)=0 v(xrect.x2.a)=0.8 v(xrect.x2.b)=0.4 v(xrect.x3.a)=1.2 v(xrect.x3.b)=0.8

.control
save i(vchain) i(vshunt) i(vclamp) v(xrect.v1) v(xrect.v2) v(xrect.x1.a) v(xrect.x1.b) v(xrect.x2.a) v(xrect.x2.b) v(xrect.x3.a) v(xrect.x3.b)

* remove the deep n-well diodes' series resistance, which leaves microamp rounding errors,
* and the substrate junction's capacitance, which the extracted stage already holds
altermod xrect.xw1.xdpw:diodeint rs=0
altermod xrect.xw2.xdpw:diodeint rs=0
altermod xrect.xw3.xdpw:diodeint rs=0
altermod xrect.xw1.xdsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0 cj=0 cjsw=0
altermod xrect.xw2.xdsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0 cj=0 cjsw=0
altermod xrect.xw3.xdsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0 cj=0 cjsw=0

* settle, then average the last 10 us
tran 50n 50u
meas tran ichain avg i(vchain) from=40u to=50u
meas tran ishunt avg i(vshunt) from=40u to=50u
meas tran iclamp avg i(vclamp) from=40u to=50u

* report only when every stage is still resolved
let split1 = abs(v(xrect.x1.a)[length(time) - 1] - v(xrect.x1.b)[length(time) - 1])
let split2 = abs(v(xrect.x2.a)[length(time) - 1] - v(xrect.x2.b)[length(time) - 1])
let split3 = abs(v(xrect.x3.a)[length(time) - 1] - v(xrect.x3.b)[length(time) - 1])
let split = min(split1, min(split2, split3))
echo "chain $&ichain A, shunt $&ishunt A, clamp $&iclamp A, smallest stage split $&split V"
if split ge 0.3
  let ileak_na = (ichain + ishunt + iclamp) * 1e9
  print ileak_na
else
  echo "a stage lost its latch, so no leakage figure is printed"
end
.endc

.end
