Reverse leakage from a plain operating point

.include leak_circuit.spice

.control

* remove the deep n-well diodes' series resistance, which leaves microamp rounding errors,
* and the substrate junction's capacitance, which the extracted stage already holds
altermod xrect.xw1.xdpw:diodeint rs=0
altermod xrect.xw2.xdpw:diodeint rs=0
altermod xrect.xw3.xdpw:diodeint rs=0
altermod xrect.xw1.xdsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0 cj=0 cjsw=0
altermod xrect.xw2.xdsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0 cj=0 cjsw=0
altermod xrect.xw3.xdsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0 cj=0 cjsw=0

* take the plain operating point, where every stage sits metastable
op
let split = abs(v(xrect.x1.a) - v(xrect.x1.b))
let ileak_op_na = (i(vchain) + i(vshunt) + i(vclamp)) * 1e9
echo "stage 1 split $&split V"
print ileak_op_na
.endc

.end
