Shunt drain current at full-load gate drive

* The gate is held at 0.8117 V, the gate voltage at which the schematic limiter's shunt takes
* 0.75 mA at ss_cold (VOUT 1.2368 V). signoff sim signoff/hilwatt.toml limiter_dc --corner ss_cold
* --samples 0 prints gfull = 0.81143 V, but its 0.5 mV sweep step moves the gate by 15 mV, and
* the straight-line estimate falls 0.3 mV short. The value here is from the same circuit and corner
* swept in 10 uV steps. The gate voltage is the same at every corner.
.param vd=1.23 vg=0.8117
VD D 0 {vd}
VG GS 0 {vg}
RG GS G 10k
XSHUNT D G 0 shunt

.control
op
let id_ma = -i(vd) * 1e3
let vg_v = v(g)
print vg_v
print id_ma
.endc
.end
