# Limiter divider tap lagged the store

In a scratch wake at tt (240 uA from an empty store), the store sagged to 0.96 V and stayed there with the shunt gate at 0.68 V. The tap read 0.603 V where the divider ratio gives 0.469 V, so the OTA saw a balanced input and never pulled the gate down.

The OTA input pair loads the tap with about 0.7 pF, and that capacitance is tied to VDD through the pair's channel and n-well rather than to ground. Behind the 2.5 Mohm of the divider, the tap follows VOUT almost one to one above 100 kHz and recovers only over microseconds. A first attempt with a 2 pF speed-up capacitor from VDD to the tap made the error larger.

The fix is a 0.65 pF capacitor from the tap to VSS only, which balances the pair's capacitance. The tap now holds the divider ratio within 4 % up to 1 MHz and 6 % at 10 MHz at every corner, and the same wake settles at 1.21 V.
