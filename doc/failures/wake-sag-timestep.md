# Wake testbench stopped in a sag run

With the extracted stage and the match tuned on it, the `wake` testbench failed at tt in CI. The run that lets the load sag the store to 0.1 V with RF off stopped at 5.34 us (VOUT near 0.13 V) with "Timestep too small", naming the match coil's node. A run with a five times finer maximum step stopped at the same time.

Near 0.13 V the stages let go of their latched state within picoseconds, and trapezoidal integration rings on the off-chip inductor and shunt capacitor until the step control gives up. The sag runs only discharge the store and carry no RF, so they are now integrated by Gear (`.option method=gear`), which damps that ringing. The same deck then finishes in 3.4 s. The RF runs keep trapezoidal integration.

Gear alone did not hold once the third review's mends were in. The clean-clone CI run failed the same sag at tt at 5.33 us, again naming the coil's node, while the same deck run by hand passed. The difference was the simulator's start-up file that signoff gives the testbenches (`ngbehavior=hsa` and `norefvalue` among its settings): with it, the deck failed every time, and without it, it passed. With that file in place, a five times finer step, Gear's order held at 2, tighter `reltol`, `abstol` and `vntol`, a larger `gmin` and a larger `itl4` all failed. A 1 Tohm shunt from every node to ground (`.option rshunt=1e12`) let it finish, so the sag runs now carry it. It adds 1 pA per volt on each node against the 20 uA load that drives the sag, and the return runs do not carry it.

The failure came back at tt after the limiter's clamp and OTA were drawn and the rectifier took its RF bus wire loads: `signoff sim signoff/hilwatt.toml wake_sag --corner tt` stops the sag to 0.1 V at 5.40 us with "Timestep too small", with the divider from its schematic. The same run with the extracted divider finished. The sag rows stand in `signoff/pending` until the sag runs finish at every corner.
