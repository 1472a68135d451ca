# Limiter boost comparator without hysteresis

The OTA's slew boost had a comparator with no hysteresis. Its pair (lvt PMOS, W=8 L=2) was skewed by a 10 % wider mirror device, about 3.5 mV at TAP, and Z drove a minimum inverter that could sit half on. The `ota_boost` testbench (TAP ramped 35 mV up and back over 2 ms, schematic) shows that the pair's offset was far larger than the skew: over 30 mismatch samples at ss_cold the on point spread from -3.7 to 12.1 mV, with a sigma of 3.2 mV, so some samples left the boost on below the balance. Scaling the pair and the mirror one at a time showed that the lvt pair sets the offset. Four times the mirror's area left the sigma at 3.2 mV, and four times the pair's area brought it to 1.7 mV.

The same runs showed why a weak wake still overshot at ss_cold (`limstep`, 1.286 V and 7.5 us above 1.26 V). The comparator fired 1.5 us after TAP passed its threshold, because Z slewed on a few tens of nanoamps. The stop-level replica then left XMRB out of saturation, with RT 50 to 70 mV under VDD, so the follower stopped the gate at 0.48 V, below the 0.53 V that the shunt needs at that corner.

## Fix

- The pair is four fingers of W=12 L=4 a side (192 um2), which gives an offset sigma of 1.15 mV at ss_cold.
- XMS4 is 15 % wider than XMS3, which sets the off point. XMS5 (W=0.42 L=16) adds to the mirror through XMSH while the boost is off, which sets the on point 2.6 to 2.9 mV higher. The same path is positive feedback around the inverter, so Z snaps once it moves.
- The comparator's tail is 4 times IB and the inverter's NMOS is lvt, so Z reaches the inverter's threshold sooner.
- XMRA and the follower XMNB are lvt, which leaves RT about 0.1 V under VDD at ss_cold, and XMRB carries IB.
- The boost source is 100 times IB, and XMNB is three times XMRA, so the gate leaves VSS at about 0.8 V/us.

The thresholds below are TAP above the reference, from `signoff sim signoff/hilwatt.toml ota_boost` (schematic).

| Corner | On point | Off point | 30 samples, off point | Offset sigma |
| --- | --- | --- | --- | --- |
| tt | 9.14 mV | 6.75 mV | | |
| ss_cold | 7.62 mV | 4.86 mV | 1.42 to 6.71 mV | 1.14 mV |
| ff_hot | 10.70 mV | 7.95 mV | 4.75 to 9.62 mV | 1.09 mV |

## Attempts on the weak catch

Each row is `signoff sim signoff/hilwatt.toml limstep --corner tt,ss_cold,ff_hot --samples 0` with the extracted shunt and the other cells from their schematics. Each cell gives the peak and the time above 1.26 V. The last column is the lowest VOUT after the peak (tt, ss_cold, ff_hot).

| Limiter OTA | tt | ss_cold | ff_hot | Lowest VOUT |
| --- | --- | --- | --- | --- |
| before | 1.259 V, 0 us | 1.2861 V, 7.52 us | 1.2474 V, 0 us | 1.209, 1.216, 1.201 V |
| 1: hysteresis, pair W=32 L=4 a side, lvt replica, tail 2 IB, boost 20 IB | 1.2746 V, 6.82 us | 1.2911 V, 7.51 us | 1.2544 V, 0 us | 1.200, 1.210, 1.214 V |
| 2: smaller skew, boost 60 IB | 1.2586 V, 0 us | 1.2690 V, 3.99 us | 1.2538 V, 0 us | 1.174, 1.186, 1.163 V |
| 3: pair W=48 L=4 a side, 15 % skew | 1.2662 V, 4.87 us | 1.2750 V, 4.69 us | 1.2539 V, 0 us | 1.177, 1.188, 1.215 V |
| 4: comparator tail 4 IB, lvt inverter | 1.2547 V, 0 us | 1.2611 V, 3.16 us | 1.2343 V, 0 us | 1.180, 1.190, 1.217 V |
| 5: boost 100 IB, follower W=6 | 1.2516 V, 0 us | 1.2582 V, 0 us | 1.2343 V, 0 us | 1.184, 1.194, 1.217 V |

Attempts 1 and 3 show the cost of a wider hysteresis band on its own, because the comparator fires later. The first catch at ss_cold became fast enough only once the comparator and the boost were both faster. With the fifth version, over 30 mismatch samples at ss_cold (`limstep --corner ss_cold --samples 30`), the peak is 1.2487 to 1.2657 V, the time above 1.26 V is 0 to 3.83 us, and the lowest VOUT is 1.1829 V. The recorded wake from an empty store at -14 dBm is in the next section.

## Weak wake from an empty store

The wake from an empty store at -14 dBm with 3 uA, with the fifth version of the OTA from its schematic, was run with `signoff sim signoff/hilwatt.toml wake_record --corner ss_cold --at prf_dbm=-14 --at rload=1e12 --at iload=3e-6 --samples 0` (extracted stage and shunt, 100 us). VOUT peaks at 1.3259 V and stays 4.77 us above the band, against 1.3202 V and 5.55 us before. It is in the band from 32.58 us and ends at 1.228 V. OK and PG each rise once, PG at 25.08 us. The overshoot is therefore not removed in the real case, although `limstep` on the schematic OTA stays within 1.26 V at that corner without mismatch. In the wake, VOUT passes 1.23 V at 26.5 us, 3.2 us after OK rises, and 1.26 V 1.3 us later, about as fast as in `limstep`, but it peaks only 4.9 us after the balance, against 3 us in `limstep`. The run saved VOUT, PG and OK alone, so whether the bias current is still low so soon after OK, or the rectifier's excess current exceeds the boost's stop level, cannot be read from it.

## Boost left on after settling

`limstep` and `limreg` now print `boost_left_na`, the current that the boost still passes after settling. It is read from the drop across XMBS, which passes about drop/UT of its full current of 100 times IB, so any leakage through the switch counts. Over 30 samples it is at most 0.008 nA (`limstep`, ss_cold) and 0.013 nA (`limreg`, ss_cold), and at most 0.0001 nA at ff_hot (`limreg`). Those values are at the simulator's resolution, so the boost is off at every settled point. In one `limreg` sample at ss_cold, with the store at 1.2287 V, the comparator itself stays on (enable at 18 uV) because that sample's off point lies under its 2.4 mV at TAP. Its follower is off anyway, because the full-load gate at 0.81 V sits far above the stop level.

## Other rows

The schematic figures at tt, ss_cold and ff_hot come from `signoff sim signoff/hilwatt.toml limiter_dc loop iq leak --samples 0`. The knee current is 0.064, 0.029 and 1.67 nA (3.27 nA at worst over 30 samples at ff_hot), full-load VOUT 1.2310, 1.2353 and 1.2282 V, and the worst phase margin 59.5, 69.1 and 51.9 deg. The leakage at 85 C is 36.2, 23.0 and 100.6 nA. `limreg` over 30 samples reads 1.2256 to 1.2415 V at ss_cold. The quiescent current at 1.0 V is 1.399 uA at tt (1.144 uA before) and 2.204 uA at ff_hot, because the comparator's tail grew from one to four times IB.

At ff_hot, 10 of 30 mismatch samples of `limstep` print no figures, because the store settles just under 1.23 V with 2 uA of excess and never crosses the balance.

## From the drawn OTA

With the OTA simulated from its extracted layout (`signoff sim signoff/hilwatt.toml limiter_dc limreg loop iq leak limstep --samples 0`, the shunt extracted too), the figures at tt, ss_cold and ff_hot are as follows.

| Testbench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| `limstep` peak, time above 1.26 V | 1.2549 V, 0 us | 1.2635 V, 3.69 us | 1.2344 V, 0 us |
| `limstep` lowest VOUT after the peak | 1.1772 V | 1.1870 V | 1.2163 V |
| `limiter_dc` knee current | 0.064 nA | 0.029 nA | 1.66 nA |
| `limiter_dc` full-load VOUT | 1.2307 V | 1.2350 V | 1.2277 V |
| `limreg` VOUT | 1.2306 V | 1.2349 V | 1.2276 V |
| `loop` worst phase margin | 57.9 deg | 67.5 deg | 50.2 deg |
| `iq` at 1.0 V | 1.399 uA | 0.692 uA | 2.204 uA |
| `leak` at 85 C | 36.2 nA | 23.0 nA | 100.6 nA |

The comparator's output node carries 24 fF of wiring, against 2 fF assumed, and the catch at ss_cold is 5 mV higher than from the schematic. Over 30 mismatch samples at ss_cold, `limstep` peaks at 1.2561 to 1.2711 V and stays 0 to 4.77 us above 1.26 V, and `limreg` reads 1.2287 to 1.2425 V. At ff_hot, `limreg` reads 1.2218 to 1.2348 V and the knee current is at most 2.26 nA. The boost left on after settling is at most 0.0002 nA at ss_cold (`limstep`) and 0.00003 nA at ff_hot (`limreg`). In these samples the comparator is off at every settled point (enable at least 1.2211 V).
