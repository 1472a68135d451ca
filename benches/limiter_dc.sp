Limiter DC sweep of shunt current against VOUT

* hand-run defaults, signoff sets vdd and vref
.param vdd=1.2 vref=0.6

* store forced by the sweep, reference through the bench's source impedance
VOUT VOUT 0 1.2
VREF REFS 0 {vref}
RREF REFS REF 10k

* bias block, IBP loaded like the monitor's input
XBIAS VOUT IBL IBP OK 0 bias
XLOADP IBP IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* limiter cells wired as in top/limiter.spice, an ammeter in the shunt drain
XDIV VOUT TAP 0 lim_div
XOTA VOUT TAP REF G IBL 0 lim_ota
XCLAMP VOUT G OK 0 lim_clamp
VSH VOUT D 0
XSHUNT D G 0 shunt
CWIRE_TAP TAP 0 5f
CWIRE_G G 0 10f

* steer the operating point away from false divider solutions
.nodeset v(tap)=0.585 v(ok)=1.2

.control
save v(vout) v(g) v(ok) v(tap) i(vsh)

* sweep the store through the knee and the full-load point, no wider, since each point takes gmin steps
dc VOUT 1.19 1.255 0.5m
let ishunt = i(vsh)
meas dc okmin min v(ok)
meas dc tap120 find v(tap) when v(vout)=1.2
meas dc g120 find v(g) when v(vout)=1.2
meas dc i120 find ishunt when v(vout)=1.2
meas dc vout_full_v when ishunt=0.75m
meas dc gfull find v(g) when ishunt=0.75m
echo "at 1.20 V: TAP $&tap120 V, gate $&g120 V; at full load: gate $&gfull V"

* report only with the bias flag up over the whole sweep
let taperr = abs(tap120 - 1.2*660/1353)
if okmin > 1.0 & taperr < 5m
  let ishunt_120_na = i120 * 1e9
  print ishunt_120_na
  print vout_full_v
else
  echo "bias flag low ($&okmin V) or divider off ($&taperr V), no figures"
end
.endc
.end
