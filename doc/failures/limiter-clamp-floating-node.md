# Limiter clamp's NOR node coupled past VDD

The wake testbench at ss_cold gave a `wake_stress` of 1.796 V on lim_clamp's XMPO, waking from an empty store (`signoff sim signoff/hilwatt.toml wake --corner ss_cold --samples 0`, extracted stage and shunt, other cells schematic). At 1.80 us CG was at -0.001 V, H at 1.484 V, VOUT at 1.483 V and CP at 1.795 V.

The clamp gate CG is NOR(OK, H), built from two series PMOS with the OK device (XMPI) on VDD and the H device (XMPO) below it. With OK high, XMPI is off and CP floats. It sits near 0.5 V, where XMPO leaks it into CG. When the fast path lifts H, the 7 fF gate of XMPO drives the 1 fF node CP up until its junction to the n-well stops it, 0.3 V above VDD.

## Capacitor alone

A 10 x 10 um MIM capacitor from CP to VDD divides the H edge to tens of millivolts. With the NOR order unchanged, CP then rests near 0.5 V but moves with VDD, so it is pulled below VSS when the store sags. In the sag run to 0.1 V at ss_cold, CP reached -0.54 V (same command and corner, stopped after the sag runs).

## Fix

The H device now sits on VDD and the OK device below it, so CP is held at VDD whenever the fast path is idle. The same 10 x 10 um capacitor holds CP at VDD while H is high. The logic of the NOR is unchanged.

The runs below are from `signoff sim signoff/hilwatt.toml wake --corner CORNER --samples 0 --out build/lim4/wake_CORNER -j 2` (extracted stage and shunt, other cells schematic).

| Case at ss_cold | CP above VOUT, greatest | CP, least |
| --- | --- | --- |
| Empty store | 0.000 V | 0.000 V |
| Return at 1.2 V | 0.007 V | 1.189 V |
| Sag to 0.1 V | 0.002 V | 0.172 V |

CP now stays within 17 mV above VOUT in every case at the three corners. The largest terminal pairs of the same runs are these.

| Corner | Largest pair | Device | Case |
| --- | --- | --- | --- |
| ss_cold | 1.677 V | bias XMPO3 | empty store |
| tt | 1.545 V | monitor XMPI2 | return after a sag to 0.9 V |
| ff_hot | 1.582 V | monitor XMPI2 | return after a sag to 0.9 V |

## Not changed

In the sag runs the middle nodes of the trickle stack (K13 to K19) stay up to 0.63 V above a sagging VOUT, held by their junctions to the n-well. This is channel charge left on the long-channel nodes, which the stack drains only slowly as its gate drive falls with VDD. It is not coupling and is not affected by this fix. The sense node S is pulled to -0.60 V by the sense capacitor during the same sag, which was also the case before the fix.
