# Trickle stack on a model bin without channel-length modulation

In the clean-clone CI run the `limreg` testbench printed nothing for mismatch sample 22 at ss_cold, so the rows `boost_settled` and `limiter_load_mismatch` failed on that sample. Run by hand, ngspice stopped before the first time point:

    Checking parameters for BSIM 4.5 model xdut.xlim.xclamp.x104:pshort_model.41
    Fatal: Pclm = -0.00102272 is not positive.

The device was one of the clamp's trickle stack, which was then eight pfet_01v8 of W=0.42 L=20 in series with their gates on VSS.

## Cause

In the kit's continuous models a pfet_01v8 of W=0.42 L=20 falls in the bin `pshort_model.41` (L from 8 to 20.2 um, W from 0.42 to 0.55 um). The bin's effective channel-length modulation, pclm + lpclm/L + wpclm/W + ppclm/(L W), adds four terms of up to 1.6 that nearly cancel, and at the drawn size it is 0.0009. The small shifts of effective width and length that a corner and a mismatch sample bring move it across zero, and BSIM4's parameter check then refuses the run. At W=0.42 the same bin gives 0.53 at L=8, 0.35 at L=10, 0.24 at L=12, 0.12 at L=15 and 0.04 at L=18.

## Fix

The stack is now sixteen pfet_01v8 of W=0.42 L=10. It keeps the channel area and the 160 um of total length, stays in the same bin, and its effective pclm is 0.35 at the drawn size. Computed with the bin's `lint` and `wint` and the ss and ff shifts of poly and active width, it lies between 0.24 (ff) and 0.62 (ss), and 30 nm of width or 10 nm of length more or less leave it above 0.14. Each of the fifteen inner nodes sees half the gate capacitance it did, so its MIM capacitor to VDD is 6.5 by 8 um (0.11 pF) instead of 10 by 10 um, the same ratio of about three.

The other candidates were set aside for these reasons:

- Units of L=8 lie on the lower edge of the bin, where the drawn length alone chooses between two bins.
- The hvt PMOS at W=0.5 has 0.117 at the drawn size but about 0.06 at ss by the same estimate.
- The lvt PMOS at W=0.42 has 0.16, but sixteen lvt units of L=10 carried 34.6 nA at tt in a copy of the clamp's schematic, four times the bias that the comparator is set for.

## Figures

The testbench `clamp_slew` holds the clamp alone, from its schematic, at 1.2 V with OK high and G at 0 V, and then raises VDD by 0.6 V at 0.3, 1 and 2.4 V/us. It prints the sense diode's bias at rest and the rise of VDD at which H crosses half of VDD (`signoff sim benches/clamp_slew.toml clamp_slew --schematic --corner C --samples 0 -j 1`). The previous stack was run in a copy of the project at the commit before this change.

| Figure | Corner | Eight of L=20 | Sixteen of L=10 |
| --- | --- | --- | --- |
| Sense diode's bias at rest | tt | 7.863 nA | 7.721 nA |
| | ss_cold | 5.629 nA | 5.004 nA |
| | ff_hot | 11.596 nA | 11.714 nA |
| VDD rise at which H fires, 1 V/us | tt | 282.2 mV | 278.0 mV |
| | ss_cold | 212.9 mV | 215.4 mV |
| | ff_hot | no fire within 0.6 V | no fire within 0.6 V |
| VDD rise at which H fires, 2.4 V/us | tt | 272.2 mV | 270.7 mV |
| | ss_cold | 221.3 mV | 224.3 mV |
| | ff_hot | 321.9 mV | 317.4 mV |

The bias is 11 % lower at ss_cold and within 2 % elsewhere, and the firing points move by 5 mV or less. Neither stack fires within the 0.6 V of the 0.3 V/us ramp at any corner, and at ff_hot neither fires within that of the 1 V/us ramp. At 0.3 V/us the sense node settles about 0.15 V above its rest point and H stays near VSS.

The macro was then run with the drawn clamp (extracted stage, shunt, OTA and clamp, other blocks schematic).

| Run | Corner | Result |
| --- | --- | --- |
| `signoff sim signoff/hilwatt.toml limreg --corner ss_cold --samples 30 -j 2` | ss_cold | 29 of 30 samples print, sample 22 among them (`vout_v` 1.22821 V). `vout_v` is 1.22784 to 1.23935 V and `boost_on_ua` 0 in each. |
| `signoff sim signoff/hilwatt.toml wake_sag --corner ss_cold --samples 0 -j 1` | ss_cold | `limiter_excursion_v` 0.2807, 0.1626 and 0.0918 V after the sags to 0.1, 0.5 and 0.9 V, `awake` 1 after each |
| `signoff sim signoff/hilwatt.toml wake_sag --corner ff_hot --samples 0 -j 1` | ff_hot | `limiter_excursion_v` 0.1827, 0.1082 and 0.1034 V, `awake` 0, 1 and 1 |
| `signoff sim signoff/hilwatt.toml wake --corner ss_cold --samples 0 -j 1 -D pool=2`, with `patience = 2` | ss_cold | `limiter_excursion_v` 0.0567 V, `vpair_max_v` 1.5536 V, `awake` 0 |

Sample 27 of the `limreg` run prints nothing, because its balance lies below 1.225 V, where the testbench's grid of held stores begins. A copy of the testbench with the grid from 1.200 V, run on that sample's header and netlist, puts it at 1.22441 V with the boost off, inside the row's band. The longer stack adds devices to the netlist and so changes every sample's mismatch draws.

The return after the sag to 0.1 V at ff_hot does not reach the band within its run (cycle means 1.1124 to 1.1559 V over the last 2 us). The same run with the eight-device stack, in a copy of the project at the commit before the change, gives the same figures (`awake` 0, `limiter_excursion_v` 0.1828 V), so the stack does not cause it.

The wake from an empty store at ss_cold is not awake at the end of its run. VOUT peaks at 1.505 V, falls to 1.082 V by 4.5 us while TAP lags at 0.60 V and the shunt gate stays at 0.72 V, and its cycle means over the last 2 us are 1.1300 to 1.1585 V. The same run with the eight-device stack gives the same figures (`awake` 0, `limiter_excursion_v` 0.0571 V, `vpair_max_v` 1.5536 V), so the stack does not cause it either. With `pool` at 1 the testbench's empty-store run alone took about 29 minutes on the shared machine, and signoff stopped the command at its 30 minute time-out, so the run above doubles the time-out and runs its two cases side by side.
