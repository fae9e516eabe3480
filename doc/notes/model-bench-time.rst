Model bench run time
====================

CI runs the model bench six times, at three corners and again at three corners with the planted zero-resistor fault, beside the loop bench on the same 8 cores.
In a clean-clone CI run of release 0.2 one model bench took 23 minutes at tt and 1836 s of ngspice CPU.
Almost all of it was ngspice. The loop model itself (trim, steps and crossover) takes about 20 s.

Where the time went
-------------------

The table gives the seconds from each deck's start to its end in one run of the bench at tt on a quiet machine, with three or four ngspice runs at once as the bench starts them, so each figure is close to that run's CPU time.
Before is the bench of that CI run, run again in ``build/modelbench/old-tt``, and after is the present one in ``build/modelbench/signoff-model-tt``, both on the schematic netlists.

==================================  ===========  ==========  ==========================================
Deck                                Before       After       Change
==================================  ===========  ==========  ==========================================
tuning curves                       8 × 71 s     2 × 55 s    whole curves for the two chosen bands only
band frequencies at vmid            none         8 × 6 s     one point a band for the search
boost sweeps                        261 s        32 s        bit levels ramp between codes
PFD widths                          110 s        31 s        two reference edges in place of six
fit divider, pump, filter           39 s         41 s        unchanged
pushing divider delay               2 × 235 s    111 s       once a bench, 36 ns at a 10 ps step
pushing oscillator, four nodes      2 × 199 s    2 × 121 s   the middle level runs once for all nodes
pushing buffer and AC               2 × 8 s      6 s         buffer once a bench
==================================  ===========  ==========  ==========================================

The bench as a whole went from 739 s to 225 s of wall time and from 1851 s to 629 s of ngspice CPU.
The fit takes three ngspice at a time and the pushing delay decks a fourth beside it, because they need nothing from the fit, so the bench never runs more than four.

Why each figure holds
---------------------

The search needs each band's frequency at vmid and nothing else of the curves, and the loop runs only on the two chosen bands.
A point measured at vmid differs from the spline through the 50 mV grid by a few kHz, which moves a lock-range end by 0.1 mV at most (0.6913 to 0.6912 V at the top of the fast corner's N = 31 range) and leaves the bandwidth and margin there unchanged to the printed digit.

From the second reference edge on, the PFD widths repeat within 0.01 ps at every corner, so the run now ends half a period after that edge.

The boost sweep converges at every point now and agrees better with a tightly converged operating point than before (see Boost sweep convergence).

The tuning runs end at 10 ns instead of 11 ns, because the 26th rising crossing, the last one the frequency needs, comes by 9 ns in every band at every corner.

The pushing divider and buffer decks hold neither the band nor vtune, so one run serves both rates.
The divider delay is read in the cycle before the last whole one, so the deck ends at 36 ns instead of 46 ns and the delay is read one cycle earlier, within 1 ps of its later value.
A 10 ps step moves the delay's slope against vdd by at most 0.7 % from a 5 ps step and halves the deck's time.
Together the two moved the divider path of the supply jitter by at most 1.1 % (see Results).

Each oscillator deck steps one node by ±20 mV around its nominal level with every other node nominal, so the nominal run is the same circuit for all four nodes, and a least-squares slope through three symmetric levels does not depend on the middle one.

The plain and pulsed steps settle within 250 reference cycles at every corner and stay within 1 kHz of the new rate from cycle 500 on, so 1000 cycles give the same settling time as the 3000 and 1500 cycles before.

Results
-------

Every printed figure of the present bench equals that of the CI run at each corner except the supply jitter, whose divider path moved with the shorter, coarser divider run.
Before is the CI run at every corner, where eight benches shared the machine, and the run in ``build/modelbench/old-tt`` at tt.
After is one run at each corner in ``build/modelbench/signoff-model-CORNER``, taken one corner at a time.

==================================  =================  =================  =================
Figure                              tt                 slow               fast
==================================  =================  =================  =================
supply_jitter_ps, N = 30            22.573 to 22.530   32.526 to 32.253   14.724 to 14.715
supply_jitter_ps, N = 31            19.821 to 19.779   31.972 to 31.701   13.807 to 13.799
supply_jitter_divider_ps, N = 30    15.353 to 15.308   25.130 to 24.857   8.416 to 8.406
supply_jitter_divider_ps, N = 31    15.168 to 15.124   25.103 to 24.830   8.329 to 8.319
bench wall time, CI before          1399 s             1426 s             1752 s
ngspice CPU, CI before              1836 s             1733 s             2142 s
bench wall time, quiet before       739 s
ngspice CPU, quiet before           1851 s
bench wall time, after              225 s              198 s              344 s
ngspice CPU, after                  629 s              513 s              769 s
==================================  =================  =================  =================

The divider path fell by 0.3 % at tt, 1.1 % at slow and 0.1 % at fast, and every other path is unchanged to the printed digit.
A second run at tt with the same figures (``build/modelbench/signoff-model-tt-final``) took 184 s and 499 s of ngspice CPU, so the CPU time moves by about a fifth with whatever else the machine runs.
At fast the counter finds no operating point with the real bias, so the divider deck fails and runs again with the bias stand-in, and that run shared the machine with a loop bench.
The loop model's own Python time fell from about 20 s to about 6 s with the shorter steps.

The divider's middle level
--------------------------

Each divider start now runs only the two outer levels, the nominal vdd ± 20 mV, each in a deck of its own.
A least-squares slope through three levels placed symmetrically about the nominal does not depend on the middle one, so the slope is the difference of the two delays over 40 mV and equals the three-level fit.
Each level's cycle spread and the span between the levels are checked as before, and the oscillator and buffer decks keep their three levels.

Before is a run at tt of the bench with three divider levels in the hand run folder ``divider/base-tt`` and after is the present one in ``divider/after-tt``, both on the drawn pump's extraction and the other cells' schematics, taken one after the other while the machine ran other benches at a load of 10 to 17.

==============================  ============  ============
Figure                          Before        After
==============================  ============  ============
divider level decks             6 × 100 s     4 × 105 s
ngspice CPU, divider levels     599 s         419 s
ngspice CPU, whole bench        2221 s        1958 s
CPU of every child process      2400 s        2121 s
bench wall time                 700 s         709 s
==============================  ============  ============

Every printed figure is the same in both runs to the last digit, both divider slopes included (-625.9 ps/V), and the outer levels' wave files are identical byte for byte.
Unrounded, the two-level slope differs from the three-level fit by 2e-15 of its value.
The wall time does not fall, because the divider decks run beside the fit and end before it does.
