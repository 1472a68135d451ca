# Drawn divider's dummies stalled a plain DC sweep

The first drawing of the limiter divider tied both end dummies to VSS, so each dummy had its two ends and its body on the simulator's ground. Run in plain ngspice, without the compatibility mode that signoff selects, the `limiter_dc` deck at tt with that extracted divider fell back to gmin stepping at nearly every point of its DC sweep (102 times in one mismatch sample). The same deck with the dummies removed, or with their ends on VDD, ran in 3 s without gmin stepping.

The dummies now have both ends on VDD, joined on metal 3 below the guard ring, and the schematic holds them the same way. LVS drops them as shorted devices, and they carry no current.

Under signoff's hsa compatibility mode the sweep steps gmin at nearly every point whichever way the dummies are tied, and it did so with the two long resistors before the divider was drawn too (111 times and 64 s at tt, against 108 times and about 2 minutes with the drawn units).
