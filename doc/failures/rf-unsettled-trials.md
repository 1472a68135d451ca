# RF trials read before the stages had settled

At weak drive the rf testbench reported balances that the circuit does not keep. At ss_cold, -14 dBm and 3 uA it balanced at 1.212 V, and a free run of the same circuit started there climbed past 1.22 V within 3 us. At tt and -16 dBm the first trial at 1.235 V read a store current that a flat line met nowhere on the load curve, so the search stopped and printed nothing, although the circuit balances near 0.98 V.

Two causes were found. Each trial started every stage's A and B at the midpoint of the stage. At weak drive their mean settles near 80 % of the stage voltage, over several hundred cycles, and until then the stages take charge that the store never sees. A 3000-cycle trial held at 1.212 V (ss_cold, -14 dBm) read -646 nA over cycles 100 to 200, -387 nA over cycles 200 to 300 and +123 nA after 1300 cycles, so the 300-cycle reading was 0.5 uA low. Second, the search took the rectifier's current as constant after a single reading, and that line never meets the load curve where the rectifier gives less than the load at the first precharge.

Each trial now runs until its last two 100-cycle windows agree within 1 % of the load current, continuing for up to four runs of 600 cycles from the window means of the run before. A trial after the first starts its rectifier nodes from the nearest settled trial, scaled to the new precharge, and at ss_cold, -14 dBm every trial after the first settled within 300 cycles. The search brackets the balance: because the rectifier gives less current at a higher store, a flat line through the reading nearest the balance meets the load curve beyond it. Within the bracket the line through the two readings nearest the balance is used, and the middle of the bracket where that line falls outside it. Where the store loses current even at 0.05 V, the testbench prints that no balance exists and no figure.
