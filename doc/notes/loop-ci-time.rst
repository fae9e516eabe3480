CI over its two hours
=====================

The clean-clone CI of the release 0.2 loop bench did not finish within CI's limit of two hours. Each corner's loop bench ran the whole transistor loop for everything it printed: the calibration, two 500 ns lock runs, and the rate step with the logic in the deck, which was a 190 ns start run followed by a 687 ns step run. At tt on a loaded machine that took 55 minutes, with the rate step alone at 40. All three corners ran at once beside three model benches of 23 minutes each, and the planted fault zero_resistor then ran the model bench again at every corner. Every run was slowed by the others on the 8 cores.

Fix
---

The specification allows two runs in place of a closed transistor loop that would take over 30 minutes a corner, and the loop bench now uses them:

* the settling runs at 3.0 and 3.1 GHz (50 reference cycles from a 100 ps phase error) and the rate step with stophop_ctrl in the deck run with the behavioural oscillator and 30/31 divider of ``stophop/behave.py``. Its band curves and divider delay come from the same corner's transistor calibration, and the bias, PFD, charge pump and loop filter stay on transistors (Behavioural oscillator and divider),
* ten reference cycles of the whole transistor loop at each rate, started in lock from the calibrated preset with the same 100 ps error, show the divide count, a correction of the right sign and the supply power.

The transistor calibration is unchanged, since both runs need its band and lock voltage. The behavioural runs take a 20 ps maximum step and the default solver, because KLU stopped the behavioural rate step at the warm start's bank switch with "timestep too small" on a supply branch.

The model bench was cut to about a third of its CPU time at the same figures (Model bench run time).

The whole transistor loop stays available as ``make loop-transistors`` (``benches/loop_transistors.py``), which runs the settling runs and the rate step of this bench on transistors, about an hour at one corner.

Result
------

One loop bench at tt alone (``signoff sim`` into ``build/integrator/loop-tt``, schematic with the behavioural oscillator and divider where stated) took 551 s of wall time, with both calibrations done after 223 s, and 1314 s of CPU for all its child processes:

=============================================  ==============  ==============
Run                                            Simulated       Analysis time
=============================================  ==============  ==============
calibration, seven held runs on transistors    7 × 41 ns       52 to 57 s each
transistor check N=30 and N=31                 131 ns each     157 and 161 s
behavioural free runs for the phase preset     41 ns each      8 and 10 s
behavioural settling N=30 and N=31             531 ns each     113 and 106 s
behavioural rate step, start and step runs     161 + 688 ns    239 s
=============================================  ==============  ==============

At slow and fast the same bench took 740 and 837 s, with more held runs for the band choice (``build/integrator/loop-slow`` and ``loop-fast``).

The whole ``.ci/run`` of a clean clone of commit 4f31995 then took 34 minutes: 5 for the crossings, 23 for the stophop benches (the loop bench 15 to 19 minutes a corner and the model bench 6 to 10, all corners at once) and 6 for the two planted faults. That is inside CI's limit and still over the specification's aim of 30 minutes.

