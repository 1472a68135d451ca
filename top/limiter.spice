* Shunt limiter
.subckt limiter VOUT REF IB OK VSS

* sense the store, divided by 20/41
XDIV VOUT TAP VSS lim_div

* drive the shunt gate
XOTA VOUT TAP REF G IB VSS lim_ota

* compensate, clamp and catch fast rises
* The clamp takes the bias block's OK flag on its IB port. OK is rail to rail and draws no
* current, where sensing the IB net would need a standing mirror current against a pull-up.
XCLAMP VOUT G OK VSS lim_clamp

* shunt the excess
XSHUNT VOUT G VSS shunt

* estimated wire loads
CWIRE_TAP TAP VSS 5f
CWIRE_G G VSS 10f
.ends limiter
