# Limiter divider landed on a false operating point

In `limreg` at tt with 30 mismatch samples, sample 4 printed no value. Its operating point had internal divider nodes at -374 V and VOUT at 4.58 V, and the transient started from there. The res_xhigh_po model lowers its resistance as the voltage across a segment grows and reaches zero near 230 V for a 33 um segment, so a chain of 41 short units offers many nodes on which Newton's method can settle far from the real solution.

The divider is now two long resistors (693 um over 660 um, the same 0.4878 ratio), the limiter benches set a node hint on VOUT and TAP, and they print no figure unless TAP is within 5 mV of the divider ratio. After the bias block changed, sample 14 failed to find any operating point (gmin and source stepping both failed at TAP), so `limreg` also hints the gate and the bias flag. All 30 samples now settle between 1.228 V and 1.246 V.
