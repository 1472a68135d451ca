# Bias stayed off with OK high after a ramp from zero

## Seen
With the creep detector alone, the 1 us ramp from a zero state at ss_cold left the output sinks at a few picoamps after 100 us, with OK high (ibias_ratio 4.8e-5). Once a dead-core detector with a standard-Vt pull-up was added, the same case passed at 1.2 V but still failed with the supply ending at 0.75 and 0.85 V at ss_cold.

## Cause
At zero current every copy of the core carries picoamps of channel and junction leakage, and the detector nodes keep whatever the supply ramp coupled onto them for milliseconds. CREEP sat at half the supply, which the NOR read as low, so the kick stayed off and OK reported a running bias. The standard-Vt pull-up of the dead-core detector gives only picoamps with 0.7 V on its gate at ss_cold, so it could not lift DEAD in time either. A single W=32 MN2 also shifted the MN2 to MN1 ratio away from 8 through the narrow-width effect, which cut the creep detector's margin.

## Fix
The dead-core detector (DEAD high while VN is near VSS) uses a 100 um lvt PMOS stack gated by VN as its pull-up. It gives about a nanoamp with the core off at 0.75 V, ss_cold, and a few nanoamps once the core runs, and it still loses to MND at 1.95 V, ff_hot. MN2 is sixteen copies of the MN1 unit. The kick runs while either detector asks for it (RUN = NOR(CREEP, DEAD)). The start bench now passes from a supply of 0.8 V at ss_cold and 0.75 V at tt. At 0.75 V, ss_cold, the 1 us ramp reaches only 5 % of its current in 100 us, with OK correctly low.
