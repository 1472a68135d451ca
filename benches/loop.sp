Limiter loop gain by double injection at the shunt gate

* hand-run defaults, signoff sets vdd and vref
.param vdd=1.2 vref=0.6
.param ishunt=1u iload=3u rrect=200k

* reference through the bench's source impedance
VREF REFS 0 {vref}
RREF REFS REF 10k

* rectifier stand-in, a Norton source
* RRECT stands for the rectifier's output resistance, taken as 200 kohm at -14 dBm, 20 kohm
* near -10 dBm and 2 kohm at 0 dBm (three stages of about 0.8 pF coupling at 915 MHz give
* 2 kohm when well driven). ISRC is trimmed so the shunt carries the point's current.
ISRC 0 VOUT {ishunt + iload + vdd/rrect + 1u}
RRECT VOUT 0 {rrect}
CSTORE VOUT 0 100p
ILOAD VOUT 0 {iload}

* bias block, IBP loaded like the monitor's input
XBIAS VOUT IBL IBP OK 0 bias
XLOADP IBP IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* limiter cells wired as in top/limiter.spice, the loop broken at the shunt gate
XDIV VOUT TAP 0 lim_div
XOTA VOUT TAP REF G IBL 0 lim_ota
XCLAMP VOUT G OK 0 lim_clamp
VSH VOUT D 0
XSHUNT D GS 0 shunt
CWIRE_TAP TAP 0 5f
CWIRE_G G 0 10f

* double injection at the shunt gate, G driving and GS loaded
VI G GS dc 0 ac 1
II 0 GS dc 0 ac 0

* steer the operating point away from false divider solutions
.nodeset v(vout)=1.23 v(tap)=0.6 v(ok)=1.23

.control
save all
let pm_all = vector(3)
let k = 0

* loop points: 1 uA with a 3 uA load, 60 uA, full load with a 20 uA load
foreach point 1 2 3
  if $point = 1
    alterparam ishunt = 1u
    alterparam iload = 3u
    alterparam rrect = 200k
  end
  if $point = 2
    alterparam ishunt = 60u
    alterparam iload = 20u
    alterparam rrect = 20k
  end
  if $point = 3
    alterparam ishunt = 750u
    alterparam iload = 20u
    alterparam rrect = 2k
  end
  reset
  alter @vi[acmag] = 1
  alter @ii[acmag] = 0

  * trim the source twice so the shunt carries the point's current
  op
  alter @isrc[dc] = @isrc[dc] + ($point = 1)*1u + ($point = 2)*60u + ($point = 3)*750u - i(vsh)
  op
  alter @isrc[dc] = @isrc[dc] + ($point = 1)*1u + ($point = 2)*60u + ($point = 3)*750u - i(vsh)
  op
  let ish = i(vsh)
  let vo = v(vout)
  let okv = v(ok)
  echo "point $point: shunt $&ish A at $&vo V, OK $&okv V"
  let taperr = abs(v(tap) - vo*660/1353)
  set biasok = 1
  if okv < 1.0 | taperr > 5m
    set biasok = 0
  end

  * inject a voltage, then a current
  ac dec 20 10 100meg
  let tv = -v(g)/v(gs)
  set injected = $curplot
  alter @vi[acmag] = 0
  alter @ii[acmag] = 1
  ac dec 20 10 100meg
  let ti = -i(vi)/(1 + i(vi))
  let tv = {$injected}.tv

  * combine and read the margin at the first crossover
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tloop)
  let tph = cph(tloop)*180/pi
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let t0 = tmag[0]
  echo "point $point: loop gain $&t0 at 10 Hz, crossover $&fc Hz, phase margin $&pm deg"
  if $biasok = 0
    let pm = -1
    echo "point $point: bias flag low or divider off, margin voided"
  end
  let pm_all[k] = pm
  let k = k + 1
end

* worst point
let pm_deg = vecmin(pm_all)
print pm_deg
.endc
.end
