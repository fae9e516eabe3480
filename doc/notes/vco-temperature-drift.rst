Lock voltage drift over temperature at a fixed bank code
========================================================

A bank code is found once, at whatever temperature the part starts, and is then held while the die warms or cools. We checked how far the lock voltage moves over the whole range with the codes held. The tuning curves of bands 1 to 6 were run with the vco bench's decks (typical models, schematic, prescaler and buffer on the tank, vvar held at 0.90 V) at -40 C and at 105 C.

=====  ======  ==========================  ==========================
Rate   Band    Lock voltage at -40 C (V)   Lock voltage at 105 C (V)
=====  ======  ==========================  ==========================
3.0    5       0.627                       0.660
3.1    2       0.479                       0.508
=====  ======  ==========================  ==========================

At vmid, band 5 is the nearest to 3.0 GHz and band 2 the nearest to 3.1 GHz at both temperatures, so a search at either end stores the same codes. The lock voltage moves by 33 mV and 29 mV over the 145 C span and stays at least 0.14 V inside the 0.30 to 0.80 V window. The rise of the lock voltage with temperature is the fall of the tank frequency, about 4 MHz over the range, which the loop makes up with vtune.

This covers the typical process only. The same check at the slow and fast process corners, with bands placed at their worst, has not been run.
