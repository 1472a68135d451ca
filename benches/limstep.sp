Limiter catch of a weak charging current

* hand-run defaults, signoff sets vdd and vref
.param vdd=1.2 vref=0.6
.param excess=2u iload=3u rrect=200k

* reference through the bench's source impedance
VREF REFS 0 {vref}
RREF REFS REF 10k

* rectifier stand-in near -14 dBm
* A 200 kohm Norton source that gives the load plus the excess at 1.23 V. With 2 uA of excess
* the store rises through the limiter's balance at about 20 mV/us, as in a weak wake.
ISRC 0 VOUT {iload + excess + 1.23/rrect}
RRECT VOUT 0 {rrect}
CSTORE VOUT 0 100p
ILOAD VOUT 0 {iload}

* bias block, IBP loaded like the monitor's input
XBIAS VOUT IBL IBP OK 0 bias
XLOADP IBP IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* limiter under test, with an ammeter in its bias line
.include ../top/limiter.spice
VIB IBL IBLIM 0
XLIM VOUT REF IBLIM OK 0 limiter

* thermal voltage at the run's temperature
BUT UT 0 V={8.617e-5*(temper+273.15)}

* start below the balance with the bias running
.ic v(vout)=1.15
.nodeset v(xlim.tap)=0.561 v(ok)=1.15

.control
save v(vout) v(xlim.g) v(ok) v(xlim.xota.zb) v(xlim.xota.src) i(vib) v(ut)

* rise through the balance and settle
tran 20n 150u
meas tran peak_v max v(vout)
meas tran tcross when v(vout)=1.23 rise=1
meas tran dip_v min v(vout) from=$&tcross to=150u
meas tran end_v avg v(vout) from=140u to=150u
meas tran gend find v(xlim.g) at=150u
meas tran boost_low min v(xlim.xota.zb) from=100u to=150u
echo "gate ends at $&gend V, boost enable at least $&boost_low V over the last 50 us"

* report the time above the regulation band, from the first crossing of the balance
* Count none when the store never leaves the band, because the last fall through 1.26 V
* does not exist then.
if peak_v > 1.26
  meas tran tback when v(vout)=1.26 fall=last
  let above_us = (tback - tcross) * 1e6
else
  let above_us = 0
end
print peak_v end_v above_us

* estimate the boost current left on after settling
* XMBS is a 100:1 copy of the bias diode near weak inversion, so a drop across it well under
* UT passes about drop/UT of its full current. The switch's own leakage counts as left on.
let drop = v(vout) - v(xlim.xota.src)
meas tran srcdrop avg drop from=100u to=150u
let ibline = -i(vib)
meas tran ibias avg ibline from=100u to=150u
meas tran utend find v(ut) at=150u
meas tran enable_min min v(xlim.xota.zb) from=100u to=150u
let boost_left_na = 100 * ibias * (1 - exp(-srcdrop/utend)) * 1e9
echo "boost enable at least $&enable_min V, source drop $&srcdrop V, bias $&ibias A"
print boost_left_na
.endc
.end
