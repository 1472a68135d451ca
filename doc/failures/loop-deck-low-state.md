# Loop deck settled at 1.0 V

To save simulation time, the held trials of the `loop` testbench were lengthened from 200 to 300 cycles, so that they settle without a 600-cycle extension. `signoff sim signoff/hilwatt.toml loop --corner ss_cold` then printed no margin. The 1 uA point (-14 dBm, 3 uA) read the rectifier as 10.64 uA behind 254.5 kohm, against 11.97 uA behind 197.4 kohm with 200-cycle trials, and the loop deck's operating point on that Norton equivalent settled at VOUT 1.0012 V with PG at 0.25 mV, OK at 1.0 V and the shunt off, although the source gives 6.7 uA at 1.0 V against a load of 3 uA and the bias. The AC run then found no crossover, and ngspice stopped on the failed measure.

Cause: not found. The deck starts from nodesets at 1.23 V (VOUT, OK, PG) and 0.6 V (TAP), and the low state looks like a second solution of the limiter, monitor and bias on a weak source.

Fix so far: the loop trials stay at 200 cycles, which reproduce the Norton equivalents of the clean-clone run. The loop deck's operating point is not yet made robust against such a state.
