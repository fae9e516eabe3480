Boost sweep convergence
=======================

The boost currents come from one DC sweep of the code for each direction, with the eight bit levels made from the swept value by B sources.
In the first version each bit jumped between 0 and vdd from one sweep point to the next.
At about half the codes Newton then did not converge from the previous point, and ngspice fell back to gmin stepping, so the three sweeps took 190 s of CPU at tt.
About 50 codes of each direction, most of them above code 119, also ended up to 0.07 % (0.13 LSB) away from an operating point converged with tight tolerances.

Each bit now ramps linearly from its level at one code to its level at the next over eight sweep points, and the bench keeps only the points on whole codes.
The step is 1/8, so the swept value lands exactly on every code and the levels there are exactly 0 or vdd.
Newton converges at every point, the sweeps take 22 s, and at codes 168 and 240 the currents agree with the tightly converged operating point to nine significant digits.

With the current-steering boost DAC the sweep fell into gmin stepping at about every code again, so the fit no longer sweeps the code.
It runs operating points at code 0, at each bit alone and at codes 85, 170 and 255, and sums the bits (the note Boost DAC turn-on).
