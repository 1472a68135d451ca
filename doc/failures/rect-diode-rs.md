# Stages collapse in the leakage run

The leakage run of the chain at ff_hot (store held at 1.2 V, RF off, every stage started resolved) ended with stages 1 and 2 at A equal to B, V1 near 0.19 V and stage 3 holding 0.74 V. The store current jumped by several microamps from one step to the next, and a 20 us run took a minute instead of under a second. At tt, -10 dBm, the PCE read about 3 percentage points low.

The cause is the kit's parasitic diodes (pw2dn and ps2dn). Their models give `rs = 900e-12`, which ngspice divides by the area in um2, so each diode carries a series resistance near 1e-11 ohm. The resulting conductance of about 1e11 S leaves rounding errors of a microamp in the currents at VLO and VHI. With a voltage source on both rails a stage reads 2 uA where its transistors carry 140 nA, and on the floating V1 and V2 the error charges the hold capacitors until a stage loses its latch. A plain diode with the same capacitance and `rs` of 1 ohm or more shows no error, and a series resistor outside the diode does not help.

The stage keeps the kit's diodes. Every bench sets `rs=0` on both diode models of each stage with `altermod` before the transient (for example `altermod xrect.x1.xdpw:diodeint rs=0` and `altermod xrect.x1.xdsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0`). With that, the stages stay resolved at thirds and the chain leaks 68 nA at ff_hot.
