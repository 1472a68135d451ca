# Held-store DC sweeps under the sign-off's simulator settings

The testbenches read the current of the macro with its store held at a list of voltages by one operating point after another (`alter` of VHOLD, then `op`): the load curves of `rf`, `loop`, `loadstep` and `model`, and the limiter's grid in `limreg`. In the clean-clone run at commit 37d97f6 the load curves took 61 of the 135 minutes of `rf`, about 15 s for 21 points.

A DC sweep of VHOLD was tried in their place. Run by hand without the simulator's start-up file, it took 3.7 s for the same 21 points (ss_cold, -14 dBm) and gave the same currents within 0.01 nA, and `limreg` with sweeps gave mismatch sample 30 at ff_hot a balance. Through `signoff sim`, whose start-up file sets `ngbehavior=hsa` among others, the same sweep started dynamic gmin stepping at 17 of its 21 points and took 33.6 s, against 19.1 s for operating points in turn with that file. On a load curve of the `model` testbench (tt, -10 dBm) it started gmin stepping at all 21 points; without the `ngbehavior` line, only at the first; without `norefvalue`, still at all 21; a larger `itl2` only added iterations. `signoff sim signoff/hilwatt.toml limreg --corner ff_hot --samples 30` with sweeps printed nothing for samples 3, 5, 8 and 12 of the first 16, whose sweeps landed on a second solution with the shunt off at some points above the knee. The testbenches were returned to operating points in turn. Bench changes are now timed and judged through `signoff sim`, not by hand.

What the sweeps showed of sample 30 at ff_hot, under the sign-off's settings: falling in 25 uV steps, the limiter draws 1250 uA at 1.23442 V, 618 uA at 1.23365 V and 25.6 uA at 1.23362 V, but at 1.23417 and 1.23387 V the solution is 27.5 and 26.3 uA. The low solution at 1.234172 V and the high one 25 uV above it differ only inside the OTA: XR 0.971 against 0.464 V, G 0.407 against 0.760 V, D1 0.489 against 0.775 V and TAIL 0.773 against 0.936 V; the boost's Z is 0.083 V in both. In the low state the shunt's replica XMR is off, so XMPA adds nothing to the tail. A transient from that state with the store held at 1.234172 V stays there for 5 us, and with G started 10 mV above or below it, G stays within 0.5 mV of where it started. So the second state is a solution of the circuit with very slow dynamics at a held store, not only an artefact of the operating points. The `rf` search at that sample, at 0 dBm and 20 uA, found no balance either: its load curve, from operating points, put the balance at 1.233639 V, where the held trial with RF drew 481 uA more than the rectifier gives, so the next guess repeated the trial. A free store released from that trial's state regulated on the high state for 3 us (G 0.604 V, the boost's Z at 0.083 V, cycle means of VOUT 1.23825 to 1.23873 V over the last 1.5 us), so that run did not reach the low state; whether the replica's feedback into the tail gives the OTA a hysteresis that a free store can reach is not ruled out by one run, and `boost_settled` stays open for that sample.

Where the rectifier's line meets the load curve is now found by bisection on operating points in one ngspice run, to a nanovolt (`harvest.meet_by_bisection`, tested on a resistor): 16 to 24 s under the sign-off's settings, against about 130 s for seven rounds of 21 operating points.
