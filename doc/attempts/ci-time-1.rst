CI run time, attempt 1: behavioural settling runs and rate step
===============================================================

Aim: the specification's 30 minutes for a whole CI run.

Change
------

The loop bench ran the whole transistor loop for everything it printed: the
calibration, two 500 ns lock runs and the rate step with the logic in the
deck. Its clean-clone CI did not finish within two hours. The settling runs
and the rate step moved to the behavioural oscillator and divider fitted to
the same corner's transistor calibration, with ten reference cycles of the
whole transistor loop at each rate in place of the lock runs, as the
specification allows where the closed transistor loop takes over 30 minutes
a corner (the note CI over its two hours).

Run
---

Clean-clone CI of commit 4f31995: 34 minutes (5 for the crossings, 23 for the
main configuration's benches and 6 for the two planted faults).

Outcome
-------

Four minutes over the aim. The blocks then grew (the bank driver and its
pull-downs, the current-steering boost DAC, the holding PFD flops), the whole
transistor step from the preset came back into CI for the model comparison,
and the pump's extraction and its own configuration were added, so the same
bench structure later took 58 to 118 minutes.
