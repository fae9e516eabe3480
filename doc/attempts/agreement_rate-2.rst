Rate-step agreement, attempt 2: the boost DAC's turn-on
=======================================================

With the bank's settling in the model (attempt 1) the model still ran up to 6.5 MHz fast between 20 and 130 ns after the rate write, while the boost pulses were on.
We checked the four suspects in turn against the same typical step run (schematic, ``build/cosim/tt2``).

Where the difference came from
------------------------------

The charge into C1 was taken from the transistor waveforms as C1 dser/dt less the current through R1, in 5 ns windows.
The model's boost is the DC table of ``stophop/fit.py``, 68.2 uA into ser at code 39, from the start of the pulse.
On transistors nothing reached ser for the first 20 ns of the 80 ns bup pulse, and the current rose to 65 uA only after 75 ns.
The bdn pulse after the 20 ns gap started at once but took about 20 ns to pass 55 uA.

The other three suspects were ruled out.
The DC value at the code and the split are right, since a 400 ns pulse on the block bench below settles at 68.2 uA into ser and 4.3 uA into vcp, the values of the DC table (an earlier run of the same deck, ``build/rateagree/pulse-tt``).
The current into the whole filter exceeds the ser leg by 3 to 6 uA during the bup pulse, of which the vcp leg carries up to 4.3 uA, so the PFD and pump add about 2 uA at most.
The pulse edges in the model are the transistor run's own bup and bdn crossings, so their timing against the reference edge cannot differ.
The tuning curve of band 2 is extrapolated 44 mV below its lowest held point, but on its own that is worth about 2 MHz (see attempt 3).

Cause
-----

The boost DAC's bit switches pass the unit currents only while bst carries the code, which is during a pulse.
Between pulses the masters carry no current, and we read the delay as the time the master's 8 uA at code 39 takes to bring the gates of the wide leg mirrors (vbb for the source, vbn2 for the sink) back into conduction.
The sink waits longer because vbn2 is set through a copy of the source master, so two gate lines are slewed in turn.
The node voltages were not probed, so this reading is not yet confirmed.

Change
------

``Params`` gained ``boost_rise``, a ``BoostRise`` with tables of the boost current as a share of its DC value against time after the pulse starts.
``first`` holds the tables for a pulse from an idle DAC, ``second`` those for a pulse that follows the other direction's pulse after ``gap_s``, each keyed by direction.
The loop takes a pulse as the second one when it starts within half a reference period of ``gap_s`` after the last one ended, cuts a pulse into 1 ns steps and uses the exact mean share over each.
The default is ``None``, the DC currents from the start, and every earlier result is unchanged.

``stophop/bankstep.py`` measures the tables (``measure_rise``).
Its deck holds vcp and ser at one voltage through ammeters, drives bup, bdn and bst as the logic does (bst only during a pulse) through the loop's drivers, and runs each order of the two pulses (8, 2 and 3 cycles) from the operating point.
The shares are divided by the model's own DC current at the code, so a pulse that runs long reaches exactly the table value.

Run
---

The pulses ran at typical with vcp and ser at 0.49 V and code 39 in ``build/rateagree/rise-tt`` (schematic).

===================  ===========  ===========  ===========  ====================
Pulse                10% at       50% at       90% at       charge, share of DC
===================  ===========  ===========  ===========  ====================
bup, from idle       20.5 ns      30.5 ns      46.5 ns      0.60 over 80 ns
bdn, from idle       37.5 ns      43.5 ns      53.5 ns      0.45 over 80 ns
bdn, after bup       1.5 ns       9.5 ns       27.5 ns      0.65 over 30 ns
bup, after bdn       1.5 ns       5.5 ns       22.5 ns      0.73 over 30 ns
===================  ===========  ===========  ===========  ====================

The comparison was rerun as in attempt 1 (``attempt2.py`` in ``build/rateagree``), with and without attempt 1's bank table.

=============================  ===============  ============================  ======================
Model                          rate_step_pct    without the switch cycle      switch cycle, T / M
=============================  ===============  ============================  ======================
boost_rise only                234.5%           14.1% (1.92 MHz at 20 ns)     3117.9 / 3086.0 MHz
bank_step and boost_rise       36.1%            21.5% (2.93 MHz at 130 ns)    3117.9 / 3122.8 MHz
=============================  ===============  ============================  ======================

Outcome
-------

The boost tables remove the difference during the pulses: without the bank table, no cycle after the switch is more than 1.9 MHz apart.
With attempt 1's bank table the switch cycle ran 4.9 MHz fast, and the extra phase it left was pumped out over the next 100 ns, so the model ran 2.9 MHz slow at 130 ns.
The row is not met, and the bank table is the remaining suspect.
