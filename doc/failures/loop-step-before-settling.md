# Load step read before the store had settled

The loop testbench steps the load from 20 to 25 uA and back on the macro with RF, and reads the overshoot and rings of VOUT's cycle means. Its first cut started the free store from the held trial at 1.22 V, scaled to the loop's balance, and read each step against the mean of its own last quarter.

At ss_cold and -6 dBm the step up gave a first excursion of +1.4 mV and 136 % overshoot, which no loop with 80 deg of margin can give. VOUT dipped 3.2 mV after the step and then came back over about 1 us, so the span of 1 us ended before the level did, and the mean of its last quarter was no final level. At ff_hot the store was still rising by 0.3 mV every 100 ns when the step came. Both tails are the limiter divider's tap returning to its resistive ratio, with a time constant near 3 us, after the store moved fast.

The free run now starts from a third trial held at the loop's balance, whose window means set every node of the macro, and both steps are read against the level before the first step, which a loop of this gain returns to within microvolts. The rings and overshoot count from the largest excursion on, so a slow tail is no ring.
