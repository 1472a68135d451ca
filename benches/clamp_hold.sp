Limiter clamp gate pull-down hold current

* hand-run default, signoff sets vdd
.param vdd=1.2

* supply, OK flag low, gate held at 0.3 V through a zero-volt meter
VDD VDD 0 {vdd}
VIB IB 0 0
VG GS 0 0.3
VHOLD GS G 0
XCLAMP VDD G IB 0 lim_clamp

.control
op
let ihold_ua = i(vhold) * 1e6
let cg_v = v(xclamp.cg)
let h_v = v(xclamp.h)
print cg_v
print h_v
print ihold_ua
.endc
.end
