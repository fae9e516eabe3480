Pulse widths checked on the loop model
======================================

Case 19 of the design review of the plan moved the pulses from 8, 1 and 3 reference cycles to 8, 2 and 3, because the two-pulse condition with the lag of R3 into C3 and the varactor load (4.5 ns) holds for 8, 2, 3 and misses 8, 1, 3 by 5.5 cycles².
We checked both sets on the loop model with the nominal parameters (the plan's filter and pump and the band curves of a typical vco bench run), stepping 3.0 to 3.1 GHz (band 5 to band 2) and back.
Every figure below is from the model, in the run folder ``build/model/pulse-widths``.
Phase errors are taken at the PFD, div after ref.

Pulses alone
------------

The condition assumes that only the pulses move the filter.
To see that case we held the pump off from the rate write until ten cycles after the second pulse and looked for the code whose frequency is then on target (``pulses_alone.py`` in the run folder).

======  =========  ==============  ==============================  ======================
Widths  Step to    Code on target  Phase at the end of the pulses  Phase ten cycles later
======  =========  ==============  ==============================  ======================
8 2 3   3.1 GHz    −99.8           4.8 ps                          8.9 ps
8 2 3   3.0 GHz    +99.8           27.2 ps                         23.7 ps
8 1 3   3.1 GHz    −99.8           −48.0 ps                        −44.5 ps
8 1 3   3.0 GHz    +99.8           69.5 ps                         66.5 ps
======  =========  ==============  ==============================  ======================

This confirms the review's reading.
At the code that lands the frequency, 8, 2, 3 leaves 2.5 to 10 times less phase than 8, 1, 3.
The two directions differ because the band curves are not straight, so Kvco at the two lock voltages (0.63 V and 0.48 V) is not the same.

Closed loop at the trimmed codes
--------------------------------

In operation the PFD and pump keep running through the pulses, and the logic trims the code.
``stophop/trim.py`` runs the logic's rule on the model, from the logic's seed of (−111, +111).
The run folder holds ``trim-8-2-3.txt`` and ``trim-8-1-3.txt`` (``python3 -m stophop.trim --widths 8 2 3 --sweep 15`` and the same for 8 1 3), with the best code of a sweep of 15 LSB either side of the trimmed code.

======  =========  ===============================  ===============================
Widths  Step to    Trimmed code, phase after,       Best code, phase after,
                   settling                         settling
======  =========  ===============================  ===============================
8 2 3   3.1 GHz    −89, −7.9 ps, 1.41 µs            −98, 80.6 ps, 0.53 µs
8 2 3   3.0 GHz    +111, −134.9 ps, 1.40 µs         +96, −17.2 ps, 0.49 µs
8 1 3   3.1 GHz    −94, −10.8 ps, 1.03 µs           −97, 15.7 ps, 0.48 µs
8 1 3   3.0 GHz    +111, −79.9 ps, 1.46 µs          +96, 26.7 ps, 0.38 µs
======  =========  ===============================  ===============================

Every case meets the 2 µs limit of the specification, and none of the trimmed ones reaches the 1 µs stretch row.
The trim stops at the seed in the step to 3.0 GHz for both sets, which the note on the trim's saturated count explains.

With the loop closed the advantage of 8, 2, 3 does not show.
The pump answers the phase that builds up during the 130 ns of pulses, and at a 1 MHz crossover that moves the phase at the end of the pulses by up to about 80 ps, more than the difference between the two sets.
At the best codes 8, 1, 3 leaves 16 and 27 ps and 8, 2, 3 leaves 81 and −17 ps, and 8, 1, 3 settles slightly faster in both directions.
This phase matters because the trim's count follows the sign of the phase over its window, so the trim ends where that phase turns.
That is 9 LSB from the best code for 8, 2, 3 to 3.1 GHz and 3 LSB for 8, 1, 3.

Other widths
------------

``grid.txt`` in the same folder repeats the check for a first pulse of 8 and every gap from 0 to 3 and second pulse from 2 to 4 (``grid.py``).
The sets that settle fastest at their best codes are below.

======  =========================  =========================  =======================
Widths  Best code to 3.1 GHz       Best code to 3.0 GHz       Trimmed, logic's rule
======  =========================  =========================  =======================
8 0 3   −96, −49 ps, 0.23 µs       +100, 46 ps, 0.35 µs       0.35 and 1.51 µs
8 3 2   −81, −56 ps, 0.30 µs       +82, 73 ps, 0.42 µs        0.31 and 1.99 µs
8 2 2   −82, −86 ps, 0.37 µs       +82, 106 ps, 0.47 µs       0.42 and 2.00 µs
8 1 3   −97, 16 ps, 0.48 µs        +96, 27 ps, 0.38 µs        1.03 and 1.46 µs
8 2 3   −98, 81 ps, 0.53 µs        +96, −17 ps, 0.49 µs       1.41 and 1.40 µs
======  =========================  =========================  =======================

A second pulse of 4 cycles settles in 0.56 µs or more at its best code and leaves 114 to 356 ps.
At typical the model does not confirm 8, 2, 3 as the better set for the closed loop.
The trimmed settling is set by the trim's two errors more than by the widths, so the widths are best chosen again, with the model bench at all three corners, once the trim is mended.
