Reverse leakage of one rectifier stage from a resting store

.include ../top/rectifier.spice

* stage at a third of the 1.2 V store, RF pins held at ground
VHI VHI 0 0.4
VLO VLO 0 0
VRFP RFP 0 0
VRFN RFN 0 0
X1 RFP RFN VLO VHI 0 rect_stage
XW VLO VHI 0 stage_wells

* start resolved, A high and B low
.ic v(x1.a)=0.4 v(x1.b)=0

.control
save i(vhi) v(x1.a) v(x1.b)

* remove the deep n-well diodes' series resistance, which leaves microamp rounding errors,
* and the substrate junction's capacitance, which the extracted stage already holds
altermod xw.xdpw:diodeint rs=0
altermod xw.xdsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0 cj=0 cjsw=0

* settle, then average the last 10 us
tran 50n 50u
meas tran ihi avg i(vhi) from=40u to=50u

* report only while the latch still holds
let split = v(x1.a)[length(time) - 1] - v(x1.b)[length(time) - 1]
echo "stage current $&ihi A, split $&split V"
if split ge 0.3
  let ileak_na = -ihi * 1e9
  print ileak_na
else
  echo "the stage lost its latch, so no leakage figure is printed"
end
.endc

.end
