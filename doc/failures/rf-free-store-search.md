# RF balance search lost at regulated points

The first rf testbench let the precharged 100 pF store run free for 300 cycles and searched the precharge on the store's mean current over the last 100. At -10 dBm into 33 kohm it balanced in three trials (44.5 % PCE at tt). At -6 and 0 dBm with a 20 uA load it found no balance in six trials, and the store current kept the wrong sign: +8 to +10 uA for precharges from 1.235 to 2.0 V at -6 dBm.

The operating point starts the limiter's OTA at its DC output for the precharge, which is rail to rail within 20 mV of VOUT, while the rectifier delivers nothing until the match has rung up. In the first 20 ns the shunt pulled the store down by up to 0.16 V, the Miller capacitor carried the gate down with it, and the last 100 cycles showed only the slow recovery of the loop, whose sign is the opposite of the static balance. At 0 dBm the rising store also fired the clamp's fast path.

The testbench now holds the store at each trial's precharge through a bench source and reads the source's mean current over the last 100 cycles, which is the store current of a free store at that voltage. The next precharge is where the rectifier's current (the trials' readings, on a line through the nearest two) meets the current that the load, limiter, monitor and bias draw with RF off, which comes from operating points sampled on ever narrower intervals. The search balances at -6 and 0 dBm in two or three trials, because the steep limiter curve no longer has to be found by the RF trials themselves.
