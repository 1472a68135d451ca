# Loop deck settled at 1.0 V

To save simulation time, the held trials of the `loop` testbench were lengthened from 200 to 300 cycles, so that they settle without a 600-cycle extension. `signoff sim signoff/hilwatt.toml loop --corner ss_cold` then printed no margin. The 1 uA point (-14 dBm, 3 uA) read the rectifier as 10.64 uA behind 254.5 kohm, against 11.97 uA behind 197.4 kohm with 200-cycle trials, and the loop deck's operating point on that Norton equivalent settled at VOUT 1.0012 V with PG at 0.25 mV, OK at 1.0 V and the shunt off, although the source gives 6.7 uA at 1.0 V against a load of 3 uA and the bias. The AC run then found no crossover, and ngspice stopped on the failed measure.

Cause: the operating point never converged. Under the sign-off's start-up file, that deck's `op` failed by Newton's method, by dynamic and true gmin stepping and by source stepping, and ngspice then fell back to its transient operating point, which ended with the 100 pF store still charging at 1.0 V; nothing in the testbench refused that fallback. The same point in the clean-clone run at commit 94b1e6d (200-cycle trials) also failed dynamic gmin stepping, three times, and converged only by true gmin stepping, so the loop deck's operating point at the 1 uA point and ss_cold is marginal either way. No log of that run's sign-off (`grep -rl "Transient op" build/signoff`) shows the transient fallback.

Fix so far: the loop trials stay at 200 cycles, which reproduce the Norton equivalents of the clean-clone run. Not yet done: the loop testbench should refuse an operating point that ngspice found by its transient fallback, and start the deck from the limiter's nodes of the held trials, so that the operating point converges by Newton's method.
