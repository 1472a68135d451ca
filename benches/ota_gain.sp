Limiter OTA gain and offset at the knee

* hand-run defaults, signoff sets vdd and vref
.param vdd=1.2 vref=0.6 vsup=1.23

* store at the balance, reference through the bench's source impedance
VDD VDD 0 {vsup}
VREF REFS 0 {vref}
RREF REFS REF 10k
VINP INP 0 {vref}

* bias from a kit resistor, about 100 nA at tt like the bias block's IBL
* The resistor's missing temperature coefficient only moves IB, and the gain in weak
* inversion does not depend on it.
XRB IB 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1300

* OTA alone, its output loaded by nothing but a shunt gate's worth of capacitance
XOTA VDD INP REF OUT IB 0 lim_ota
COUT OUT 0 1p

.control
save v(out) v(ib) v(inp) v(ref) v(xota.zb)

* sweep TAP through the balance
dc VINP 0.58 0.62 0.05m
let gain = deriv(v(out))
meas dc ibnode find v(ib) at=0.6
meas dc refnode find v(ref) at=0.6
meas dc vinp_knee find v(inp) when v(out)=0.45
meas dc gain_knee find gain when v(out)=0.45
meas dc enable_knee find v(xota.zb) when v(out)=0.45
echo "IB node $&ibnode V, boost enable $&enable_knee V at the knee"

* report only with the bias node in range and the boost off
if ibnode > 0.3 & ibnode < 1.0 & enable_knee > 1.0
  let gain_at_knee = gain_knee
  let offset_mv = (vinp_knee - refnode) * 1000
  print gain_at_knee offset_mv
else
  echo "bias node out of range or boost on at the knee, no figure"
end
.endc
.end
