CI run time, attempt 2: a shorter path through the loop bench
=============================================================

Aim: the specification's 30 minutes for a whole CI run.

Change
------

The loop bench's longest path was the calibration's held runs one after
another, the boost turn-on decks one after another, then the rate step. The
two held runs of a band ran side by side, the band search started at the
band where it ends at typical, the turn-on decks ran side by side, and the
crossings configuration ran beside the main one (the note CPU time of the
transistor loop, Shorter path through the bench). No figure moved.

Runs
----

=========  ================  =========================================
Commit     Whole CI          Main rows, faults
=========  ================  =========================================
043ed65    70 minutes        before the change, hand runs beside it
12211e1    61 minutes 15 s   2797 s, 469 s
ce1cda5    58 minutes 40 s   2951 s (crossings beside), 470 s
=========  ================  =========================================

Outcome
-------

The run is bound by CPU, with the cores busy about seven in eight of the
time, so a shorter path alone could not bring it near 30 minutes. The loop
benches took 3859 to 4291 s of CPU a corner.
