Supply jitter, attempt 3: a regulated rail for the prescaler and counter
========================================================================

With the bandgap bias, the replica-driven regulator and the oscillator's
fixed capacitance off vreg, the model bench gave 18.0 ps at typical and
29.6 ps at slow, of which the divider path gave 13.6 and 22.8 ps (clean-clone
CI run of 017c820). The
feedback edge less the PFD's reference path fell by 641 ps/V at typical and
1055 ps/V at slow, three quarters of it in the prescaler's CMOS stages and
most of the rest in the counter.

Change
------

The prescaler and the counter moved to vdiv, a 1.04 V rail from a cell of
their own with the regulator's replica-driven loop. A 600u PMOS pass device
has its gate driven through a cascoded replica, the divider sets vdiv to 2.08
times vref, and the output holds 1 nF of gate oxide behind 2 ohm with a
9.6 pF MIM directly on the rail for the latches' current pulses. The cascode
is 9u rather than the regulator's 20u, so the replica runs at the density of
its diode at half the regulator's load (45.5 dB at typical against 29.7 dB at
20u). The PFD and the pump stay on vdd, and div enters the PFD at the rail's
swing. The prescaler's iref is sourced from the rail at 1.25 times iref_div,
and its common clock drop is cut from 350 to 150 ohm for headroom. The level
is set by headroom against speed: on an ideal rail the divider still divided
by 31 at 3.1 GHz at 1.03 V at ss and -40 C, and gave 32 at 1.02 V, and at
1.06 V the typical operating point of the whole top did not converge. The
divider deck of the pushing measurement builds the same rail and holds the
counter in state zero during its operating point, because one supply level
otherwise started the counter in another state (+418.5 ps/V at fast,
build/divrail/slope-fast).

Runs
----

Slope of the feedback edge less the reference path against vdd, schematic,
pushing measurement's divider deck with the real bias.

========  ===========  ===========  =============================
Corner    Before       Rail         Run folder
========  ===========  ===========  =============================
tt        -641 ps/V    +59.0 ps/V   build/divrail/slope2-tt
slow      -1055 ps/V   +83.8 ps/V   build/divrail/slope-slow
fast      -347 ps/V    +45.2 ps/V   build/divrail/slope2-fast
========  ===========  ===========  =============================

The slow run predates the counter hold, and its three levels lie on one line
(83.9 and 83.7 ps/V between neighbours). At typical, holding one block at a
time on a fixed supply gave +52.4 ps/V in all, with shares of -8.7 ps/V for
the rail, +56.6 for the PFD and +4.4 for the bias cell (build/divrail/split-tt,
before the prescaler's current was raised). What is left is the PFD's own
share, which was +54 ps/V before.

The rail's own rejection from 0.1 to 10 MHz, worst case, with a 320 ohm load
(build/divrail/rail-CORNER, schematic):

==========================  ========  ===============  ========
                            tt        slow             fast
==========================  ========  ===============  ========
rail alone                  46.8 dB   24.4 dB (10 MHz)  40.5 dB
with the ripple on vref     35.2 dB   24.2 dB          31.4 dB
==========================  ========  ===============  ========

At slow only 85 mV is left across the pass device, and a gate capacitor,
twice the output capacitance or a larger pass device did not raise the
rejection at 10 MHz. The divider's own switching leaves 1.3 to 2.1 mV peak
to peak on the rail. The hand divider deck with the rail divided exactly by
30 and 31 at 3.0 and 3.1 GHz at tt, slow, fast and the four crossings
(build/divrail/div-CORNER), with a margin of only 62 ps on mc at slow. The
rail draws 2.94 mA at typical against 2.72 mA for the prescaler and counter
on vdd.

Scaling each corner's divider path by the ratio of the slopes gives about
1.3 ps at typical and 1.8 ps at slow, against 13.6 and 22.8 ps. This is a
scaled estimate, not a run of the model bench. The model bench at typical
did not finish within its 20 minutes while other benches shared the cores
(build/divrail/model-tt), so the supply_jitter row was not measured with the
rail. The loop bench at fast found its operating points and locked with the
rail in the top (build/divrail/loop-fast, schematic), with no cycle
miscounted, the error brought to 0.67 and 0.64 of its start and 22.5 mW.

Outcome
-------

The divider path is inside the 100 ps/V target at every corner, and near the
50 ps/V aim at typical and fast. The row is still out of reach. With the
same bias, regulator and oscillator and the divider on vdd, the oscillator's
own vdd path gave 6.6 ps at slow, beside 2.3 ps from the varactor and 1.2 ps
from its bias (model bench in the clean-clone CI run of 017c820), so the slow
corner misses 5 ps even with the divider path at zero. The rail also rejects
only 24 dB at 10 MHz at slow, and the model's divider fit still runs the
prescaler and counter on vdd. The rail is therefore not in this release's top
level, and its netlist is not in the repository. The next step is the
oscillator's own supply paths, then the rail's rejection at low headroom.
