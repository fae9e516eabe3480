CI run time, attempt 3: slots, critical decks and a short fault bench
=====================================================================

Aim: the specification's 30 minutes for a whole CI run.

Change
------

With the pump drawn and extracted, its own configuration and the spur bench,
the clean-clone CI of 4382648 took 113 minutes 35 s. Every ngspice run now
waits for one of nine slots shared across the machine, because a deck took
about 15% more CPU with five runs a core than with one. The loop bench's
longest path (calibration, typical operating points and the whole transistor
step) keeps two slots of its own and normal priority while other decks run at
nice 5. The main run takes 30 jobs, so the loop benches start first. The
zero_resistor fault fails the margin bench's row at typical instead of
running the whole model bench again at every corner. The model bench's
divider runs its two outer supply levels only, and the spur bench its rates
side by side. None of this changed a figure (the note CPU time of the
transistor loop, Slots, critical decks and a short fault bench).

Runs
----

=========  ================  ==========================================
Commit     Whole CI          Main rows, faults
=========  ================  ==========================================
4382648    113 minutes 35 s  5053 s, 1731 s (before the change)
34ecbfe    94 minutes 15 s   5163 s, 492 s
b7515de    100 minutes 48 s  the same work, run alone on the machine
=========  ================  ==========================================

Outcome
-------

94 minutes is the best on the present blocks, about three times the aim. The
loop benches still take about 5,000 to 6,100 s of CPU a corner, two thirds of
it in whole transistor decks that each simulate the tank's 30 ns start-up
again, and the model benches end the main rows. Those decks are the
transistor checks and the whole transistor step that the model is compared
with, so the aim stays out of reach and the item stays in the pending list.
