# Wake testbench stopped in a sag run

With the extracted stage and the match tuned on it, the `wake` testbench failed at tt in CI. The run that lets the load sag the store to 0.1 V with RF off stopped at 5.34 us (VOUT near 0.13 V) with "Timestep too small", naming the match coil's node. A run with a five times finer maximum step stopped at the same time.

Near 0.13 V the stages let go of their latched state within picoseconds, and trapezoidal integration rings on the off-chip inductor and shunt capacitor until the step control gives up. The sag runs only discharge the store and carry no RF, so they are now integrated by Gear (`.option method=gear`), which damps that ringing. The same deck then finishes in 3.4 s. The RF runs keep trapezoidal integration.
