# Limiter fast path did not catch a returning RF field

With the store resting at 1.2 V, the shunt gate at 0 V and a 240 uA source switched on (2.4 V/us into 100 pF), the limiter with only its Miller capacitor let VOUT peak at 1.90 V at ss_cold, 1.83 V at tt and 1.77 V at ff_hot. The gate has to rise about 0.75 V before the shunt takes 240 uA at ss_cold, and the OTA moves it far too slowly.

A diode stack from VOUT to the gate, turning on above about 1.4 V across it, cannot help. The Miller capacitor makes the gate follow VOUT one to one during the rise, so the voltage across the stack stays near its resting 1.2 V. A first slew sense, a capacitor into an unbiased lvt diode, fired only after the diode node had risen to its threshold and left a 1.82 V peak at ss_cold.

The fast path in lim_clamp now pre-biases the sense diode with 3 to 12 nA from a long PMOS stack, compares the mirrored current with a long lvt pull-up, and drives an NMOS follower from VOUT onto the gate while the rise lasts. It also turns the clamp off while it fires. The peaks are now 1.52 V at ss_cold, 1.47 V at tt and 1.48 V at ff_hot, and the store is back at 1.23 V within 3 us.
