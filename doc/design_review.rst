Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the plan and the specification followed. Each finding below gives the failing case, its severity, the fix taken and the testbench or run that covers it, with its result. The figures of the first and second reviews are from the schematic, before any block was drawn, and the corner is named with each. The README's table of results gives the current figures. Figures of rows come from the CI run of ``signoff run signoff/hilwatt.toml``; the others name their ``make`` target.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - A 300-cycle run moves the 100 pF store by only millivolts, so the rf testbench would read back its own precharge. A dead rectifier precharged to 1.0 V reads about 26 % PCE.
     - high
     - The rf testbench holds the store at each trial's precharge (V1 and V2 at thirds, limiter and monitor from their DC state) and reads its mean current over the last 100 cycles. The next precharge is where that current meets the load curve with RF off, from operating points. The search stops below 1 % of the load current within six runs and otherwise prints nothing. PCE counts the held store's current as its energy change. A first search on a free-running store lost its way at regulated points (note "RF balance search lost at regulated points").
     - ``make review-r1`` at tt. With the source amplitude at zero (``--rf-off``) the testbench prints no figure at -10 dBm into 33 kohm nor at -14 dBm with 3 uA, so ``pce``, ``weak_vout`` and ``weak_pg`` miss. At -10 dBm, precharges of 1.0 and 1.1 V balance at 1.20944 and 1.20959 V with 44.340 and 44.345 % PCE (0.004 pp apart). At 0 dBm and 20 uA, precharges of 1.18 and 1.28 V both balance at 1.233606 V with 2.4672 % PCE.
   * - R2
     - A limiter balanced at 1.20 V sits on the leakage point and passes microamps from a resting store.
     - high
     - Balance at 1.23 V (divider 660/1353). Knee and full-load budgets are rows of the project.
     - ``limiter_dc`` at every corner (rows ``limiter_knee``, ``limiter_knee_mismatch``, ``limiter_full_load``): shunt current at 1.20 V is 0.059 nA (tt), 0.029 nA (ss_cold) and 1.45 nA (ff_hot), at most 1.95 nA over 30 mismatch samples at ff_hot. ``leak`` and ``leakage_mismatch`` as R6.
   * - R3
     - An NMOS-input OTA cannot pull the shunt gate low enough at ff_hot, and a PMOS pair runs out of headroom at ss_cold.
     - high
     - pfet_01v8_lvt input pair in weak inversion (V_SG 0.443 V at ss_cold, 1.16 V), wells on VDD, a tail that grows with the shunt current, and a 120 um shunt with L = 0.5 um.
     - ``limiter_dc`` at ss_cold and ff_hot: the shunt takes 0.75 mA at 1.2367 V (ss_cold) and 1.2363 V (ff_hot). ``leak`` and ``weak_vout`` at ff_hot as in the table of results.
   * - R4
     - Two low poles (OTA output and store) leave the loop with no phase margin at 1 uA and negative margin at full load.
     - high
     - 5 pF Miller capacitor from VOUT to the shunt gate, in ``lim_clamp``.
     - ``loop`` (row ``loop_stability``) by double injection at the gate over the three loop points: worst phase margin 67.5 deg (tt), 79.0 deg (ss_cold) and 57.1 deg (ff_hot).
   * - R5
     - The Miller capacitor makes the shunt take the whole 0 dBm current near 0.6 V, where the bias is not yet up, so the store never wakes. RF returning onto a charged store peaks near 1.9 V.
     - high
     - An NFET holds the shunt gate at VSS until the bias block's OK flag rises. The second review's fast path (C1) covers the return.
     - ``wake`` from an empty store at 0 dBm and 20 uA (rows ``function_tt``, ``function``, ``wake_stress``): awake at every corner. VOUT peaks at 1.429 V (tt), 1.545 V (ss_cold) and 1.230 V (ff_hot), and ends at 1.2261, 1.2232 and 1.2293 V with PG high. The largest terminal pair over the whole bench is 1.861 V (ss_cold, waking from empty).
   * - R6
     - With RF off every stage is a symmetric latch, so a plain operating point sets A equal to B and reads the leakage 75 to 145 times too high.
     - high
     - ``leak`` starts every stage resolved (A high, B low) by ``.ic``, settles for 50 us and prints no figure unless every stage still holds 0.3 V between A and B.
     - ``make review-r6`` at tt, 85 C: the plain operating point (``leak_op``) leaves stage 1 with A and B 0.5 pV apart and reads 167.7 nA. The resolved start (``leak``) keeps every stage split by 0.399 V or more and reads 36.1 nA (chain 11.1 nA, shunt 0.9 nA, clamp 24.1 nA). In the CI run, ``leakage`` is 97.9 nA at worst (ff_hot) and ``leakage_mismatch`` 42.1 nA at worst (20 samples, tt).
   * - R7
     - At its own limits the PCE budget gives 24.9 %, with nothing left for ss_cold.
     - medium
     - Conversion floor of 35 % at every corner, bridge PMOS sized at ss_cold (W = 16 um, L = 0.6 um, 4 fingers).
     - ``rf`` at -10 dBm into 33 kohm (rows ``pce``, ``pce_stretch``): 44.34 % (tt), 31.02 % (ss_cold, balanced at 1.012 V) and 45.11 % (ff_hot).
   * - R8
     - Settled regulation runs need 13 to 50 us each and would take CI 20 to 40 minutes.
     - medium
     - Regulation points are static balances found by the R1 search. Only ``wake`` runs long.
     - One whole CI run (``.ci/run`` in a clean clone, 8 cores) took 1328 s, 1318 s of it in ``signoff run``, under the 30 minutes. ``make review-r8`` at tt, 0 dBm, 20 uA: a free 20 us transient from an empty store ends at 1.23320 V (mean of the last 100 cycles), and the rf balance search gives 1.233606 V, 0.4 mV apart.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - RF returns at 0 dBm onto a 1.2 V store at ss_cold with the shunt gate at 0 V. The OTA moves the Miller capacitor at only 25 to 50 mV/us, so VOUT overshoots to about 2.0 V. A diode stack from VOUT to the gate cannot help, because the Miller capacitor makes the gate follow VOUT during the rise.
     - high
     - A slew detector in ``lim_clamp``, independent of the bias: a capacitor from VOUT into a trickle-biased diode, a current comparator, and an NMOS follower from VOUT that lifts the gate and releases the clamp while the rise lasts.
     - ``wake``, RF returning at 0 dBm and 20 uA onto a store resting at 1.2 V: VOUT peaks at 1.454 V (tt), 1.495 V (ss_cold) and 1.476 V (ff_hot), and ends at 1.2292, 1.2353 and 1.2278 V with PG high.
   * - C2
     - The full-load budget of 1.255 V leaves room for only 1.2 sigma of OTA offset at ss_cold, and the regulation row runs without mismatch.
     - medium
     - Full-load VOUT held to 1.247 V without mismatch, and the limiter checked under mismatch at its largest shunt current.
     - Rows ``limiter_full_load`` (``limiter_dc``) and ``limiter_load_mismatch`` (``limreg``, 30 samples at ss_cold): 1.2367 V at ss_cold without mismatch, and 1.2287 to 1.2426 V over 30 samples at ss_cold.
   * - C3
     - A bias whose start-up fires only from a discharged capacitor stays off after the store sags to about 0.4 V and RF returns, so the clamp holds the limiter off and VOUT passes 1.95 V. The ``start`` and ``wake`` testbenches of the plan begin only from an empty store.
     - high
     - The bias start-up is a static kick gated by a run detector, with no capacitor, so it fires from any supply history.
     - ``wake``: the load lets the running macro's store sag to 0.1, 0.5 and 0.9 V with RF off (it ends 0.149 to 0.910 V), then RF returns at 0 dBm. Every case wakes at every corner with PG high, and VOUT peaks at 1.493 V at most (ss_cold, from 0.910 V). ``start`` (row ``startup``) ramps the bias from zero in 1 us and 1 ms and after sags to 0.1 to 0.9 V: the bias current ratio is 0.999998 at worst (ff_hot).

Third review
------------

The third review worked the first cut's own runs over the corners and their crossings. Each case names the circuit its figures come from.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - E2
     - The rf testbench prints nothing below about -15 dBm with 3 uA: its first trial sits at 1.235 V and a flat line through one reading meets the load curve nowhere. Its trials are also unsettled at weak drive. At ss_cold, -14 dBm, 3 uA it balanced at 1.212 V, and a free run started there climbed past 1.22 V in 3 us.
     - high
     - Each trial runs until its last two 100-cycle windows agree within 1 % of the load current (up to four more runs of 600 cycles, each from the window means of the run before) and prints nothing otherwise. Later trials start from the nearest settled trial within a factor of 1.5, scaled. The search brackets the balance from a flat line through the reading nearest it, then closes in on the line through the two nearest readings (note "RF trials read before the stages had settled"). ``tests/test_harvest.py`` runs the search on synthetic supplies with the balance far below the first trial, at a limiter knee and with no balance.
     - The commands of ``make review-e2``. On the schematic stage with the first-cut OTA, before the stage was drawn, a 3000-cycle trial held at 1.212 V (ss_cold, -14 dBm) read -387 nA over cycles 200 to 300 and +123 nA after 1300 cycles, and the mended search balanced at 1.2287 V there. On the extracted stage and shunt with the match tuned on them, and with the limiter, monitor and bias as they were before the mends of E1, E6 and E7, the search balances at 1.2278 V (ss_cold, -14 dBm) in four trials, and a free run of 30 us from that state reads 1.2382 V at 3 us, 1.2267 V at 9 us and 1.2281 V at 30 us, 0.3 mV above the balance. At tt and -16 dBm it balances at 1.1220 V in five trials (0.9789 V on the schematic stage with the first match). At ss_cold and -16 dBm the store loses current at 1.235 V and at 0.05 V, and the testbench prints that no balance exists.
   * - E3
     - The rf testbench fails at 902 MHz with "window ... is outside the run".
     - medium
     - The deck wrote its stop time with six digits, which cut 0.2 ps off the run at 902 MHz. It now writes twelve, a window end within a billionth of the run's length of its last point is taken as that point, and the carrier is a parameter (``--carrier``, ``carrier_hz`` in the match include).
     - The commands of ``make review-e3`` at tt, -10 dBm, 33 kohm, on the extracted stage and shunt with the match tuned on them (limiter, monitor and bias before the mends of E1, E6 and E7): 42.77 % at 902 MHz (1.1881 V) and 44.12 % at 928 MHz (1.2057 V), against 44.05 % at 915 MHz. On the schematic stage with the first match they had given 42.69 % and 44.58 %. Tests of the window at 902, 915 and 928 MHz, and of a window one cycle short, which must fail.
   * - E7
     - The limiter is slow at small shunt currents. From an empty store at -14 dBm (ss_cold) VOUT reached 1.366 V at 64 us before the limiter brought it back to 1.259 V at 80 us.
     - medium
     - Cause: below the balance the OTA holds the gate near VSS, and the gate then slews about 0.4 V into the 5 pF Miller capacitor on the OTA's tail current (note "Limiter slow to catch a weak field"). The tail grows from 1.5 to 3 times IB and the tail replica of the shunt is lvt, so it adds current before the shunt conducts. A slew boost in the OTA then adds about 20 times IB onto the gate once TAP is 6 to 8 mV above the reference (a pair of its own with a 10 % skewed mirror), through a follower that stops near the gate level where the shunt carries about 1 uA. The boost only lifts the gate and is off at every regulated point, so the OTA alone sets the knee, the full-load level and the loop. Partly mended: at ss_cold the first overshoot still leaves the band for a few microseconds.
     - ``make review-e7`` (``limstep``: a 200 kohm stand-in for the rectifier at -14 dBm with 2 uA of excess at 1.23 V, extracted shunt). Peak and time above 1.26 V: first cut 1.359 V and 24.2 us (tt), 1.420 V and 38.3 us (ss_cold), 1.306 V and 17.2 us (ff_hot). With the tripled tail 1.326 V and 13.6 us, 1.381 V and 17.3 us, 1.279 V and 10.8 us. With the boost 1.259 V and 0 us, 1.286 V and 7.5 us, 1.248 V and 0 us, and over 30 mismatch samples at ss_cold 1.277 to 1.304 V and 6.3 to 9.4 us. The wake from an empty store at -14 dBm with RF is recorded in the table below (``make weak-wake``).
   * - E1
     - Power-good on RF dropout. RF is removed from a regulated store and the 20 uA load discharges it at 0.2 V/us. PG falls only at VOUT 0.864 V (tt) and 0.920 V (ff_hot), and at ss_cold it never falls, while the static falling threshold is 1.02 V.
     - high
     - Two causes. TAPF sees about 2.4 Mohm against the comparator's input and lagged the falling store by about 0.7 us, so a speed-up capacitor across the divider's top resistor (0.8 pF in ``pg_div``) now carries a fast fall straight to the tap. Then, at ss_cold, the comparator's tail carries only about 26 nA near 1 V, and it had to swing the large pair's and mirror's capacitance through 0.45 V (note "Power-good late on RF dropout"). The pair is now W=4 L=2, the mirror W=2 L=2, and the tail four NB units instead of two. The static thresholds are unchanged.
     - ``dropout`` (project row ``pg_dropout``: VOUT at PG's single fall at least 0.95 V), extracted stage and shunt, schematic monitor. First cut: 0.851 V (tt), no fall (ss_cold), 0.914 V (ff_hot). With 0.4 pF: 0.975, 0.885 and 0.965 V. With 0.8 pF: 0.997, 0.916 and 0.973 V. With the faster comparator: 1.053, 1.037 and 1.011 V, 1.040 V at the crossing of ss with low R and C, and 0.981 to 1.065 V over 30 mismatch samples at ss_cold. ``pg`` over 30 samples: rising threshold 1.0879 to 1.1297 V and hysteresis at least 77.9 mV. ``iq`` rises by 0.11 uA. All from ``signoff sim signoff/hilwatt.toml dropout`` and ``pg`` on the monitor before the merge with the E4, E6 and E7 mends. The row's figures on the whole circuit are in the table of results.
   * - E4
     - ``wake_stress`` is 1.861 V at ss_cold, with lim_clamp's CG node coupled past a rail by XCB while VOUT overshoots, and PG floating above VOUT in the sag returns.
     - medium
     - The runs showed other nodes than the ones named. In the clamp it was CP, between the NOR's two series PMOS: with OK high it floated, and the H edge drove it 0.31 V above VOUT through XMPO's gate, while CG stayed within its rails. The H device now sits on VDD and a 10 by 10 um MIM capacitor holds CP to VDD (note "Limiter clamp's NOR node coupled past VDD"). In the monitor, PG did not float above VOUT but was kicked about 0.25 V below VSS by its driver's gate on each rising edge, on a load of a few femtofarads. PG now carries a 5 by 5 um MIM capacitor to VSS (note "Power-good kicked past the rails by its own driver"). Partly mended: in the sag to 0.1 V the slew sensor's node S is still pulled to -0.6 V by its sense capacitor, and CG to -0.2 V at ff_hot by XCB. Both stay on the sign-off's pending list.
     - ``wake`` on the clamp after the fix (``signoff sim signoff/hilwatt.toml wake --corner C``, extracted stage and shunt): CP stays within 17 mV above VOUT at every corner, and the largest pair is 1.677 V (ss_cold, bias XMPO3, empty store), 1.545 V (tt) and 1.582 V (ff_hot, monitor XMPI2, return after the sag to 0.9 V). On the monitor after its fix PG stays between -0.043 V and VOUT + 0.020 V at ss_cold. The row's figure on the whole circuit is in the table of results.
   * - E5
     - The kit's temperature coefficient of res_xhigh_po is dropped by ngspice, so the bias current is about 10 % lower at -40 C and 8 % higher at 85 C than simulated.
     - medium
     - The kit's tc1 also carries a term in the sheet resistance, -5e-7 rs, which makes the resistance 18 % higher at ss_cold and 13 % lower at ff_hot. The bias resistor takes a scale parameter, ``bias_res_scale`` (1 in the cell), and ``benches/tempco.toml`` adds the corners ``ss_cold_tc`` and ``ff_hot_tc`` with the kit's full coefficients. The Python testbenches get the scale through ``benches/tempco.py``.
     - ``make bias-tempco``, recorded in "Bias resistor temperature coefficient". No row moves out. The loop's margin at ff_hot falls by 2.1 deg to 48.09 deg, and the dropout figure at ss_cold by 5 mV to 1.0323 V.
   * - E6
     - The bias block's OK flag falls back for 4.6 us during a slow wake at ss_cold, -14 dBm, 3 uA.
     - medium
     - Cause: the first rise was false. On a slow ramp at ss_cold the dead core carries femtoamps up to about 1 V, so the detector nodes only follow the supply through their capacitances and RUN reads high. When the dead-core detector finally acts, OK falls and the kick fires. A latch would have held that false OK. An IDLE detector (a VN copy of the core against a VP copy, held high by a small MIM capacitor to VDD until real current flows) now gates OK's output stage, so OK rises only once the core carries current (note "Bias OK flag rose with a dead core on a slow ramp").
     - ``start`` now also ramps the bias from zero in 20 and 100 us with 5 mV of 2 MHz ripple and prints the count of OK's rising edges (project row ``bias_ok_edges``, exactly 1). The ripple stands in for the rectifier's 1.83 GHz ripple at a rate that the detector nodes follow whole, which is the harder case. Before: 2 edges at ss_cold, 1 at tt and ff_hot. After: 1 at every corner, ``startup`` 0.999998 at worst. The wake from an empty store at -14 dBm with RF is in the table below.

The slow wake of E6 and E7 was recorded with ``make weak-wake`` after the mends: the macro behind the antenna and match at -14 dBm with 3 uA, from an empty store, for 100 us at every corner, with the extracted stage and shunt and the other blocks from their schematics. VOUT is read as its mean over each carrier cycle, the band is 1.14 to 1.26 V, and the settling time is the end of the last cycle outside it. The run took 87 minutes on three cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - OK rises
     - PG rises
     - Peak VOUT
     - Time above 1.26 V
     - In the band from
     - VOUT at 100 us
   * - tt
     - once, 10.20 us
     - once, 11.41 us
     - 1.2869 V
     - 1.25 us
     - 14.34 us
     - 1.2277 V
   * - ss_cold
     - once, 23.28 us
     - once, 25.03 us
     - 1.3202 V
     - 5.55 us
     - 33.29 us
     - 1.2280 V
   * - ff_hot
     - once, 6.04 us
     - once, 8.78 us
     - 1.2414 V
     - 0 us
     - 10.00 us
     - 1.2266 V

The findings E6 and E7 had reported the same case at ss_cold before the mends, with OK rising twice and VOUT at 1.366 V at 64 us, back in the band only at 80 us.


Fourth review
-------------

The fourth review read the landed limiter, its testbenches and the drawn stage. Each case names the circuit that its figures come from. Figures of rows are in the table of results, from the CI run named there.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - L1
     - The loop, the full-load balance and the weak catch were judged on a current source with a guessed output resistance in place of the rectifier (200, 20 and 2 kohm, or 770 uA alone).
     - high
     - ``loop`` is now a command testbench. At each loop point (-14 dBm with 3 uA, -6 and 0 dBm with 20 uA) two held-store trials of the macro with RF, at 1.15 and 1.22 V, give the rectifier's Norton equivalent, and the limiter, bias and monitor are run on it by double injection at the shunt gate, as before. At -6 and 0 dBm the testbench then holds the store at the loop's balance and steps the load from 20 to 25 uA and back with 1 ns edges on the macro with RF, and the same step on the Norton equivalent. ``limreg`` finds the full-load balance at 0 dBm from a held store's current and the limiter's own current. ``limstep`` runs the macro from a store at 1.15 V at -14 dBm with 3 uA (note "Full-load balance on the macro thrown off by its start").
     - ``loop`` prints each point's shunt current, VOUT, Norton source and resistance beside its margin. At tt (before the limiter was drawn) the rectifier is 18.0 uA behind 205 kohm at -14 dBm, 87.6 uA behind 149 kohm at -6 dBm and 207 uA behind 156 kohm at 0 dBm, against the 200, 20 and 2 kohm that were guessed, and the shunt carries 6.0, 48 and 157 uA. The load steps run as their own testbench, ``loadstep``, and the project row ``loadstep_rings`` (at most one ring) holds them. Their overshoot is printed beside the Norton equivalent's (``step_gap_pp``): 3.04 pp at tt and 0 at ss_cold, but first 20.85 pp at ff_hot, where the step up at 0 dBm overshot 57.6 % against 36.8 %. That run had started 43 uA off the macro's balance, which the step now finds on the macro's operating points, and at ff_hot the gap is 3.43 pp (37.8 % against 37.6 % up, 23.0 % against 19.6 % down, note "Load step read before the store had settled"). The project row ``loadstep_agreement`` holds the gap within 15 pp. A 10 mV step of a store held at 1.15 V (ff_hot, -6 dBm) showed no slow part in the rectifier's output that the Norton equivalent misses: the extra current decays within about 150 cycles, and its charge is that of about 6 pF against the 100 pF store. ``make review-e7`` records the weak catch.
   * - L2
     - The boost comparator in the OTA has no hysteresis, its pair (W=8 L=2) has an offset sigma of 3.2 mV, and in one of 30 samples at ss_cold the boost stayed partly on after settling.
     - high
     - A four-finger W=12 L=4 pair a side (offset sigma 1.15 mV at ss_cold), a 15 % skew that sets the off point, and a switched mirror device that sets the on point 2.6 to 2.9 mV higher and feeds back, so Z snaps (note "Limiter boost comparator without hysteresis").
     - ``ota_boost`` over 30 samples (schematic): the off point at TAP is 1.42 to 6.71 mV at ss_cold and 4.75 to 9.62 mV at ff_hot. The project row ``boost_settled`` reads the boost current left on at the ``limreg`` balance, with the comparator's operating point steered to its on state, over 30 samples at ss_cold and ff_hot.
   * - L3
     - ``wake`` judged a run by VOUT averaged over its last 100 cycles and PG at its last point.
     - medium
     - A run is awake only when every cycle mean of VOUT over its last 2 us lies within 1.14 to 1.26 V and PG is high throughout them. The returns after RF comes back run 3.2 us instead of 2.5 us, so that their last 2 us begin after the first overshoot. The returns after a sag run as their own testbench, ``wake_sag``, one run for each sag level, with the project rows ``sag_wake`` and ``sag_stress``.
     - ``tests/test_wake.py`` holds the judgement to synthetic runs: one cycle mean at 1.28 V 0.8 us into the span, one at 1.11 V, and PG low for 10 ns each fail it, and a run that overshoots before the span passes. At tt the return after the sag to 0.16 V had been in the band from 1.0 us of its 2.55 us, so it failed the new judgement until the returns were lengthened.
   * - L4
     - The clamp's trickle stack was eight pfet_01v8 of W=0.42 L=20, where the kit's model bin puts the effective pclm at zero. In CI, ngspice refused mismatch sample 22 of ``limreg`` at ss_cold ("Pclm = -0.00102272 is not positive"), so ``boost_settled`` and ``limiter_load_mismatch`` failed on it.
     - high
     - Sixteen devices of W=0.42 L=10 in the same bin (effective pclm about 0.35), each inner node with a 6.5 by 8 um MIM capacitor to VDD (note "Trickle stack on a model bin without channel-length modulation").
     - ``signoff run signoff/lim_clamp.toml -j 2``: SIGNOFF PASS. ``signoff sim signoff/hilwatt.toml limreg --corner ss_cold --samples 30 -j 2`` (drawn clamp): sample 22 prints 1.22821 V, and 29 of 30 samples print 1.22784 to 1.23935 V with the boost off. Sample 27 balanced at 1.22441 V, under the testbench's grid, which then started at 1.225 V, so it printed nothing (case CI3). ``clamp_slew`` (schematic) gives the sense diode 7.72, 5.00 and 11.71 nA (tt, ss_cold, ff_hot) against 7.86, 5.63 and 11.60 nA, and firing points within 5 mV of the old stack's. ``wake_sag`` at ss_cold and ff_hot and ``wake`` at ss_cold keep every limiter node within 0.281 V of the rails. The return after the sag to 0.1 V at ff_hot and the wake from empty at ss_cold are not awake, with either stack.
   * - E4
     - In the sag to 0.1 V the clamp's sense node S went 0.61 V below VSS and the trickle stack's inner nodes up to 0.64 V above VOUT, and G reached -0.31 V at ss_cold.
     - medium
     - The stack is eight devices of L=20 with a 10 by 10 um MIM capacitor from each inner node to VDD, and S and G each have a 400 um lvt NMOS from VDD with its gate on VSS, which conducts only once its node is below VSS (note "Limiter nodes carried past the rails by a falling supply").
     - ``wake`` and ``wake_sag`` print the farthest that any limiter node goes past a rail (project rows ``limiter_excursion`` and ``sag_excursion``, at most 0.3 V). On the schematic clamp the worst was 0.225 V (tt), 0.292 V (ss_cold) and 0.197 V (ff_hot), against 0.607, 0.635 and 0.479 V before. The catch is slower: RF returning onto a resting store peaks at 1.493, 1.494 and 1.543 V, against 1.454, 1.482 and 1.477 V.
   * - E7
     - A weak wake at ss_cold overshoots to 1.320 V and stays 5.55 us above the band.
     - medium
     - The comparator is faster (tail of 4 IB, lvt inverter), its stop level is clear of VDD at ss_cold (lvt follower and replica), and the boost is 100 times IB. Not removed: the row stays on the pending list.
     - Five attempts on the stand-in catch are recorded in the note "Limiter boost comparator without hysteresis". On the macro, ``make review-e7`` (-14 dBm, 3 uA, from 1.15 V, drawn OTA and divider, schematic clamp) peaks at 1.2969, 1.2715 and 1.2829 V and stays 1.22, 1.62 and 0.80 us above 1.26 V (tt, ss_cold, ff_hot). ``make weak-wake`` is recorded in the table below. Run again with the divider's tap plates and the drawn clamp (the limiter's three cells drawn and extracted), ``make review-e7`` peaks at 1.3107, 1.2850 and 1.2953 V and stays 1.59, 2.58 and 1.15 us above 1.26 V, settling into the band for good at 3.12, 7.62 and 2.61 us, and ends at 1.2273, 1.2277 and 1.2262 V at 30 us (tt, ss_cold, ff_hot): higher at every corner than before. ``make weak-wake`` was run again at the same commit, on three cores of a machine that other simulations and a CI run shared, and stopped at its 170-minute limit for one simulation at every corner, so the table below is still the record from before the divider's tap plates.
   * - D1
     - The stage's deep n-well has no substrate guard ring, its PMOS fingers are interleaved A B A B, and its NMOS pair lies 8.2 um apart.
     - medium
     - A p+ ring on VSS around the deep n-well, the PMOS in common centroid A B B A and the NMOS pair side by side on the axis, 2.2 um apart.
     - ``signoff run signoff/rect_stage.toml``: DRC and LVS clean, ``stage_leakage`` unchanged to four digits (11.06, 1.651 and 70.46 nA). A and B carry 13.21 and 13.23 fF of wiring.
   * - D2
     - The well junction areas in the rectifier parent are typed by hand.
     - low
     - The layout script prints them, and ``make layout`` keeps Magic's log.
     - ``tests/test_stage_wells.py`` runs the layout script and holds the areas in ``top/rectifier.spice`` to the printed ones.
   * - D3
     - The deep n-well's capacitance to the substrate is counted twice, once by the extraction and once by the ps2dn diode.
     - low
     - The diode keeps its leakage, and its junction capacitance is set to zero where its series resistance already is (the ``altermod`` of every testbench that holds the rectifier).
     - The extraction's 21.6 fF alone remains. The p-well's capacitance to the deep n-well (about 10 fF, across the 0.87 pF hold capacitor) is still counted twice, as the document "Layout" says.
   * - D4
     - The rectifier parent has no wire loads for the RF bus or for V1 and V2 between the stages.
     - low
     - Estimated loads for three stages side by side at a 75 um pitch, with the RF bus on metal 4: 15.9 fF on RFP, 14.6 fF on RFN, 3.8 fF across them and 5.2 fF on V1 and V2. The match was tuned again on them (97.34 nH, 137 fF).
     - ``rf`` at -10 dBm into 33 kohm at tt: 43.48 % with the mends alone, 42.53 % with the wire loads on the old match and 43.30 % after tuning again.

The drawn divider joined the macro's testbenches once its tap was compensated by five MIM plates, two from VDD and three to VSS (note "Limiter divider's tap slow to recover after a wake", row ``tap_step`` of ``signoff/lim_div.toml``). With the extracted divider, ``wake`` at 0 dBm with 20 uA prints ``awake = 1`` at tt, ss_cold and ff_hot, where the wake from empty had ended at 1.1382 V at ss_cold.

The slow wake was recorded again with ``make weak-wake`` after the mends of L2, E4 and E7 (the macro behind the antenna and match at -14 dBm with 3 uA, from an empty store, 100 us at every corner, with the extracted stage, shunt and limiter OTA and the other blocks from their schematics). The run took 73 minutes on three cores while other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - OK rises
     - PG rises
     - Peak VOUT
     - Time above 1.26 V
     - In the band from
     - VOUT at 100 us
   * - tt
     - once, 10.25 us
     - once, 11.47 us
     - 1.2946 V
     - 1.07 us
     - 15.77 us
     - 1.2275 V
   * - ss_cold
     - once, 23.43 us
     - once, 25.19 us
     - 1.3273 V
     - 5.00 us
     - 33.03 us
     - 1.2278 V
   * - ff_hot
     - once, 6.07 us
     - once, 9.37 us
     - 1.2265 V
     - 0 us
     - 10.85 us
     - 1.2264 V

Against the third review's record, the peak is 8 mV higher at tt, 7 mV higher at ss_cold and 15 mV lower at ff_hot, and the time above the band is shorter at ss_cold (5.00 against 5.55 us). The E7 row stays on the pending list with these figures.

The clean-clone CI run of the mends above failed, and its findings were mended in turn. Each names the run that shows the mend.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - CI1
     - ``wake`` and ``loop`` at tt stopped at the sign-off's 30-minute limit, so ``function``, ``function_tt``, ``wake_stress``, ``loop_stability`` and the rows after them had no figure. Every ngspice run of the Python testbenches ran on two threads, which doubled its CPU time for no gain in speed, so the eight workers loaded the machine twice over.
     - high
     - Every simulation of the Python testbenches runs on one thread. The wake testbench runs only the wake from empty, at 20 points a carrier cycle, and the return onto a resting store is the sag testbench's level of 1.2 V. The load steps are their own testbench, ``loadstep``, a run for each loop point.
     - A 0.3 us piece of the wake at tt took 46 s of CPU on one thread and 100 s on two (51 s of wall time). On one core of a busy machine, ``wake`` at tt took 22 minutes (awake, cycle means 1.1469 to 1.1720 V on the schematic divider), ``loop`` at ff_hot 15.5 minutes (56.66 deg) and ``loadstep`` at ff_hot and 0 dBm 12.4 minutes.
   * - CI2
     - ``rf`` at tt, -14 dBm and 3 uA printed nothing, so ``weak_vout`` and ``weak_pg`` failed. The trial next to the balance read +6.6 nA against +40.2 nA before, in every extension.
     - high
     - The held store's current is averaged over whole time steps, where the trapezoidal rule's ringing cancels (note "Held store's current read through the integrator's ringing").
     - ``tests/test_harvest.py`` holds a 40 nA mean under a 660 uA alternation. ``signoff sim signoff/hilwatt.toml rf --corner tt --at prf_dbm=-14 --at rload=1e12 --at iload=3e-6``: 1.22749 V, PG high, in 9.9 minutes.
   * - CI3
     - ``limreg`` printed nothing for mismatch sample 22 at ss_cold (case L4), and with the new trickle stack nothing for sample 27, which balanced at 1.22441 V, below the testbench's grid of held stores from 1.225 V. ``boost_settled`` and ``limiter_load_mismatch`` failed on them.
     - high
     - The grid starts at 1.200 V.
     - In the clean-clone CI run (commit 37d97f6) the wider grid showed operating points below the knee that differ by tenths of a microamp from one held store to the next, which the testbench took for a limiter current that does not rise, and 23 of the 60 samples printed nothing. The current now has to rise only from the balance up (``tests/test_limreg.py``). ``signoff sim signoff/hilwatt.toml limreg --corner ss_cold,ff_hot --samples 30``: all 30 samples at ss_cold balance at 1.22549 to 1.23952 V with the boost off, and 29 at ff_hot at 1.22087 to 1.23267 V with at most 0.00009 uA of boost. In sample 30 at ff_hot the operating points of the fine grid, taken in turn, land with the limiter off (24 to 28 uA) at six of its eleven held stores and on (0.95 to 1.42 mA) at the others, while three of the same stores taken alone (1.23404 to 1.23454 V) draw 2.34 to 2.37 mA. The limiter has a second operating point there, so that sample prints nothing, and ``boost_settled`` stays open in ``signoff/pending`` until it is known whether the second state is the circuit's.
   * - CI4
     - In the CI run the sag to 0.1 V at tt stopped on "Timestep too small". On one thread it completed, but the return after it ended at 1.1279 to 1.1584 V over its last 2 us on the schematic divider, under the band.
     - high
     - The limiter divider is compensated, so that its tap follows a fast store at the resistor ratio, and the drawn divider is simulated from its extraction in the macro (note "Limiter divider's tap slow to recover after a wake").
     - ``wake_sag`` at 0.1 V with the drawn divider and clamp: 1.2192 to 1.2208 V at tt and 1.2129 to 1.2164 V at ff_hot, PG high, excursion 0.220 and 0.174 V.
   * - CI5
     - The clean-clone CI run at commit 37d97f6 took 79 minutes against the 30 that CI aims at. Its testbench runs added up to about 535 minutes of simulation on 8 cores. Read from the run folders: the load curves of the held-store searches (21 operating points a round, up to seven rounds a search) took 61 of the 135 minutes of ``rf``; 35 of the 36 held trials of ``loop`` and ``loadstep``, 200 cycles each, had not settled and ran 600 cycles more; and the sign-off starts its runs in the order of the rows, locked rows first, so ``loadstep`` started 56 minutes in.
     - medium
     - Where the rectifier's line meets the load curve is found by bisection on operating points within one ngspice run, to a nanovolt (``harvest.meet_by_bisection``, 16 to 24 s against about 130 s for seven rounds of 21 points). The load step settles 0.5 us from the held balance, not 1 us, with the drift check before the step unchanged. The ``model`` testbench starts its transistor searches from the model's balance. The project rows with the longest runs come first in ``signoff/hilwatt.toml``. Where two Norton trials differ by less than their settling, the rectifier is taken behind the largest conductance they cannot see (``loop.norton``; at 0 dBm and ss_cold the current changes by about 40 nA over 70 mV). Tried and not kept: DC sweeps of the held store (note "Held-store DC sweeps under the sign-off's simulator settings"), trials at 20 points a cycle (PCE at -14 dBm into 33 kohm moved from 17.18 to 18.22 % at tt), a wake of 6 us (it missed an excursion at 7.12 us) and loop trials of 300 cycles (the loop deck's operating point at the 1 uA point and ss_cold then settled at 1.001 V with PG low).
     - Clean-clone ``.ci/run`` at commit 94b1e6d (empty HOME, 8 cores, three other simulations sharing the machine for its first 50 minutes): 64 minutes in all, ``signoff run signoff/hilwatt.toml`` 3732 s, about 479 minutes of simulation against 535: ``rf`` 81 minutes against 135, ``loadstep`` 77 against 98, ``model`` 51 against 57, ``limreg`` 56 against 63; ``wake`` 75 and ``loop`` 57 took longer under the extra load. Every locked row met at every corner, with the figures of the run before (``loop_stability`` 67.25, 71.87 and 62.72 deg; ``pce`` 42.7164 % at tt) except ``model_agreement``, 1.096, 0.668 and 1.274 pp against 1.029, 0.615 and 1.264 pp (tt, ss_cold, ff_hot), since the transistor searches start from the model's balance and end elsewhere within their tolerance; ``loadstep_agreement`` 1.79, 0 and 2.02 pp. A second clean-clone run at commit 7e31218 on an unshared machine: 46 minutes (2777 s), SIGNOFF OPEN on ``boost_settled`` alone. Still half as long again as the 30-minute aim.
