# Load step read before the store had settled

The loop testbench steps the load from 20 to 25 uA and back on the macro with RF, and reads the overshoot and rings of VOUT's cycle means. Its first cut started the free store from the held trial at 1.22 V, scaled to the loop's balance, and read each step against the mean of its own last quarter.

At ss_cold and -6 dBm the step up gave a first excursion of +1.4 mV and 136 % overshoot, which no loop with 80 deg of margin can give. VOUT dipped 3.2 mV after the step and then came back over about 1 us, so the span of 1 us ended before the level did, and the mean of its last quarter was no final level. At ff_hot the store was still rising by 0.3 mV every 100 ns when the step came. Both tails are the limiter divider's tap returning to its resistive ratio, with a time constant near 3 us, after the store moved fast.

The free run now starts from a third trial held at the loop's balance, whose window means set every node of the macro, and both steps are read against the level before the first step, which a loop of this gain returns to within microvolts. The rings and overshoot count from the largest excursion on, so a slow tail is no ring.

That still left the step at ff_hot and 0 dBm drifting. The third trial was held at the Norton equivalent's balance, 1.22730 V as its operating point printed it, and there the held store took +43 uA. Near its balance the limiter draws about 1 mA more per microvolt of the store (its operating point on the macro went from 154 to 398 uA between 1.2272998 and 1.2273000 V), so a balance printed to 10 uV says nothing about the current. The free store then rose through both steps, which added to the step up's overshoot and took from the step down's: 57.6 % and 0 % against 37.6 % and 19.6 % on the Norton equivalent.

The load step now has its own testbench, `loadstep`, a run at each of -6 and 0 dBm. It finds the macro's own balance from its operating points with RF off against the rectifier's line through the two trials, narrowing to a picovolt, and holds the store there. At ff_hot and 0 dBm the balance is 1.227312889 V, where the held store takes -0.024 uA, and the steps overshoot 37.8 % and 23.0 % against 37.6 % and 19.6 % on the Norton equivalent, a gap of 3.43 pp (`signoff sim signoff/hilwatt.toml loadstep --corner ff_hot --at prf_dbm=0`, extracted stage, shunt, OTA and clamp). The project row `loadstep_agreement` holds the gap within 15 pp.
