CPU time of the transistor loop
===============================

The loop bench was timed on its first run, before anything else was planned around it. The whole transistor loop holds 343 MOS devices and about 140 kit resistors and capacitors. At a 6 ps maximum step (over 50 steps a cycle at 3.1 GHz) the 500 ns closed-loop run takes about 89,000 time points, close to the 78,000 that the plan estimated. On one thread that is about 2.5 s of CPU for each ns of simulated time.

Schedule
--------

Every transistor run of a corner is started as soon as its inputs exist, and nothing is simulated twice:

#. Both rates' calibrations (the held runs that pick the band and preset ser onto lock) run together, beside the model's block runs (pump currents, PFD widths, filter values and boost currents from ``stophop.fit``).
#. When both calibrations are done, both lock runs and the rate step with the logic in the deck start together.
#. The model comparison of each lock run follows in Python and simulates nothing.

So a corner keeps at most three ngspice runs busy. The model's tuning curve near lock comes from the held runs themselves, and its divider delay from the held run at the lock voltage, so no oscillator run is added for the model. Every transistor deck runs on the default solver, about a third slower than KLU, because KLU takes no .ic on some of the divider's nodes that the operating point holds (the note Operating point of the whole loop at the fast corner).

Release 0.1
-----------

The table gives the CPU seconds that ngspice reported for each rate in release 0.1's clean-clone CI run, with all three corners and the vco and pfd benches sharing the 8 cores (nine simulations at once). Each rate then ran its calibration and its lock run in one thread.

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

The held runs are the tuning-curve and preset runs of 41 ns each. Two of them are spent at the slow and fast corners to move to the band that the search would pick. The whole CI run took 36 minutes.

Release 0.2
-----------

The table gives one run of the whole loop bench at tt (``signoff sim`` into ``build/agreement/signoff-loop-tt``, schematic), with other benches of the project sharing the 8 cores. The times are ngspice's analysis times, which on a loaded machine follow the wall clock. The kernel counted 4835 s of CPU for all the bench's child processes together.

=============================================  ==============  ==============
Run                                            Simulated       Analysis time
=============================================  ==============  ==============
calibration N=30, six held runs (band 5 to 4)  6 × 41 ns       522 s
calibration N=31, three held runs              3 × 41 ns       326 s
block runs for the model, one after another    pump, PFD,      about 450 s
                                               filter, boost   (wall)
lock run N=30                                  500 ns          931 s
lock run N=31                                  500 ns          949 s
rate step, run to the enable                   190 ns          479 s
rate step                                      687 ns          2077 s
=============================================  ==============  ==============

Both calibrations were done after 528 s, both lock runs 16 minutes later, and the rate step ended the bench after 3093 s (52 minutes). The rate step sets the wall time. Its first run, up to the pump enable, sets the filter start and the reference phase, and its 190 ns are then simulated again at the head of the step run, which costs about 8 minutes a corner. The rate-31 calibration needed three held runs and waited 3 minutes for the rate-30 one, which moved band, but the lock runs end well before the rate step, so this does not move the wall time.

At 52 minutes a corner the loop bench alone is over the budget table's 30 minutes for the transistor loop and close to its 60 minutes for the whole of CI. The three corners run at once on 8 cores with three ngspice runs each, so CI will see about an hour for this bench.

That estimate held only for one corner on a quiet machine. In CI the whole run passed its two hours, and the loop bench's settling runs and rate step moved to the behavioural oscillator and divider, with ten transistor cycles in their place (CI over its two hours). The schedule above is now that of ``make loop-transistors``.

With the mended blocks
----------------------

Every transistor deck now runs on the default solver (the note Operating point of the whole loop at the fast corner), and the current-steering boost DAC adds 243 MOS devices to the loop (the charge pump holds 407 with its gates against 164 with release 0.2's DAC, both counted by ``tools/area.py``). A held run of the whole loop at 3.0 GHz at fast (free30_lock0) took 61 s of analysis time with release 0.2's DAC and 127 s with the steering DAC, both while other benches shared the cores, and 202 s inside a whole CI run. The loop bench took 22 to 28 minutes a corner while other benches shared the cores. In the clean-clone CI run of c7aa979 the model bench at tt and slow ran past its 20-minute time-out, and the run was stopped after 51 minutes with the loop bench at fast still calibrating. Every bench now has three times its own time-out (patience in ``signoff/stophop.toml``), and the whole CI no longer fits in 60 minutes. That stands in ``signoff/pending``.

Shorter path through the bench
------------------------------

A loop bench at fast (``build/steer/loop-fast``, schematic, 1687 s of wall
time while other benches shared the cores) spent its time on one path: the
N=31 calibration, six held runs of about 125 s one after another because the
search moved from band 2 to band 3, then four boost turn-on decks of about
60 s one after another, then the rate step's start run and step run
(120 and 505 s). The lock checks and settling runs ran beside that path.

Three changes shorten it without changing any figure:

* the two held runs of a band (vtune 0.50 and 0.60) are independent and now
  run side by side,
* the band search starts at the band that the bench's own search ended at on
  these blocks at each corner (``FIRST_BAND`` in ``benches/loop.py``); where
  the bank has moved since, the search moves as before and keeps the nearer
  of the bands it measured,
* the four boost turn-on decks of the rate step run side by side, and the
  bench's pool has room for the two checks, two settling runs and the rate
  step together.

The loop bench at tt with the first and third changes
(``build/integrator/p1-loop-tt``, schematic, run while a whole CI run shared
the machine) gave the same figures as before to the printed digit: power
19.044 mW, lock 0.0676, agreement_phase 6.64 %, agreement_rate 11.72 %,
static_offset 6.45 ps, correction 0.4842.

In the clean-clone CI of commit 12211e1, with all three changes, each
corner's band search took one pair of held runs, and the calibrations were
done after 924 to 1011 s of the loop bench's 2323 to 2640 s. The whole CI took
61 minutes 15 s with 414 minutes of CPU (crossings 337 s, main configuration's
rows 2797 s, planted faults 469 s), against 70 minutes for commit 043ed65 with
two hand runs sharing the machine. The cores were busy about seven in eight
of the time during the main rows, so the run is bound by CPU more than by
the order of the runs. The loop benches used 3859 to 4291 s of CPU a corner,
more than half of the whole, of which the two ten-cycle transistor checks,
the two behavioural settling runs and the rate step are each a fifth or more.

The crossings configuration now runs beside the main one (``make signoff``),
on the cores that the main one leaves idle, and prints after it.

In the clean-clone CI of commit ce1cda5 the main configuration's rows took
2951 s with the crossings beside them (1284 s for the crossings, against 337 s
alone), the planted faults 470 s, and the whole run 58 minutes 40 s with 415
minutes of CPU, within the 60 minutes planned by 80 s. Every figure was the
same as in the run of 12211e1. Since the run is bound by CPU, the margin is
thin: any bench that grows will take CI over the hour, and the next cut has to
come from CPU, most of all the loop bench's transistor decks.

The clean-clone CI of commit 7d63102, with the same benches as ce1cda5,
took 81 minutes 43 s with 565 minutes of CPU and failed: the model bench's
divider pushing deck ran past its limit in seconds at tt and slow (the note
Deck limits in seconds on a loaded machine). The loop bench at fast could
start only after 18 minutes, when the first vco bench ended, and its rate step
ended the main rows. With every deck limited by a count of points instead
(commit e294fe9), the clean-clone CI passed in 82 minutes 23 s with 568
minutes of CPU: the main configuration's rows took 4003 s with the
crossings beside them (1574 s), and the planted faults 809 s. The loop
benches took 3102 to 3674 s of wall time and 4994 to 5538 s of CPU each,
and the loop bench at fast again started after 15 minutes, when the first
vco bench ended. The hour planned for the whole CI is not held on every run
of the same work.

The clean-clone CI of commit 9e31f0e, with the PFD bench's slips and the
model's cold start added, passed in 47 minutes 31 s (main configuration's
rows 2295 s with the crossings beside them, planted faults 465 s). A clean-clone
CI of the PFD's holding flops, on a commit that did not land, took 61 minutes
(3652 s, main configuration's rows 2603 s, planted faults 953 s) and failed on
agreement_rate at slow, which was not yet in the pending list.

KLU on the whole loop
---------------------

KLU refuses an .ic on a node that has no element of its own in the matrix.
On the held run free30_lock1 at tt (hand runs, build/klu) we first dropped the
19 of its 118 .ic terms that sit on kit devices' inner nodes (the resistors'
thermal nodes and the capacitors' inner nodes), which KLU still refused, and
then tried each of the remaining divider terms alone. Only one was refused,
the prescaler's bias node ``xpre.bc``, which only kit resistors touch. With
those left out, and nothing else changed, KLU ran the 41 ns held run in
96.1 s of analysis time against 97.0 s for the default solver on the full
deck, with the divider's edges within 0.02 ps of each other. The 18% found at review came from a 12 ns run that held
only the filter and the tank. With the divider held as well the saving is
about 1%, so every transistor deck stays on the default solver, and the
divider's hold keeps ``xpre.bc``.

A whole transistor rate step does not fit in CI as it stands. At tt, slow
and fast by hand (loop bench, run folders ``loop-tt``, ``loop-slow`` and
``loop-fast``, all three corners and a model bench sharing the 8 cores), its
run to the enable took 2383 s of analysis time at tt for 190 ns, and the step
itself repeats those 190 ns before the 200 ns it compares. The start run and
the step together took 4972, 5531 and 6201 s of CPU at tt, slow and fast, and
the loop bench 10789, 10314 and 11627 s, so the step alone would add about an
hour a corner. The loop bench keeps the behavioural step
in CI, and the whole transistor step runs in ``make loop-transistors`` (the
note Model against the whole transistor loop). CI's behavioural step no
longer runs the four boost turn-on decks. Its model runs each pulse at the
code's DC current, and the turn-on is judged by the pump bench's own row.
Without the table rate_step_pct moved by about one point at each corner
(the attempt record Rate-step agreement, attempt 5), and at tt on commit
4b827b9 with the PFD enable it read 13.78% against 13.87% with the table
(hand runs ``loop-tt-nopulse`` and ``loop-tt-en``, schematic). The whole
transistor step in ``make loop-transistors`` still measures the turn-on.

A clean-clone CI of the divider's two starts, on a later commit that did
not land either, ran on a machine that the hand runs of the loop bench at tt
and fast shared for its first 20 minutes, with a load of
20 to 33 on the 8 cores for most of the run. The model bench, now with two
divider starts, ran past its 60 minutes at fast, and the pump bench past its
30 minutes at every corner, so their rows gave no value and the run failed after the
main rows' 6466 s. Every other row printed within its limit or as listed. The
model bench had taken 1107 s at fast by hand, on a shared machine, against its own 20
minutes, so its own time-out is now 30 minutes, and the pump bench's, whose
three runs all passed their 30 minutes there, 15 minutes.

The model bench's divider pushing decks now take one short run for both
divider starts and search the way it starts once (the note Divider pushing
deck from a running divider). By hand at fast, alone on the machine, the bench
took 9 minutes 20 s and 1557 s of CPU, with every figure as in the earlier
hand run.

Every deck that a bench runs through ``stophop.bench.ngspice`` now adds a
line to ``decks.csv`` in its run folder, with its simulated time, the time
points that ngspice accepted and the CPU seconds of that ngspice process.
``tools/deck_table.py`` makes the table of every deck of a sign-off run from
those records.

Two clean-clone CI runs of the blocks before the PFD enable, on commits that
did not land, passed in 82 minutes 25 s and 75 minutes 11 s alone on the
machine. The first took 3681 s for the main configuration's rows and 1129 s
for the planted faults, and its decks 23,470 s of CPU.

The clean-clone CI of commit 6c704ab, alone on the machine, passed in 58
minutes 25 s (SIGNOFF OPEN for the main configuration, SIGNOFF PASS for the
crossings). The main configuration's rows took 2357 s, with the crossings'
1068 s beside them, and the planted faults 1015 s. The loop benches took
2174, 2120 and 1765 s of wall time at tt, slow and fast, and ended the main
rows.

The note Decks of the clean-clone CI, as it stood for commit 6c704ab, lists every deck of
that run's main rows, generated by ``tools/deck_table.py``. Their ngspice
processes took about 15,000 s of CPU (250 minutes), and the loop bench 2680
to 2921 s a corner. The four boost turn-on decks left the loop bench, about
300 s a corner, but most of the drop came from the machine. Decks that did
not change at all took about a third less CPU than in the earlier run (the
pump bench 332 s at tt against 512 s, the vco bench 151 s against 212 s).
So the hour is held on this machine as it ran that day, with a margin of
under two minutes, and a slower day would lose it. The next cuts stay the
calibration's free runs (seven 41 ns whole-transistor runs a corner) and the
30 ns start-up that every whole-transistor deck simulates again before its
enable.

The same table for commit cbfd414 cannot be made, because the deck record
did not exist then and that run's folders are gone. The review gave 54 to 82
minutes and 376 to 568 CPU minutes for that work.

The clean-clone CI of commit 09c003d, with every figure the same, took 60
minutes 38 s (main rows 2490 s, planted faults 1013 s), so the hour is not
held on every run and ci-time stands in ``signoff/pending`` again.

The whole transistor step in CI
-------------------------------

CI's loop bench now also runs the whole transistor rate step from the
calibrated preset, 252 ns in one deck with no start run, and the bank-step
bench beside it (the note Model against the whole transistor loop, What CI
runs). The behavioural step lost its 161 ns start run and runs 551 ns in
place of 689 ns. By hand at tt (``build/hand/loop-tt2``, schematic, with a
model bench sharing the machine for part of it) the step took 775 s of CPU,
the bank-step bench 117 s and the behavioural step 342 s against 453 and
132 s for its step and start run before, and the loop bench 3819 s in all.

Three cuts came with it, none of which changes a figure:

* The model bench starts both rates' pushing decks as soon as the bands are
  known, beside the divider decks, and runs each divider level in a deck of
  its own from the same state. At tt by hand its wall time went from 349 to
  333 s while a loop bench shared the machine, with every figure the same to
  the printed digit (``build/hand/model-tt`` and ``model-tt-par``). Its
  longest path is now the snapshot and one divider level.
* At fast the divider's search starts at the stand-in (the note Divider
  pushing deck at fast), which saves about 230 s of CPU there.
* pytest runs beside the sign-off in ``make test``, on the cores that its
  benches leave idle, about two minutes of the run.

The clean-clone CI of commit 0912059 passed (rc=0, SIGNOFF OPEN for the main
configuration with 26 of 35 spec rows passing and the rest listed, SIGNOFF
PASS for the crossings, 3 of 3 planted faults caught) in 81 minutes 28 s:
the main configuration's rows took 3878 s with the crossings' 1713 s beside
them, and the planted faults 982 s. The decks of the main rows took
24,800 s of CPU (the note Decks of the clean-clone CI, as it stood for commit 0912059),
against about 15,000 s in the run of 6c704ab, and the loop benches
5090 to 5512 s each, against 2680 to 2921 s. Decks that did not change ran
about 40% longer on the CPU than in the run of 6c704ab (the pump bench 496
to 611 s against 332 to 368 s, the vco bench 201 to 212 s against 148 to
154 s), and the same decks in the loop bench took about 1.5 times their CPU
in the hand runs of that day (check31 at tt 589 s against 391 s). With more
ngspice runs than cores, each run gets less done for a second of CPU, so the
CPU grows with the load and not only with the decks.

Two things set the run's length. Signoff runs eight bench runs at a time, and
the loop bench at fast, the ninth, started only when the first vco bench
ended after 17 minutes, because the vco bench ran its eight bands one after
another on a loaded machine. The loop benches at tt and slow then took 62
and 60 minutes themselves, calibrating for 31 to 33 minutes of that while
the model benches' parallel decks shared the cores. At the CPU that the decks
took in this run, the main rows and the crossings beside them hold 27,200 s
(24,800 and 2,390 s) and the planted faults 6,380 s, which 8 cores cannot give
in under 57 and 13 minutes, so a run of this work at that load cannot come
under about 70 minutes whatever its order. The hour stays out of reach with the whole
transistor step in CI, and ci-time stays in ``signoff/pending``. The next cuts
have to come from the transistor decks themselves: the 30 ns start-up that
every whole transistor deck simulates again, and the calibration's held runs
(six to eight 41 ns runs a corner).

The clean-clone CI of commit c764313 ran the vco bench's bands side by side
and the model bench and the crossings at a lower priority. It passed (rc=0,
the same figures, 3 of 3 planted faults caught, SIGNOFF PASS for the
crossings) in 75 minutes 3 s: the main rows took 3648 s with the crossings'
3426 s beside them, and the planted faults 830 s. The loop bench at fast
started 3 minutes into the main rows instead of 17, and the loop benches took
3394 to 3515 s each, so the hour is still not held.

Snapshot of the running loop
----------------------------

Every transistor deck of the loop bench used to start the tank from a kick and
spend its first 30 ns on the start-up before the pump was enabled. The held runs
of the calibration (41 ns), the two ten-cycle checks and the whole transistor
step from the preset each paid for it. We tried one deck a corner,
``snapshot``, that runs the start-up once, with every later transistor deck of
the bench resuming its state.

The snapshot deck is a held run at 3.0 GHz in the band where the 3.0 GHz search
starts (``FIRST_BAND``), with the filter at 0.55 V, started as the old decks
were (the tank kick and the divider held at the typical solution). It runs
30 ns, finds the tank's zero crossing in the last 0.4 ns on a 1 ps grid, and
writes every node there. A later deck takes ``.ic`` on the oscillator, coil,
regulator, prescaler, counter and clock buffer from it, with its own filter
voltages on vcp, ser and vtune and its own band. The pump, PFD, filter, bias
and the bench's reference path are left to the deck's own operating point. A
bank bit that differs from the snapshot's band keeps its switch, pull-down,
pull-up and bias nodes out of the ``.ic``, so they start where the deck's own
bit holds them.

Two things had to be found on the way (hand runs at tt, ``build/hand/old-probe``
and ``build/hand/snap-probe``, schematic):

* The operating point takes each inductor as a short, so the coil's current at
  the restart is the voltage across its 1.9 Ω resistor, not the running current.
  From a tank peak, with the tank nodes held 0.88 V apart, the deck found an
  operating point with 2 × 10⁹ A in the inductors and stopped at its first time
  step. With the coil's inner nodes held as well, the inductors carried no
  current at all. The snapshot is therefore taken at a zero crossing, where the
  tank's energy sits in the coil, and each tank node is started at its coil's
  inner node with the inner nodes themselves left free. The operating point then
  gives each inductor its running current (−25.1 and +20.8 mA at typical, the
  same as the snapshot's) and the tank restarts at the snapshot's swing of
  0.882 V.
* With the bias block held too, the first time step failed on the bandgap's
  bipolar, so the bias is left to the operating point.

After the restart the varactors' rectified charge lifts vtune and vcp above ser
again (the note Oscillator start-up charge on the loop filter), faster than after
the kick. Resumed at 0.50 V from the snapshot's 0.55 V in band 4, vtune and vcp
stood 7.4 and 7.1 mV above ser 18 ns after the restart, against 8.1 and 7.3 mV
at the kicked deck's enable at 30 ns (``build/hand/loop-tt-before``, free30_4a).
At 8 ns they stood 11.8 and 8.8 mV above it. So the pump is enabled 18 ns after
the restart, which also leaves room for the logic's burst of the step from the
preset, and the held runs read the frequency from 6 ns to 29 ns and ser from
13 to 23 ns. A held run is then 29 ns in place of 41 ns, a check 12 ns shorter
and the step from the preset 12 ns shorter, against the 30 ns of the snapshot.

The held runs start from the snapshot in their own band, so both the 3.0 GHz
band (4, the snapshot's own) and the 3.1 GHz band (2, with bits 1 and 2
changed) were resumed in the recorded run below, and every operating point
converged at the first try.

Two loop benches at tt record the change, each alone of its kind on a
machine that other benches shared (a load of 12 to 40 on the 8 cores):
``build/hand/loop-tt-before`` on commit 6d760e4 with the kicked start, and
``build/hand/loop-tt-after`` on commit 1b1700f with the snapshot. Both ran
the bank cell of 6d760e4, without the pull-downs of the bank cell that came
later. Both are schematic runs.

The table gives every deck of both runs with its simulated time, accepted
time points and the CPU of its ngspice process (``decks.csv`` of each run
folder). The load fell from about 35 during the first run to about 12 at the
end of the second, and decks that did not change at all (the behavioural
settling runs and step, the bank-step deck) took about a fifth less CPU in
the second run, so the accepted points are the fairer measure. The resumed
transistor decks took 11% fewer points than the kicked ones, snapshot
included. Run again side by side at the same load, the free30_4a decks of
both folders took 121 s of CPU resumed against 167 s kicked. The bench's own children took 4636 s of CPU
against 5307 s.

==================  ===========  ======  =======  ==========  ======  =======
Deck                Before (ns)  Points  CPU (s)  After (ns)  Points  CPU (s)
==================  ===========  ======  =======  ==========  ======  =======
pump                op           0       18       op          0       21
typical_op30        op           59      20       op          59      29
typical_op31        op           59      20
pfd                 15.0         7527    58       15.0        7527    77
filter              op           0       0        op          0       0
varactor            op           0       1        op          0       1
boost               op           0       40       op          0       45
free30_4b           41.0         6905    137      29.0        4889    137
free30_4a           41.0         6899    142      29.0        4890    135
free31_2b           41.0         6901    138      29.0        4891    136
free31_2a           41.0         6897    142      29.0        4888    141
free30_lock0        41.0         6896    127      29.0        4887    121
free31_lock0        41.0         6897    126      29.0        4888    122
free30_lock1        41.0         6902    155      29.0        4887    135
free31_lock1        41.0         6897    160      29.0        4888    117
free31_behave       41.0         2574    34       41.0        2575    42
free30_behave       41.0         2560    35       41.0        2558    40
free30_step_behave  41.0         2560    36       41.0        2558    41
bankstep            250.0        41691   205      250.0       41691   160
settle30            531.1        34351   468      531.1       34323   401
settle31            531.1        34322   500      531.1       34395   403
ratestep            551.0        34289   534      551.0       34288   428
check31             132.2        22226   557      122.4       20571   454
check30             132.2        22226   556      122.4       20577   456
ratestep_preset     252.2        42543   1097     242.3       40892   866
snapshot                                          30.0        5053    129
all decks                        302181  5307                 286175  4635
==================  ===========  ======  =======  ==========  ======  =======

The figures that the bench prints:

=========================  ==============  ==============
Figure                     Kicked start    Snapshot
=========================  ==============  ==============
settle_ratio (N=30, N=31)  0.0595, 0.0370  0.0611, 0.0385
static_offset_ps           −6.10, −4.14    −6.25, −4.29
phase_step_settle_pct      9.04, 7.14      9.21, 7.30
phase_step_check_pct       6.01, 10.92     18.21, 24.60
correction_ratio           0.4709, 0.4840  0.3510, 0.3649
check_freq_error_ppm       −535, −522      −655, −642
count_error                0               0
power_mw                   19.059          19.067
rate_step_blocks_pct       15.56           15.26
rate_step_preset_pct       13.05           19.92
bands                      4, 2            4, 2
lock voltage (V)           0.4475, 0.4954  0.4433, 0.4909
=========================  ==============  ==============

The resumed held runs put the 3.0 GHz band 0.7 MHz higher than the kicked
ones at the same mean vtune (3.01179 GHz at 0.5087 V against 3.01112 GHz at
0.5094 V), so both lock voltages came out about 4 mV lower. In the kicked
runs the frequency still fell by about 1.2 MHz over the 29 ns window more than
vtune explains, and in the resumed runs, 30 ns further on, by about 0.2 MHz. The
behavioural figures, which rest on the calibration's curves, moved by a few
percent of themselves. The whole transistor figures did not hold:
phase_step_check_pct went from 6.0 and 10.9% to 18.2 and 24.6%,
correction_ratio from 0.48 to 0.36 and rate_step_preset_pct from 13.1 to
19.9%, with the step's worst cycle moving from 120 ns after the write to the
cycle of the bank switch. The cause has not been found.
One candidate is the bank's switch nodes, which in the resumed step carry
30 ns of the tank's swing while the bank-step bench that gives the model the
switch's transient starts its own from the operating point.

So the loop bench keeps the kicked start for its checks and for the step
from the preset, and with them for the calibration's held runs, whose
waveforms place those decks' reference edge and whose ser sets their preset.
Every deck of the bench therefore still starts from the kick. The snapshot's
reading and ``.ic`` writing (``snapshot_control``, ``read_resumed`` and a
``Resumed`` start in ``stophop.cosim``) are kept only in commit 1b1700f, the
bench that made the second run, because no bench calls them now. The
clean-clone CI was not run with either start, and the bank cell with
pull-downs and its driver came after both runs, so neither run covers them.

Clean-clone CI of commit fa0d360
--------------------------------

The clean-clone CI of commit fa0d360, with the bank cell's pull-downs and
driver, the bank bench, the per-direction bank tables and the model's tables
from rail to rail, was stopped after 83 minutes with its main rows not done.
The model bench at fast had waited over an hour on the fit's divider deck,
whose own operating point failed every stepping there, after which ngspice's
transient operating point ran on at about a fifth of a core. The divider deck
now starts from the held typical solution at every corner, which gives the
same delay at tt and slow as its own operating point (92.1 and 230.6 ps, hand
runs) and 332.6 ps at fast in 36 s of wall time.

The decks that did finish took about 30,000 s of CPU (``tools/deck_table.py``
on the run's folder):

=======  ==========  ==========  ==========
Bench    tt (s)      slow (s)    fast (s)
=======  ==========  ==========  ==========
loop     6187        6031        6454
model    2418        2276        (not done)
pfd      747         845         761
pump     458         469         505
vco      281         273         284
bank     92          88          110
=======  ==========  ==========  ==========

The loop benches took about 72 minutes of wall time each, against 3102 to
3674 s in the CI of e294fe9, and more CPU than the 5100 s a corner of the CI
of 0912059, because the whole loop now holds the bank driver and the bank
cell's pull-downs and pull-ups. The model benches at tt and slow took 71
minutes of wall time under nice 5. So the 70 minutes that the snapshot was
to bring are not held, and ci-time stays listed.

Clean-clone CI of commit 8951d80
--------------------------------

The landing CI of commit 8951d80, with the divider deck's held start, passed
in 98 minutes 9 s (5889 s). Its run folders are not kept, so its deck table
cannot be made.

A second clean-clone CI of the same commit ran while hand runs of the pump's
layout, the spur bench and the PFD shared the machine, with a load of 33 to 58
on the 8 cores. It failed after 111 minutes 51 s (6711 s). The main
configuration's rows took 5249 s and printed every figure, with only listed
rows missed, and the planted faults took 1440 s with 3 of 3 caught. The
crossings configuration failed, because its drift bench at ss_cold_low ran
past its 90 minutes: at nice 10 under that load each of its oscillator decks
took 26 to 31 s of CPU but up to 1096 s of wall time. pytest gave 621 passed.
The note Decks of the clean-clone CI lists every deck of the main rows of
that run, 27,109 s of CPU in all:

=======  ==========  ==========  ==========
Bench    tt (s)      slow (s)    fast (s)
=======  ==========  ==========  ==========
loop     5327        5168        5663
model    2166        2070        2319
pfd      702         847         730
pump     408         411         425
vco      209         206         216
bank     90          66          87
=======  ==========  ==========  ==========

The loop and model benches took 84 to 86 minutes of wall time each. Neither
run comes within the 70 minutes, and ci-time stays listed against the
specification's 30 minutes. The loop bench's whole transistor decks are
still about two thirds of the CPU, and its 30 ns start-up stays in every
deck, because the snapshot start moved the whole transistor figures. So the
next CI run of this work should have the machine to itself.

The crossings' drift bench now runs each temperature's eight bands side by
side, as the vco bench does. By hand at ss_cold_low
(``signoff sim signoff/crossings.toml drift``, build/signoff/drift-par,
schematic) it gave vlock_low_v 0.4014 V and vlock_high_v 0.4105 V, the
lowest of which matches the 0.401 V that the crossings' last passing run (CI
fa0d360) gave as its lowest held-code lock voltage.

The clean-clone CI of commit 72675e0, with the spur bench and the pump's own
configuration, ran 118 minutes 28 s alone on the machine and failed. The main
rows took 5254 s and the crossings passed in 2592 s with the drift bench's
bands side by side. The pump's spur bench at slow and fast, at nice 5, ran
past three times 20 minutes, so it now runs at normal priority with 30
minutes, and the planted fault replica_swap was not caught, because its spur
bench at fast ended in an error (listed). pytest gave 666 passed.

The clean-clone CI of commit 4382648, alone on the machine, passed (rc=0) in
113 minutes 35 s. The main rows took 5053 s (SIGNOFF OPEN, 31 of 38 rows,
the rest listed), the planted faults 1731 s with all four caught, the
crossings 2645 s and the pump's configuration SIGNOFF PASS with its spur bench
in 1573 s at normal priority. pytest gave 666 passed. The figures of the main
rows are those of CI 72675e0.

The clean-clone CI of commit e84e6f1, the first with the pump's extraction in
the loop and model benches, failed. The main rows ran for 6918 s, and the
model bench at fast, at nice 5, ran past its 90 minutes: on a load of 30 to 70
each of its decks got a tenth of a core (startup 38 s of CPU in 670 s). The
loop benches, which signoff queues after the vco, model and spur benches and
spur's eight samples, started 42 to 48 minutes in, and at tt took 6100 s of
CPU. The crossings and the pump's configuration passed. The run was stopped
during its planted faults. The main run now takes 16 jobs at once, so the loop
benches start with the first ones, and the model bench runs at normal
priority.

With 16 jobs, in the clean-clone CI of commit 4947ae3, the loop benches still
started 34 to 38 minutes in, because the outbuf bench's eight samples joined
the queue ahead of them and each took about 10 minutes on a load of 60 to 75.
The first 16 jobs held about 5 to 8 GB of the 23 GB. The order of the queue
follows the rows of the specification's limits file, which the project cannot
change, so the loop bench starts early only if the main run takes enough jobs
to hold every bench ahead of it (about 30) or if those benches get shorter.

Slots, critical decks and a short fault bench
---------------------------------------------

The landing CI of commit 575bf12 ran past its two hours. Its main rows alone
had taken 6796 s in the clean-clone CI of 4947ae3, and the planted faults then
ran the model bench again at every corner for zero_resistor, about 2200 s of
CPU each, beside the PFD and spur benches for the other faults.

A tuning deck of the model bench took 5.63 s of CPU alone, 5.86 s with 8
copies at once on the 8 cores, 6.48 s with 16 and 6.75 s with 40 or 80 (hand
runs of one deck, schematic). Under CI's load of 60 to 100 ngspice runs every
deck therefore paid about 15% more CPU than the cores need. We changed how the
runs share the machine, and none of the decks:

* every deck takes one of nine slots, locks on files that every process on
  the machine shares, and waits while all are taken (``stophop.bench.slot``),
* the loop bench names its longest path as critical decks: the block runs and held
  runs of the calibration, the typical operating points and the whole
  transistor step from the preset. They may take the two slots that side
  decks leave free and run at the callers' priority, and every other deck
  runs at nice 5. Alone at tt (signoff sim into build/signoff/loop-tt-base,
  commit 575bf12, drawn pump extracted) that path was the whole bench's
  1627 s of wall time, with the calibrations done after 513 s and the step
  deck taking 1010 s of the bench's 5022 s of CPU,
* the main run takes 30 jobs, so the loop benches start with the first ones,
* zero_resistor now fails the row fit_margin at typical, from the margin
  bench (``benches/margin.py``), which runs the model bench's fit and the same
  crossover (``stophop.loopgain``) without the bank steps, pushing, noise and
  cold start. At tt it took 594 s of CPU and gave 60.33 to 60.90 degrees, the
  model bench's own figures, and 44.72 to 48.90 degrees with the fault
  (signoff sim into build/signoff/margin-tt and a patched copy, drawn pump
  extracted, other blocks schematic),
* the model bench runs the divider's two outer supply levels only (the note
  Model bench run time), the spur bench runs its two rates side by side (the
  note Spur bench), and the crossings run one bench a corner (the note Block
  benches at the crossings of the ranges), all at the same figures.

A fluid model of the run (each bench as phases of parallel decks with their
CPU from the runs above, the cores shared by weight, and the CPU per deck
raised with the number of runs as measured) gave 5683 s for the main rows of
4947ae3 against the 6796 s measured, and 4878 s for the main rows and 513 s
for the faults with these changes. The planted fault replica_swap moved to the
pump's own configuration, which runs beside the main rows.

The clean-clone CI of commit 34ecbfe took 5655 s (94 min 15 s). The main
rows were done after 5163 s with every figure of the main configuration, and
the main configuration's faults took 492 s, all three caught. The crossings
passed in 4546 s and the pump's configuration printed its rows after 4715 s.
Nine ngspice runs were on the cores most of the time, two of them the loop
bench's critical decks, and the three whole transistor steps from the preset
started 31 to 36 minutes in and ended before the hour. The model benches
ended the main rows, as the fluid model had it. pytest gave 796 passed in
4297 s beside the sign-off, at most one core.

The run failed on replica_swap in the pump's configuration, whose spur bench
at fast ended in an error (the note Spur bench on a pump that cannot
balance), so the fault stands in the pending list.

The PFD bench's race decks, about sixty from the coarse and fine leads, ran
one after another, and in the clean-clone CI of d69c359 each waited minutes
for an ngspice slot: after 49 minutes only the first had started, so that run
was stopped at 61 minutes. The race decks of each set of leads, the two
release cases, and the edge noise decks of the PFD's and the divider's stages
are now queued for slots at once. By hand at tt (schematic) the PFD bench gave
the same figures in 202 s (race 34.9 ps, held edge's delay 459.5 ps, no
missed cycle), and make edge-noise gave the same 623.69 fs for the PFD and
463.69 fs for the divider in 48 s.

The clean-clone CI of 09f83d5, with that change, took 90 min 3 s (main rows
4854 s, faults 514 s) and failed on the planted fault pfd_release, whose PFD
bench ended in an error (the note Model's PFD against the transistors over the
whole period). With that mended, the clean-clone CI of 1d6cddc passed in 92
min 38 s: the main rows were done after 5062 s and their three faults took
473 s, the crossings 3693 s and the pump's configuration 4879 s for its rows
and 626 s for its two faults, beside them. pytest gave 841 passed in 4574 s
beside the sign-off.
