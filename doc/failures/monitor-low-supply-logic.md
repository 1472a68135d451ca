# Power-good logic at low store voltage and its leakage

## Seen
On a 0 to 1.3 V store ramp PG sat at about half the store voltage below 0.4 V at tt and below 0.65 V at ss_cold (0.36 V on a 0.65 V store), so a downstream gate could read it either way. In the quiescent run at tt, 1.0 V, the lvt PMOS devices of the output gates leaked about 2 nA each.

## Cause
With every device in weak inversion the gates were balanced ratios and passed a mid-level through. The lvt PMOS logic devices have a low enough threshold to leak nanoamps with zero gate drive.

## Fix
The logic PMOS devices are standard-Vt, and each gate is skewed toward its safe level: the NOR that makes GOOD has lvt NMOS pull-downs, the next inverter an lvt PMOS pull-up, and the PG driver a W=4 lvt NMOS against a W=0.42 L=1 standard-Vt PMOS. Below the rising threshold PG now stays under 20 uV from a 0.5 V store up at every corner, and under 20 mV at any store voltage at tt. At ss_cold PG still reaches about 25 % of a store below 0.45 V, where no logic on that supply works. A monitor with no bias current holds PG low up to 1.95 V. The bias block's OK driver is skewed the same way.
