* Circuit of the leakage benches: the macro's blocks on a 1.2 V store with RF off,
* included by leak.sp (resolved start) and leak_op.sp (plain operating point) so that both read the same circuit

.include ../top/rectifier.spice
.include match.spice

* hand-run defaults, signoff sets vref and temp
.param vref=0.6
.param prf_dbm=-10 rf_on=0 rf_delay=0

* antenna at rest
XANT RFP RFN 0 antenna_match

* store at 1.2 V, split so that chain, shunt and clamp each draw through an ammeter
VSTORE STORE 0 1.2
VCHAIN STORE VOUT_CHAIN 0
VSHUNT STORE VOUT_SHUNT 0
VCLAMP STORE VOUT_CLAMP 0
VQUIET STORE VOUT 0

* rectifier chain
XRECT RFP RFN VOUT_CHAIN 0 rectifier

* limiter, wired from its leaves as in top/limiter.spice
XDIV VOUT TAP 0 lim_div
XOTA VOUT TAP VREF_IN G IBL 0 lim_ota
XCLAMP VOUT_CLAMP G OK 0 lim_clamp
XSHUNT VOUT_SHUNT G 0 shunt

* bias and monitor in their resting state
XBIAS VOUT IBL IBP OK 0 bias
XPGDIV VOUT TAPR TAPF 0 pg_div
XPGMON VOUT TAPR TAPF VREF_IN IBP PG 0 pg_monitor
XPGLOAD PG 0 0 VOUT VOUT PG_B sky130_fd_sc_hd__inv_1
VREF VREF_SRC 0 {vref}
RREF VREF_SRC VREF_IN 10k
