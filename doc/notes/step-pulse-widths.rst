Pulse widths for one boost current
==================================

The plan's pulses are 8, 2 and 2 reference cycles (first pulse, gap, second pulse), and the register block holds one boost magnitude for each direction, so both pulses of a step run at the same current. The two-pulse condition of the thesis (Integrated RF Building Blocks for Base Station Applications, section 5.5, equations (42) and (43)) asks for two things at once: the second pulse must take back exactly the overshoot that the first pulse put on C1, and the phase built up while the frequency ramps through the pulses and the gap must come back to zero.

With one current I, pulse widths T1 and T2 and a step of V on C1, the overshoot is V T2 / (T1 - T2). The phase is zero when the overshoot is V T1 / (T1 + 2 Tg + T2), where Tg is the gap. Both hold when

    T2^2 + 2 (T1 + Tg) T2 - T1^2 = 0.

For T1 = 8 and Tg = 2 this gives T2 = 2.8 cycles, and 8, 2, 2 leaves the second pulse a third short. For T1 = 8 and Tg = 1 it gives T2 = 3.04, so we use 8, 1 and 3 cycles, whose overshoot is within 3% of the one that zeroes the phase. The pulsed step bench (``benches/step.py``) uses these widths and sets the code from the step in lock voltage that its own held runs measure.

The behavioural loop showed the same thing from the other side. With 8, 2 and 2 at the code whose first pulse alone moves C1 by the step, it settled in 1.55 us, and a code 24% larger, found by a sweep, settled in 0.77 us (``benches/hand/loop_behavioural.sp``, typical).
