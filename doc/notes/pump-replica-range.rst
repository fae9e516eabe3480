Replica amplifier over the whole tuning window
==============================================

The replica amplifier keeps a half-size copy of the pump (rep) at the voltage of vcp, and trims the PMOS master so that the copy's up and down currents are equal.
The output units then match at the same voltage.

What failed
-----------

Release 0.1 used a PMOS input pair in weak inversion with a 10 uA tail from vdd.
At the slow corner (1.14 V, 105 C) its tail runs out of headroom near vcp = 0.6 V.
Above that the trim current went to zero and the up current fell back to the plain mirror ratio, while the up sources lost headroom to the switch and cascode.
The hand pump bench gave -4.0% at 0.75 V and -7.8% at 0.80 V (200 uA, slow), and the tuning window runs to 0.80 V.

A second, smaller error came from the replica itself.
It was one 50 uA unit with a switch a quarter of the output switch at every code, so its switch ran at the output's current density only at 200 uA.
At 50 uA the replica's switch dropped four times more than the output's, and at the top of the window the replica ran out of headroom first.
The amplifier then drove the outputs too hard (+2.8% at 0.80 V, 50 uA, slow, once the pair was fixed).

Fix
---

The amplifier now has a complementary input.
An NMOS pair with its own 20 uA tail works from about 0.45 V to the top of the window, and the PMOS pair (now 20 uA) from the bottom to about 0.6 V at slow.
Both pairs feed the same two mirrors into the master: the vcp side of the PMOS pair and the rep side of the NMOS pair push, the other two sides pull.
In the middle of the window both pairs work and the loop gain doubles.

The replica is now half of the pump at every code.
Its segments are gated by icp0 and icp1 through their own pass gates, and its switches are half the output switches, so they carry the same current density and drop the same voltage.
The replica segments ignore en, so rep stays on vcp while the pump is disabled and the first cycles after the enable carry the right current.
A first version that gated the replica with en started rep from 0 V and took over 300 ns at slow to slew back, because the trim current into 4 pF is small.

The replica loop now crosses over up to twice as high at 200 uA, because the replica's gain scales with the code.
Rep carries 4 pF, and 3 kohm in series with it puts a zero near 13 MHz.
Without the resistor the up current rang for about 100 ns after an enable step at 200 uA, slow, with a 20% overshoot.
The boost DAC and the boost legs are unchanged.

Results
-------

The pump bench sweeps vcp from 0.20 to 0.95 V at every code with each side held on, and steps en with up held on at 50 and 200 uA and vcp at 0.30, 0.55 and 0.80 V.
The mismatch is the largest |up - down| over their mean inside 0.30 to 0.80 V over every code.
The window is where every code holds 5%, and 0.20 or 0.95 V means the sweep ended first.
Settling is the time from the enable until the up current stays within 1% of its DC value.
Runs in build/pump/bench-CORNER, schematic, with the bias block feeding iref.

========  ===============  ====================  ===============  ==========
Corner    Worst mismatch   Where                 Window at 5%     Settling
========  ===============  ====================  ===============  ==========
tt        -0.25%           0.80 V, 200 uA        0.20 to 0.92 V   47 ns
slow      -2.58%           0.80 V, 200 uA        0.22 to 0.83 V   72 ns
fast      -0.09%           0.73 V, 200 uA        0.20 to 0.95 V   35 ns
========  ===============  ====================  ===============  ==========

Between 0.35 and 0.70 V every code stays within 0.5% at every corner.
The remaining error at 0.80 V, slow, is the finite gain of the trim loop once the up sources leave saturation.
