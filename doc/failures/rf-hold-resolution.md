# RF balance missed at 0 dBm from a high precharge

The check of the design review's first finding runs the rf testbench at tt, 0 dBm and 20 uA from two precharges (`make review-r1`). From 1.18 V it balanced at 1.233606 V. From 1.28 V it found no balance: its second and third trials, 0.6 uV apart, both read +240 nA on the held store, above the 200 nA tolerance, and the search stopped.

At regulation the limiter loop takes about 0.2 A/V, so 1 % of the 20 uA load is about 1 uV of store voltage. The testbench wrote the held voltage with six decimals (1 uV steps), so both trials ran at the same voltage, and the load-curve search, five rounds of 21 points from 0.05 to 2.0 V, ended on 0.6 uV steps.

The held voltage is now written with nine decimals and the search runs seven rounds (1.5 nV steps). Both precharges now balance at 1.233606 V with 2.4672 % PCE.
