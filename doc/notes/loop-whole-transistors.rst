Model against the whole transistor loop
=======================================

CI judges the loop on the specification's two runs: settling runs whose oscillator and divider are behavioural, and ten reference cycles of the whole transistor loop at each rate. The model is compared with both. This note records how the model starts from a whole-transistor run, what the bank switch does to the rate step, and how far the model follows the whole transistor loop at each corner.

The model's start in the first cycles
-------------------------------------

The model used to start one reference period before the first compared edge, from the transistor run's own filter state there, on the grounds that the pump is idle until the first PFD edge after the enable. On the ten whole-transistor cycles at tt it then ran about 1.2 MHz fast, and phase_step_pct against them came out at 24.9% and 28.0% for the two rates, where the settling runs gave 6.7%.

The cause is the first enabled cycle. The tank's start-up leaves vcp about 6.6 mV above ser at tt (the note Oscillator start-up charge on the loop filter). In the first cycle with the pump on, vcp drops by about 17 mV in the transistor run, more than that cycle's phase error gives, and the start-up offset goes with it. The model took the offset as charge on the shunt capacitance and kept it, so it ran fast from the first cycle on.

The model now starts 1 ns after the first compared edge, past that cycle's pump pulses, from the run's own vcp, ser and vtune there, and its first edge is the run's second. Against the same ten cycles at tt this gave 5.9% and 10.9% (offline, on the waveforms of a hand run). The settling runs start from a filter at the lock voltage with no start-up charge, and take the same start so that both comparisons are made alike.

=======  ==========================  ==========================  =================================
Corner   Against the settling runs   Against the ten cycles      Run
=======  ==========================  ==========================  =================================
tt       9.3%, 7.2%                   5.9%, 10.9%                    hand run of the loop bench, ``loop-tt``
slow     12.4%, 12.4%                 15.3%, 16.9%                  hand run of the loop bench, ``loop-slow``
fast     13.0%, 5.8%                 3.0%, 1.2%                  hand run of the loop bench, ``loop-fast``
=======  ==========================  ==========================  =================================

Each cell gives phase_step_pct for 3.0 and 3.1 GHz. The loop bench prints both comparisons and the worse of them as phase_step_pct.

The rate step on whole transistors
----------------------------------

At the rate write the bank moves to the new band, and the tank overshoots it before it settles. The bank-step bench (``stophop/bankstep.py``, the oscillator with its supply, bias, loads and a free loop filter) measures the offset from the settled frequency against time after the switch. At the step's bands and lock voltage it gave a largest offset of 78.1 MHz at tt (band 4 to 2 at 0.447 V), 100.6 MHz at slow (band 4 to 2 at 0.622 V) and 49.4 MHz at fast (band 5 to 3 at 0.518 V). The whole transistor rate step gives this table to the model.

The step runs with stophop_ctrl in the deck through d_cosim, warm-started, after a short run to the enable that sets the filter start and the reference phase. We tried the step from the calibrated preset alone, without that run. The logic holds its reset band 0 for the first 60 ns, where the held runs had the calibrated band, and at tt the loop reached the enable with a phase error of 1.9 ns. It then pumped vcp down to 0.08 V before the write, outside the model's tuning curves, so the short run stays.

The hand runs compared each step over the first 200 ns after the write (loop bench, schematic, run folders as above). The behavioural step is CI's.

=======  ======  =================  =========================  ==========================================
Corner   Codes   Behavioural step   Whole transistor step      Whole transistor step in detail
=======  ======  =================  =========================  ==========================================
tt       +31     13.4%              113.7%                     not in lock at the write (below)
slow     -9      28.1%              24.8%                      1.39 MHz of 5.63 MHz, in the switch's cycle
fast     +68     14.3%              117.1%                     not in lock at the write (below)
=======  ======  =================  =========================  ==========================================

At slow the whole transistor step started in lock (2998.8 MHz over the cycle before the write, -93 ps at the write), and the model followed it within 0.4 MHz after the switch's own cycle, where the transistors averaged 3163.8 MHz and the model 3165.2 MHz.
At tt and fast the step never started in lock. In both runs the bank had settled on the step's first band (3000.4 and 3000.5 MHz) well before the enable, and the phase at the enable read +53 and +61 ps, yet vcp fell from 0.45 V to 0.07 V at tt, and from 0.52 V to 0.06 V at fast, within 25 ns of the enable, about as fast as the pump's full down current gives. The tank was then 47 and 58 MHz low over the cycle before the write, with +470 and +586 ps of phase, and after the write it settled about 60 MHz and 85 MHz short of 3.1 GHz while the model, started from that state, went to the target. The 113.7% and 117.1% are those of a deck that was not in lock. At slow vcp moved by 2 mV over the same cycles. The ten whole-transistor cycles at every corner, whose pump is enabled by the deck and not by the logic, do not show it, and the same fall of vcp to 0.08 V ended the step from the calibrated preset above.

The cause is the PFD's state at the release (the note PFD edge carried into
the pump enable). The divider runs from the deck's start and gives its first
edge at 1.2 ns, before ref's first edge, so the dn flop is set with no ref
edge to pair. From then on the PFD pairs each ref edge with the div edge
before it. In the logic's reset band 0 (3.19 GHz) div gains about 0.59 ns a
cycle, and by the enable it sits about 31 ps after ref. That edge now lands
in the reset that ref's edge starts, and the holding flop keeps it and sets
dn again as the reset ends, so dn is on for 9.56 ns of every 10 ns and the
PFD reads div almost a whole period early. With the pump enabled, the full
down current takes vcp down.

The transient's cause lies in the bank switch (the note Rate-step agreement missed at the bank switch). A bit that turns on finds its switch's source and drain at vreg, held there through about 40 kohm while it was off, and the switch conducts only as those nodes discharge through that resistor, a time constant of about 10 ns. The trim's one code per direction can cancel the kick's frequency or its phase but not both. A small pull-down on each switch node, gated by the bit, would take those nodes to ground within a nanosecond at the cost of a little junction capacitance on the bank. That change to the oscillator moves every calibration and is not made yet.

make loop-transistors at tt
---------------------------

``make loop-transistors`` at tt (build/hand/loop-transistors-tt, schematic,
4218 s of wall time and 9175 s of CPU with other runs on the machine) gave
the figures below, beside CI ce180d0's from the same blocks. It has not been
run at slow or fast on these blocks.

=============================  =======================  ==========================
Figure                         Whole transistor loop    CI ce180d0
=============================  =======================  ==========================
settle_ratio (3.0, 3.1 GHz)    0.062, 0.098             0.068, 0.042
frequency error (ppm)          +17.0, +16.0             -6.4, -19.5
static offset (ps)             +6.7, +10.3              -6.9, -4.7
phase_step_pct, settling run   7.8%, 15.3%              9.3%, 7.2%
phase_step_pct, ten cycles     5.9%, 10.9%              5.9%, 10.9%
rate_step_pct                  113.7%                   13.5% (behavioural step)
=============================  =======================  ==========================

The lock rows and the phase step hold on the whole transistor loop at tt.
The rate step is that of a deck that was not in lock at the write, for the
reason above.

What CI runs
------------

The whole transistor step repeats its start run's 190 ns before the 200 ns that it compares, and with the start run it took 4972 to 6201 s of CPU a corner while the three corners shared the machine. It would add about an hour a corner to CI (the note CPU time of the transistor loop), so the loop bench keeps the behavioural step, and the whole transistor step runs in ``make loop-transistors``, over 500 ns after the write. agreement_rate stands in the pending list with both figures. ``make loop-transistors`` has not yet been recorded at the three corners on these blocks.
