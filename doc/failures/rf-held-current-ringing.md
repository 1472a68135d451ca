# Held store's current read through the integrator's ringing

In the clean-clone CI run the rf testbench printed nothing at tt, -14 dBm and 3 uA, so the rows `weak_vout` and `weak_pg` failed there. Its trial next to the balance never counted as settled. Rerun with `signoff sim signoff/hilwatt.toml rf --corner tt` (extracted stage, shunt, OTA and clamp), the trial held at 1.227486 V read +6.6 nA over its last 100 cycles against +40.2 nA over the 100 before, in the first run and in both extensions alike, so the 34 nA gap stood above the 30 nA that the search allows at that load.

The store's current was steady. Read over 50-cycle windows on the simulation points it was 40 nA throughout, but the current through the holding source alternates by about 660 uA from one time point to the next. This is the trapezoidal rule's ringing on the capacitance across an ideal source, and over whole steps it sums to the capacitor's charge change, which is nil. The windows' edges were interpolated, and once the time grid had slipped off whole cycles (the run's last step was 0.72 of the others) the window's start fell inside a step and kept part of one swing. Over the last cycle alone that read -3.3 uA, and over 100 cycles it moved the reading by 34 nA.

The held store's current is now averaged over the simulation points between the window's ends (`harvest.point_average`), where the ringing cancels, in the rf, loop and limiter-regulation testbenches and in the model's stage runs. Tests hold a 40 nA mean under a 660 uA alternation with edges inside steps.
