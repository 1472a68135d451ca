Limiter regulation at full 0 dBm current

* hand-run defaults, signoff sets vdd and vref
.param vdd=1.2 vref=0.6

* rectifier stand-in, 0.75 mA for the shunt and 20 uA for the load
ISRC 0 VOUT 770u
ILOAD VOUT 0 20u
CSTORE VOUT 0 100p
VREF REFS 0 {vref}
RREF REFS REF 10k

* bias block, IBP loaded like the monitor's input
XBIAS VOUT IBL IBP OK 0 bias
XLOADP IBP IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* limiter under test, with an ammeter in its bias line
.include ../top/limiter.spice
VIB IBL IBLIM 0
XLIM VOUT REF IBLIM OK 0 limiter

* thermal voltage at the run's temperature
BUT UT 0 V={8.617e-5*(temper+273.15)}

* steer the operating point away from false divider solutions
.nodeset v(vout)=1.235 v(xlim.tap)=0.602 v(xlim.g)=0.76 v(ok)=1.235

.control
save v(vout) v(ok) v(xlim.g) v(xlim.tap) v(xlim.xota.zb) v(xlim.xota.src) i(vib) v(ut)

* settle from the operating point, average the last 2 us
tran 10n 12u
meas tran vavg avg v(vout) from=10u to=12u
meas tran vmin min v(vout) from=10u to=12u
meas tran vmax max v(vout) from=10u to=12u
meas tran okend find v(ok) at=12u
meas tran gend find v(xlim.g) at=12u
meas tran tapend find v(xlim.tap) at=12u
let ripple = vmax - vmin
let taperr = abs(tapend - vavg*660/1353)
echo "end: gate $&gend V, OK $&okend V, VOUT swing $&ripple V"

* estimate the boost current left on after settling
* XMBS is a 100:1 copy of the bias diode near weak inversion, so a drop across it well under
* UT passes about drop/UT of its full current. The switch's own leakage counts as left on.
let drop = v(vout) - v(xlim.xota.src)
meas tran srcdrop avg drop from=10u to=12u
let ibline = -i(vib)
meas tran ibias avg ibline from=10u to=12u
meas tran utend find v(ut) at=12u
meas tran enable_min min v(xlim.xota.zb) from=10u to=12u
let boost_left_na = 100 * ibias * (1 - exp(-srcdrop/utend)) * 1e9
echo "boost enable at least $&enable_min V, source drop $&srcdrop V, bias $&ibias A"
print boost_left_na

* report only a settled store with the bias flag up
if okend > 1.0 & ripple < 2m & taperr < 5m
  let vout_v = vavg
  print vout_v
else
  echo "store not settled, divider off or bias flag low, no figure"
end
.endc
.end
