# Bias start-up kick latched the core at microamps

## Seen
A DC sweep of the bias at ss_cold found stable points at 0.8, 1.2 and 1.4 V with the output sinks at 0.5 to 16 uA and the detector still asking for start-up. A later version showed CREEP stuck at mid-rail and 158 nA instead of 91 nA at tt, 1.0 V.

## Cause
Three separate faults gave the same latch. A switch from VP to VSS pulled VP to the floor, so MN2 had no drain voltage and its copy could never show a running core. With a current-limited kick still fed into VP, the kick raised the MP3 current that MPX copies, so the detector held itself in the start state. Finally the detector's ratios came from W=1 and W=0.5 copies of W=8 and W=2 devices, and the narrow-width shift made MPX twice and MNX two thirds of their drawn ratio, which removed the margin.

## Fix
The kick is a long lvt PMOS from VDD into VN, on the MN1 side that MNX watches, so the kick itself pushes the detector toward the run state. The core, the detector copies and the output sinks are built from identical W=2 L=4 units, so the ratios are set by instance count.
