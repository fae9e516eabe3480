Trim stops on a saturated early count
=====================================

The trim subtracts a baseline count, taken over the 32 cycles before the rate write, from the count over the 32 cycles after the second pulse, and takes a result within two counts as converged.
In lock the phase sits at the loop's static offset, which is a few ps at most, so the early sampler reads the same way in every cycle and the baseline is saturated.
With the nominal model div locks 1 ps early, so the baseline is +32.
A step that ends on that same side, with the VCO fast, then reads +32 after the pulses as well.
The residual is zero, the direction is taken as converged and the code never moves, however far it is from the optimum.

The loop model shows it with 8, 2 and 3 cycles of pulse, gap and pulse (nominal parameters, ``scan.txt`` in the run folder ``build/model/trim-saturation``).

=========  =====  ========  ===========  =========
Step to    Code   Residual  Phase after  Settling
=========  =====  ========  ===========  =========
3.0 GHz    +92    −64       15.1 ps      1.24 µs
3.0 GHz    +96    −32       −17.2 ps     0.49 µs
3.0 GHz    +100   0         −49.1 ps     0.63 µs
3.0 GHz    +111   0         −134.9 ps    1.40 µs
3.0 GHz    +116   0         −173.1 ps    1.57 µs
3.1 GHz    −84    0         −57.3 ps     1.58 µs
3.1 GHz    −92    −14       21.6 ps      1.27 µs
3.1 GHz    −100   −64       100.1 ps     0.58 µs
3.1 GHz    −111   −64       207.4 ps     1.31 µs
=========  =====  ========  ===========  =========

The logic's seed is (−111, +111) from the search counts at vmid.
The step to 3.0 GHz at +111 gives zero on its first step, so the trim stops there with 1.40 µs of settling, where +96 settles in 0.49 µs.
Over the width sets of the pulse width study the same stop costs 1.3 to 2.0 µs, and with a second pulse of 2 cycles it reaches the 2 µs limit of the specification.
Which side is blind follows the sign of the static offset, which the pump's net charge a cycle makes early at typical and slow (+0.93 fC, about 9 ps, at slow) and late at fast (−0.19 fC), so each direction can be hit at some corner.

Fix
---

The logic and ``stophop/trim.py`` now share one rule (the note Trim baseline with a saturated sampler). A baseline that reads one way throughout holds no measure of the offset, so the window after the pulses then counts on its own, against half the window. An unsaturated baseline is still subtracted. With it the model trims from the seed (−111, +111), and from (−111, +84) and (−80, +120), to (−96, +96) with no fallback, and the steps settle in 0.97 µs (to 3.1 GHz) and 0.49 µs (to 3.0 GHz), against best codes of −98 and +96 from a sweep (nominal parameters, ``tests/test_trim.py``).

The count still sees the sign of the phase, not the frequency, so the trim ends where the phase over the window turns. That is the best code only when the pulses leave no phase at the best code, and here it leaves the step to 3.1 GHz 2 LSB from the best code.
