# Bias start-up detector fired too late

## Seen
At ss_cold, on a 0 to 1.3 V store ramp over 500 us, the bias core crept up from leakage with VN near 0.15 V and reached its current only at about 1.1 V. OK was high the whole time, because the detector said the core was running.

## Cause
The first start-up detector was an inverter on VN with a picoamp pull-up (a long standard-Vt PMOS gated by VN). Its threshold sat at about 0.12 V on VN at ss_cold, so a core carrying a few picoamps already looked started, and the injector never fired. The core then grew only by its own loop gain, with a time constant of milliseconds at those currents.

## Fix
A creep detector now compares a copy of the MN2 branch (MPX, a quarter) against a copy of the MN1 branch (MNX, a half). While RS carries no drop MN2 draws eight times the MN1 current and CREEP is high, and once the core runs the branches are equal and CREEP is low. This holds at any current level, so the kick fires until the core is really running. A first try that put MNX on RS could not work, because then both copies shift by the same factor between the two states, and it left the bias off after the 1 us ramp at tt. A supply headroom detector (T) was also added to OK, since OK rose at 0.5 V at ss_cold, where a starved MN2 looks like a running core.
