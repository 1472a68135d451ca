# Power-good kicked past the rails by its own driver

PG is loaded only by the kit inverter in the testbenches, a few femtofarads. When GOODB switches, the PG driver's gate charge and overlap capacitance kick PG before the driver takes hold of it. In the `wake` testbench at ss_cold, PG dipped to -0.252 V on its rise after the sag to 0.5 V while VOUT overshot to 1.417 V, so the driver's PMOS (XMPI2) saw 1.669 V between drain and source. The returns after the sags to 0.1 V and 0.9 V gave 1.476 V and 1.570 V on the same device. In the sag runs PG went 0.090 V above the store at its fall.

Shrinking the driver is not an option, because its NMOS holds PG low at a store too low for logic (note "Power-good logic at low store voltage and its leakage"). Slowing the GOODB edge with a longer inverter NMOS (L=2) reduced the dip only from 0.24 to 0.21 V. PG now carries a 5 um by 5 um MIM capacitor to VSS (about 50 fF), which divides the kick down. PG's rise slows from about 2 ns to about 30 ns at ss_cold, far faster than the store moves. These three figures come from a hand-run ngspice deck at ss_cold (bias, divider and schematic monitor on a store source ramped at 1.5 V/us), which is not kept in the project.

| Run at ss_cold | Before | After |
| --- | --- | --- |
| Lowest PG in the returns | -0.252 V | -0.043 V |
| PG above VOUT, highest in the sags | 0.090 V | 0.020 V |
| Largest pair of a `pg_monitor` device, returns after a sag | 1.669 V (XMPI2, sag to 0.5 V) | 1.494 V (XMPI2, sag to 0.9 V) |
| Largest pair of a `pg_monitor` device, whole testbench | 1.669 V | 1.498 V (XMPI2, waking from empty, VOUT peak) |

All figures come from `signoff sim signoff/hilwatt.toml wake --corner ss_cold --samples 0`, with the stage and shunt extracted and the monitor simulated from its schematic. The before column uses the comparator with the W=8 L=4 pair, and the after column the present monitor, so PG also falls earlier in the sags. After the change the largest pair of any monitor device equals the peak of VOUT, which a device between VOUT and VSS sees anyway.
