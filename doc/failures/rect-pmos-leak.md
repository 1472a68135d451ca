# Bridge PMOS leakage at ff_hot

The first sizing used a bridge PMOS of W=16 and L=0.5 in 4 fingers. It met every PCE target with margin (35 % at ss_cold), but the chain leaked 140 nA from a 1.2 V store at ff_hot against a budget of 100 nA. A narrower variant with 8 fingers of 2 um at L=0.5 reached 36 % at ss_cold and leaked 222 nA.

The LVT PMOS loses its threshold quickly below L=0.6, and in the kit's model its off current grows with the number of fingers far more than with W. The resolved stage leaks through the PMOS that has its gate on VHI, so this current is the chain leakage.

The PMOS was lengthened to L=0.6 and kept at 4 fingers of 4 um. The chain now leaks 68 nA at ff_hot, and PCE at ss_cold dropped to 32 %, still above the 25 % row.
