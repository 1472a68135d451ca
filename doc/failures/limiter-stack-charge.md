# Fast-path trickle stack dips below VSS on a wake

The first wake from an empty store at tt showed 7.9 V across one device of the clamp's trickle stack, which was eight pfet_01v8 of W=0.42 L=20 in series with their gates on VSS. The inner nodes of the stack dipped to between -2 and -6.5 V while VOUT rose through 0.6 to 1.2 V, so the wake's terminal-pair stress read far above the 1.95 V limit. Estimated wire loads of 1 fF on the inner nodes brought the dip to about -2.3 V, and trapezoidal or Gear integration gave the same result.

The cause is the channel charge of each 20 um device. As the stack turns on during the supply ramp, each channel (about 74 fF of gate) draws its inversion charge from the two inner nodes beside it, which hold only about 1 fF each.

The stack is now 32 devices of L=5, with the same gate area and the same trickle current (10.3 nA at tt, 1.2 V). Each inner node then serves a quarter of the channel charge, and the same supply ramp leaves the lowest inner node at -16 mV.
