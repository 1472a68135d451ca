Limiter divider ratio at the balance

* hand-run default, signoff sets vdd
.param vdd=1.23
VDD VDD 0 {vdd}
XDIV VDD TAP 0 lim_div

* start every chain node on its share of VDD, away from the model's false high-voltage solutions
.nodeset v(tap)={vdd*20/41}
.nodeset v(xdiv.nu1)={vdd*40/41} v(xdiv.nu2)={vdd*39/41} v(xdiv.nu3)={vdd*38/41} v(xdiv.nu4)={vdd*37/41}
.nodeset v(xdiv.nu5)={vdd*36/41} v(xdiv.nu6)={vdd*35/41} v(xdiv.nu7)={vdd*34/41} v(xdiv.nu8)={vdd*33/41}
.nodeset v(xdiv.nu9)={vdd*32/41} v(xdiv.nu10)={vdd*31/41} v(xdiv.nu11)={vdd*30/41} v(xdiv.nu12)={vdd*29/41}
.nodeset v(xdiv.nu13)={vdd*28/41} v(xdiv.nu14)={vdd*27/41} v(xdiv.nu15)={vdd*26/41} v(xdiv.nu16)={vdd*25/41}
.nodeset v(xdiv.nu17)={vdd*24/41} v(xdiv.nu18)={vdd*23/41} v(xdiv.nu19)={vdd*22/41} v(xdiv.nu20)={vdd*21/41}
.nodeset v(xdiv.nl1)={vdd*1/41} v(xdiv.nl2)={vdd*2/41} v(xdiv.nl3)={vdd*3/41} v(xdiv.nl4)={vdd*4/41}
.nodeset v(xdiv.nl5)={vdd*5/41} v(xdiv.nl6)={vdd*6/41} v(xdiv.nl7)={vdd*7/41} v(xdiv.nl8)={vdd*8/41}
.nodeset v(xdiv.nl9)={vdd*9/41} v(xdiv.nl10)={vdd*10/41} v(xdiv.nl11)={vdd*11/41} v(xdiv.nl12)={vdd*12/41}
.nodeset v(xdiv.nl13)={vdd*13/41} v(xdiv.nl14)={vdd*14/41} v(xdiv.nl15)={vdd*15/41} v(xdiv.nl16)={vdd*16/41}
.nodeset v(xdiv.nl17)={vdd*17/41} v(xdiv.nl18)={vdd*18/41} v(xdiv.nl19)={vdd*19/41}

.control
op
let idiv_na = -i(vdd) * 1e9
let ratio = v(tap) / v(vdd)
echo "divider current $&idiv_na nA"

* report only when the chain's end and middle nodes lie between the rails
let high = max(v(xdiv.nu1), max(v(xdiv.nu10), v(xdiv.nl10)))
let low = min(v(xdiv.nu20), min(v(xdiv.nl1), v(xdiv.nl19)))
if high le v(vdd) & low ge 0
  print ratio
else
  echo "a chain node left the rails, so no ratio is printed"
end
.endc
.end
