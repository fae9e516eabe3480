Deck limits in seconds on a loaded machine
==========================================

The clean-clone CI run of 7d63102 failed where the run of ce1cda5, on the
same benches, had passed. At tt and slow the model bench stopped with
``push_divider: ngspice timed out after 1200 s``, so bandwidth,
phase_margin, the settling rows and supply_jitter got no value at those
corners, and the planted fault zero_resistor could not be judged. The
divider pushing deck is three transients of 36 ns at a 10 ps step, about
3,600 accepted points each. In that run the machine's load average was 13
to 32 on its 8 cores whenever it was read (the crossings configuration ran
beside the main one), the whole run used 565 CPU minutes
against 415 for ce1cda5, and the deck's first two transients took 9 and 7
minutes of wall time, so the third one ran past the 20 minutes.

Cause: every ngspice run of the benches had a limit in seconds of wall
time (1200 s for the pushing decks, 3600 s by default, six hours for the
loop decks). A limit in seconds measures the machine's load as much as the
deck, so the same deck passes on one run and stops on the next. The PFD
bench's lock deck took 33 to 34 minutes at each corner in the same run,
against its default limit of 60.

Fix: every analysis of a deck now stops after a count of accepted time
points, set by ``bench.limited`` as the first command of the deck's
.control block (``stop after N``): ten times the points that its longest
transient takes at its largest step, and at least 10,000. Over the 254
decks of the failed run whose logs gave their data rows, the most any deck
took was 1.34 times those points (the loop's rate step at fast), so a deck
that meets the limit is stuck, not slow. ngspice reports a run stopped so
as "simulation interrupted" and exits 0, and ``bench.failure`` names it.
Operating points are already bounded by ngspice's iteration counts. The
Icarus reset test ends at its own ``$finish`` after a fixed count of clock
cycles, and its limit in seconds is gone too. The only limits in seconds
left are signoff's own time-outs for whole benches.

Tests (``tests/test_bench.py``): the limit of known transients in both
orders, with and without TMAX; a garbled transient and a deck without a
.control block refused; the stop placed first in the .control block; a
real ngspice run of an RC deck that meets a limit of 500 points fails,
and the same deck under the full limit runs to its end.

Result: the model bench at tt alone (``signoff sim`` into
``build/integrator/pl-model-tt``, schematic, pushing decks from their own
operating point) printed the same figures as the clean-clone CI run of
e294fe9: bandwidth 0.8656 to 1.0984 MHz, phase margin 60.39 deg, settle_pulsed
0.44 us, settle_fallback 1.92 us and supply_jitter 8.736 ps at worst, with
the divider path at 4.13 ps. The push_divider deck carried ``stop after
36000``.

The limit leaves the numbers alone: the loop bench's free30_behave and
settle30 decks at fast, rerun from the folder of the clean-clone CI of
e294fe9 once as written and once with the stop line taken out, wrote waves
byte for byte equal to each other and to the CI run's own. That CI run
passed with every figure of the README's table.
