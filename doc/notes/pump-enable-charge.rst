Pump segments across the enable
===============================

Design
------

The pump's main up and down segments follow the current code (icp0, icp1) alone, as the replica branch always did.
While the logic holds the pump off, the PFD holds up and dn low, so every segment steers its current into the dump node, which is the pump's idle state between pulses in lock.
The enable releases the PFD and nothing else, so no bias line of the pump moves at the enable and the first PFD events after it carry the same charge as the later ones.
The pump keeps the en port for the interface, but nothing inside it uses en.

The price is the code's current (100 uA at code 1) through the dump node during the bank search, which no power row sees because the power is taken in lock.

What went wrong
---------------

The loop bench at the crossing that costs the oscillator its low end (ss transistors, bcs passives, -40 C, 1.14 V, schematic) locked at both rates but missed both agreement rows, because the second PFD event after the enable dipped vcp by about three times what its phase error gives (design review, finding 56).

Before this change en gated each segment.
An off segment had its source gate parked at the rail, and the enable connected it back to vbp or iref through a pass gate.
The up sources' gates then dumped their charge onto vbp, which rose from 0.471 to 0.617 V, and the master and the replica amplifier pulled it back in about 10 ns.
The pass gates between vbp and the gates are slow at ss and -40 C, so the first up source's gate (gp0) was still 41 mV above vbp at the second event, 10 ns after the enable, and the up current was short.
Two things followed from that:

* In the overlap of each up and dn pulse the pump sank a net 41 uA, against about 1 uA once it had settled.
* Between pulses the dump node took the shortfall, and the dump buffer (10 uA tail, 1 pF) could not hold it. It fell from vcp to 0.125 V by the second event. At each dn edge nsum then charged from the dump node's level up to vcp out of the filter, a spike of -200 uA.

At tt the same happens, only less and faster.
The dump buffer and the PFD's release were not the cause: the dump node moved only because the up sources were short, and the PFD's pulse widths were the same in every event.

Measurements
------------

We ran a short deck of PFD, pump, bias and filter, with ref and div through the bench drivers and div 98 ps early, the filter started at 0.4665 V (the lock voltage at 3.0 GHz in band 7 at the crossing) and en rising at 30 ns, at code 1 (hand runs, schematic, build/scratch/base_CORNER on commit 6d760e4 before and build/scratch/mend_CORNER on commit 937f93d after).
The charge is that into vcp from 1 ns before to 4 ns after each ref edge, and the dip is vcp 1 ns before the edge less its lowest value before the pulses have ended and 1.5 ns more passed.

==============  ======  =================================  =============================
Corner          Case    Charge of events 1 to 5 (fC)       vcp dip of events 1 to 5 (mV)
==============  ======  =================================  =============================
tt              before  -28.0, -11.9, -6.6, -6.9, -7.3     8.9, 6.6, 5.0, 4.7, 4.7
tt              after   -8.1, -8.4, -8.6, -8.7, -8.7       5.0, 5.0, 4.9, 4.9, 4.9
ss, bcs, -40 C  before  -21.8, -55.5, -21.6, -10.1, -9.5   7.0, 22.7, 8.2, 5.7, 5.4
ss, bcs, -40 C  after   -10.0, -10.5, -10.7, -10.7, -10.7  6.0, 5.9, 5.9, 5.8, 5.8
==============  ======  =================================  =============================

The phase error gives 9.8 fC at 100 uA.
Before the change the second event at the crossing dipped vcp by 22.7 mV, as in the design review's loop run, and after it every event is within 0.2 mV of the last one.
The up and dn pulses of every event end 1.15 ns after the ref edge at the crossing and 0.85 ns after it at tt.

The pump bench now runs the same events with the switches driven through the bench drivers, vcp held at 0.55 V and the PFD left out, and prints enable_charge_ratio, the largest charge of the first three events over that of the last two.
At the crossing it read 4.32 on the pump of commit 6d760e4 (events of -6.1, -43.7, -17.1, -9.4, -10.0 and -10.3 fC) and 1.004 on that of commit 937f93d (-10.55 fC, then -10.52 and -10.51 fC), in hand runs of that deck alone (build/scratch/events_old_ss_bcs_cold and events_new_ss_bcs_cold).
It replaces the earlier case that stepped en with up held on, because en no longer reaches the segments.

Model start in the loop bench
-----------------------------

The loop bench's model used to start 1 ns after the first compared ref edge, with the run's filter state there.
At the crossing the pulses of that cycle end 1.15 ns after the edge, so the model started mid-pulse.
The bench now writes up and dn with each closed run, finds the time at which both have fallen for the first compared edge, and starts the model half the filter-state window (0.5 ns) later, so that the 1 ns over which vcp, ser and vtune are averaged holds none of the pulses.
Each run's start is recorded as start_after_s in the run's loop.txt.

Loop bench at the crossing
--------------------------

We ran the loop bench at ss, bcs, -40 C and 1.14 V on commit 39ea7fe, which holds the pump above and the measured model start (hand run through a scratch configuration with that corner added to the main one's, build/signoff/loop-ssbcs, schematic).
The calibration found the same bands and lock voltages as the design review's run, band 7 at 0.4665 V for 3.0 GHz and band 5 at 0.6054 V for 3.1 GHz.
The first up and dn pulses ended 1.15 ns after the first compared ref edge in every closed run, so the model started 1.65 to 1.66 ns after it.

=====================  =======  =======  ============
Figure                 3.0 GHz  3.1 GHz  Before
=====================  =======  =======  ============
settle_ratio           0.074    0.130    0.078, 0.140
phase_step_settle_pct  3.95     4.56     33.2, 22.4
phase_step_check_pct   6.13     4.30     38.1, 24.4
count_error            0        0        0
=====================  =======  =======  ============

The column Before gives the design review's run at 3.0 and 3.1 GHz.
Both phase agreements now meet the specification's 20%.
The vcp dip of the first five PFD events after the enable (as in the table of the measurements above) read 5.9, 5.7, 5.6, 5.1 and 4.9 mV in the 3.0 GHz settling run and 5.7, 5.7, 5.5, 5.3 and 5.1 mV in the ten whole-transistor cycles, and 6.0, 5.7, 5.5, 5.2 and 5.0 mV and 5.6, 5.6, 5.4, 5.2 and 4.9 mV at 3.1 GHz, where the review saw 22.7 and 21.5 mV (16.4 and 14.9 mV at 3.1 GHz) at the second event.

The rate step still misses.
rate_step_pct read 28.13% for the step on the settling run's blocks and 27.92% for the whole transistor step from the preset (28.4 and 26.2% in the design review's run), with the largest difference 110 and 130 ns after the rate write, long after the first events, at the trimmed codes +76 and -76.
The phase at the enable was -5.2 and -0.1 ps and at the write -6.4 ps, so the enable is not what moves these steps, and their cause at this crossing is still open.
The tt corner was not run again after the change.

Pump bench after the change
---------------------------

The pump bench on commit 5154b33 (hand runs, schematic, build/hand/pump-slow and build/hand/pump-fast) gave pump_match 2.66% and 0.09% and boost_turn_on 0.60 and 0.35 ns at slow and fast, the same as the clean-clone CI of commit 0912059, and enable_charge_ratio 1.029 and 1.007.
At tt (build/hand/pump-tt, commit 937f93d, before the events case was added) it gave pump_match 0.19% and boost_turn_on 0.44 ns, also as in that CI.
In the enabled state the segments see the same gate path as before, so their DC currents did not move.
