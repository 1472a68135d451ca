# Limiter clamp let the shunt hold an empty store at 0.77 V

In a scratch wake at ss_cold, with the bias block and a 240 uA source, the shunt gate followed VOUT through the Miller capacitor from the start of the ramp and the shunt held VOUT at 0.77 V, where the OTA has no headroom to pull the gate back. The clamp NFET (W = 2 um) could not sink the 12 uA of Miller current, and its gate was pulled up by a long standard-Vt PMOS that does not conduct below about 0.8 V at ss_cold. The bias flag also follows VOUT for the first 0.6 V of a cold ramp and toggles during start-up. With the fast path added, the follower and the clamp then fought each other and drew up to 0.7 mA.

The clamp is now 20 um wide, its gate is NOR(OK, fast path) with lvt pull-ups, and a 0.5 pF capacitor from VDD couples the clamp gate up during the first millivolts of a cold start. The same wake now peaks at 1.56 V at ss_cold, 1.43 V at tt and 1.21 V at ff_hot and is inside 1.14 to 1.26 V at 6 us.
