CPU time of the transistor loop
===============================

The loop bench was timed on its first run, before anything else was planned around it. The whole transistor loop holds 343 MOS devices and about 140 kit resistors and capacitors. At a 6 ps maximum step (over 50 steps a cycle at 3.1 GHz) the 500 ns closed-loop run takes about 89,000 time points, close to the 78,000 that the plan estimated. On one thread that is about 2.5 s of CPU for each ns of simulated time.

The table gives the CPU seconds that ngspice reported for each rate in the clean-clone CI run, with all three corners and the vco and pfd benches sharing the 8 cores (nine simulations at once).

======  ====  ====================  ======================  =====================
Corner  N     Closed loop, 500 ns   Held runs (count)       Wall time of the rate
======  ====  ====================  ======================  =====================
tt      30    1231 s                527 s (4)               29 min
tt      31    1266 s                548 s (4)               30 min
slow    30    1197 s                719 s (6)               32 min
slow    31    1199 s                686 s (6)               32 min
fast    30    1282 s                702 s (6)               34 min
fast    31    1266 s                716 s (6)               34 min
======  ====  ====================  ======================  =====================

The held runs are the tuning-curve and preset runs of 41 ns each. Two of them are spent at the slow and fast corners to move to the band that the search would pick. The fast corner runs on the default solver because its operating point needs .nodeset hints (``doc/notes/loop-fast-operating-point.rst``).

The whole CI run took 36 minutes, over its 30-minute aim and well inside its 120 minutes. The transistor rate step (``make step``) is 1.3 us of simulated time and took 56 minutes at typical, so it stays outside CI.
