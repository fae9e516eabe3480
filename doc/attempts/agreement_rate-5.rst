Rate-step agreement, attempt 5: the step with the PFD's holding flops
=====================================================================

The rate step of attempt 4 agreed within 11.7% at tt, 19.0% at slow and 14.6% at fast with release 0.2's edge flops in the PFD (clean-clone CI of 9e31f0e).
The PFD's edge flops now hold their output until reset (the note PFD sign over the whole period), and the model's detector follows them.

Change
------

None in the rate step itself. The PFD netlist is that of the attempt record PFD holding flop 4, and the loop decks take their start from a transient's initial solution.

Runs
----

Loop bench, the step with the behavioural oscillator and divider, schematic blocks otherwise.

======  ==========  ===============  ===============  ==============  =====================================
Corner  Codes       rate_step_pct    Difference       Deviation       Run
======  ==========  ===============  ===============  ==============  =====================================
tt      +31, -33    13.50%                                            clean-clone CI, holding flops
slow    -9, +5      27.16%                                            clean-clone CI, holding flops
fast                14.66%                                            clean-clone CI, holding flops
tt      +31, -33    13.44%           0.97 MHz         7.21 MHz        hand run, ``/work/runs/loop-tt``
slow    -9, +5      28.08%           0.39 MHz         1.40 MHz        hand run, ``/work/runs/loop-slow``
fast    +68, -68    14.31%           2.23 MHz         15.55 MHz       hand run, ``/work/runs/loop-fast``
======  ==========  ===============  ===============  ==============  =====================================

The hand runs had the boost turn-on decks taken out of the loop bench, so their model runs its boost pulses at the DC current of the code.

Outcome
-------

At slow the new band at the old lock voltage already lands within 1 MHz of 3.1 GHz (band 4 to band 2 at 0.622 V gives 3.1009 GHz once settled), so the trim's codes are small and the deck's largest deviation from the target after the switch is 1.40 MHz.
The deck dips to 3098.6 MHz in the gap between the pulses and the model to 3098.9 MHz, and the model comes back to the target about 10 ns sooner.
The largest difference, 0.39 MHz, falls 120 ns after the write, in the second pulse.
Over the same step the difference at tt is 0.97 MHz and at fast 2.23 MHz, so the model is no worse at slow in absolute terms. The scale is small there because the step is.
The row as defined takes the deck's own deviation as its scale, and it is missed at slow by 8 points.
The clean-clone CI of the holding-flop blocks (on a commit that did not land, with the blocks of e3547c1) still gave the model the boost turn-on measured at the step's code, and it read 27.16% at slow against 28.08% here at the DC current, so the pulses' current at the code moves the figure by about one point and is not the cause.
The next step is to compare the deck's vcp, ser and vtune with the model's over the gap at slow, to find which of the pump, the proportional path or the detector parts them first.
