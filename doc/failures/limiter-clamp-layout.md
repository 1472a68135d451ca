# Limiter clamp layout with loose capacitor plates

The first drawn clamp failed LVS with S shorted to CG and two capacitor top plates on no net. The top plates drop on metal 4 to their tracks, and the script moved each drop to the right until it cleared every NMOS jumper reaching past its track. Under the sense capacitor the 40 fingers of the catch on S leave no such gap, so the S drop ran on past the capacitor's edge and landed on the coupling capacitor's top plate, which belongs to CG.

A drop may now also land on a jumper of its own net, and it takes the nearest clear point within its own plate, or the script stops with an error. Under the catch on S, the S drop lands on one of the S strips between the VDD strips.

The generator's 2 by 2 array for the loop capacitor joins its top plates within each column only, so a single drop left one 25 um plate loose (12 capacitors in the layout against 11 in the schematic, parallel ones counted as one). Each column now drops to G.

The capacitors had first been placed 0.5 um apart, which broke capm.11 (a MIM capacitor at least 1.34 um from unrelated metal 3). They are now 1.5 um apart.
