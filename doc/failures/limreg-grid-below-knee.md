# Limiter regulation grid read below the knee

With the sixteen-device trickle stack, mismatch sample 27 at ss_cold balanced at 1.22441 V, under the `limreg` testbench's grid of held stores, which started at 1.225 V, so it printed nothing. The grid now starts at 1.200 V.

In the clean-clone CI run at commit 37d97f6 the wider grid made 23 of the 60 samples print nothing. Below the knee the load and limiter draw about 22 uA, and the operating points there differ by up to 0.4 uA from one held store to the next (22.24, 22.25, 22.62, 22.25 uA from 1.200 V in 2.5 mV steps, ff_hot sample 1). The testbench required the whole grid to rise, so it refused these grids although the balance lies near 190 uA, far above them.

The balance now needs the current to rise only from the last held store under the rectifier's current on, and no earlier store may reach it, with tests on a rippled grid, a fall above the balance and a second crossing. `signoff sim signoff/hilwatt.toml limreg --corner ss_cold,ff_hot --samples 30` then printed every sample but one. That one, sample 30 at ff_hot, has a second operating point near its balance and stays open in `signoff/pending`.
