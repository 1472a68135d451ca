Quiescent current of limiter, monitor and bias

* set hand-run defaults (signoff sets vdd and vref)
.param vdd=1.0 vref=0.6

* include the limiter parent
.include ../top/limiter.spice

* hold the store with a source, reference through its source resistance
VSTORE VOUT 0 {vdd}
VREFSRC REFSRC 0 {vref}
RREF REFSRC REF 10k

* place the macro blocks on the store, without the rectifier
XBIAS VOUT IBL IBP OK 0 bias
XLIM VOUT REF IBL OK 0 limiter
XDIV VOUT TAPR TAPF 0 pg_div
XMON VOUT TAPR TAPF REF IBP PG 0 pg_monitor

* load PG with a kit inverter on its own supply, kept out of the count
VLOADSUP LOADSUP 0 {vdd}
XPGLOAD PG 0 0 LOADSUP LOADSUP PGB sky130_fd_sc_hd__inv_1

.control
save i(vstore) v(pg) v(ok) v(vout)

* settle from the operating point, then average the store current
tran 0.2u 300u
meas tran istore avg i(vstore) from=200u to=300u
meas tran pgend find v(pg) at=300u
meas tran okend find v(ok) at=300u
meas tran vend find v(vout) at=300u
echo "PG $&pgend V, OK $&okend V at the end"

* report only with the bias flag up, since a dead bias draws almost nothing
if okend > 0.9 * vend
  let iq_ua = -istore * 1e6
  print iq_ua
else
  echo "bias flag low at the reading, no figure"
end
.endc
.end
