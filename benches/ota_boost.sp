Limiter OTA boost comparator thresholds

* hand-run defaults, signoff sets vdd and vref
.param vdd=1.2 vref=0.6 vsup=1.23

* store at the balance, reference through the bench's source impedance
VDD VDD 0 {vsup}
VREF REFS 0 {vref}
RREF REFS REF 10k

* TAP ramps 35 mV up and back over 2 ms, slow enough to read static thresholds
VINP INP 0 PWL(0 {vref-0.01} 1000u {vref+0.025} 2000u {vref-0.01})

* gate held near the shunt's threshold
VOUT OUT 0 0.45

* bias block, IBP loaded like the monitor's input
XBIAS VDD IBL IBP OK 0 bias
XLOADP IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOTA VDD INP REF OUT IBL 0 lim_ota

.control
save v(inp) v(xota.zb)

* read TAP above the reference where the boost enable falls and rises
tran 0.5u 2000u
meas tran ton when v(xota.zb)=0.615 fall=1
meas tran toff when v(xota.zb)=0.615 rise=1 from=1000u
let on_mv = (-0.01 + 0.035 * ton / 1000u) * 1000
let off_mv = (0.025 - 0.035 * (toff - 1000u) / 1000u) * 1000
let hyst_mv = on_mv - off_mv
print on_mv off_mv hyst_mv
.endc
.end
