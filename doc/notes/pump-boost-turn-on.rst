Boost DAC turn-on
=================

Design
------

The boost DAC is a current-steering DAC whose legs run all the time.
Each bit has four legs (source into ser, source into vcp, sink from ser, sink from vcp), and each leg ends in a switch pair that steers its current either into the filter or into a dump at the far rail.
A leg goes to the filter while its bst bit and the pulse (bup for the source legs, bdn for the sink legs) are both high, through one NAND gate and one inverter a bit and direction.
Between pulses every leg is steered into its dump, so the mirror gates never move and a pulse reaches its DC current within the delay of the input buffer and the bit gate.

Every leg is made of the masters' own fingers (w=1u l=1u), so the ratios hold by construction:

==========================  ==================================  ===================
Legs                        Fingers for bit k                   Current a finger
==========================  ==================================  ===================
source and sink into ser    2^k side by side                    1.6 uA
source and sink into vcp    2^(k-4) side by side, k = 4 to 7    1.6 uA
source and sink into vcp    2^(4-k) in series, k = 0 to 3       1.6 uA / 2^(4-k)
==========================  ==================================  ===================

The source master (32 fingers) takes one 50 uA source unit from iref, and the sink master (32 fingers) takes a copy of it.
Both are wide-swing like the pump's own master, and the legs use the pump's cascode lines vcasp and vcn.
With the bandgap bias that gives 1.537 uA an LSB into ser at typical (1.370 uA at slow, 1.735 uA at fast), and 1/16 of it into vcp.
The ratio of the ser to the vcp current at full scale is 15.95 to 16.03 at every corner and in both directions.

The legs draw their full-scale current from the supply whether a pulse is on or not.
This standing current is the price of the fast turn-on.
The table gives the pump's own supply current with the pump enabled at 50 uA, idle, and the boost idle, from operating points of bias, pump and filter with the filter held at 0.55 V (schematic, build/steer/standing-CORNER):

========  ===============  ===============  ==================
Corner    Before           After            Added
========  ===============  ===============  ==================
tt        256.1 uA         1179.6 uA        0.92 mA, 1.11 mW
slow      223.9 uA         1049.8 uA        0.83 mA, 0.94 mW
fast      296.2 uA         1338.1 uA        1.04 mA, 1.31 mW
========  ===============  ===============  ==================

The specification allows 36 mW at typical, and the whole transistor loop used 17.9 mW at typical with the old DAC.

What failed
-----------

The DAC of release 0.1 switched the code's current into one pair of masters (0.2 uA a unit), whose gates drove one wide leg for each node and direction.
Between pulses bst carries no code, so the masters carried nothing and the leg gates sat at the rails.
At every pulse the code's own current (1.6 uA at code 8) had to bring about 2 pF of leg gate back into conduction, and the DAC passed almost nothing for the first 20 to 40 ns.
At code 8 the first pulse of 80 ns delivered nothing at any corner.
The two pulses lost different shares of their charge, so the charge ratio that the two-pulse condition sets was wrong whatever the code, and the loop model had to carry measured turn-on tables.
A standing current in each master would not have helped at small codes, because the time constant of a diode master is its gate capacitance over its transconductance, about 30 ns at code 8 even with the gate held near threshold.

Two faults turned up in the first current-steering versions.
The first named its leg nodes us0 to us2, which are also nodes of the pump's own up sources, so codes 1 and 2 delivered 23 uA.
The second fed the vcp legs from their own masters at 0.1 uA a finger, where the wide-swing cascode of the master falls into triode, and the vcp sink current came out 12% high.
The vcp legs now hang from the ser masters through series fingers instead.

Results
-------

The pulse bench holds vcp and ser at 0.55 V through ammeters between pump and filter, with the pump enabled at 100 uA and idle.
bup, bdn and bst come from pwl sources with 100 ps edges through 100 ohm and two inverters.
Each run fires the pulses of a step from an idle DAC, 80 ns in one direction, a gap of 20 ns and 30 ns in the other, in both orders.
The times are from the middle of the source edge to the point after which the ser current, averaged over 0.2 ns, stays above 50% or 90% of its DC value until the end of the pulse.
The share is the ser charge delivered during the pulse over the DC current times the width.
The averaging is needed because the wire capacitance on a held node leaves the trapezoidal rule ringing from step to step after each edge.
The table comes from hand runs of this bench with release 0.2's bias cell (schematic, build/pump3/before-tt, before-slow and before2-fast for the old DAC, build/pump3/try3-CORNER for codes 8 and 255 and build/pump3/after-CORNER for codes 39 and 128 of the new one).
The pump bench repeats the codes 8 and 255 with the bandgap bias and gives the same times and shares to within 0.01 ns and 0.001 (build/steer/pump-CORNER).

Each cell gives the first pulse's 50% and 90% times from idle, and the shares of the 80 ns first pulse and the 30 ns second pulse.
"none" means the current never stayed above that level before the pulse ended.

======  ====  =========  =============  =============  ===========  =============
Corner  Code  Order      Before, ns     Before, share  After, ns    After, share
======  ====  =========  =============  =============  ===========  =============
tt      8     bup first  none / none    -0.02 / -0.05  0.31 / 0.37  0.996 / 0.991
tt      8     bdn first  none / none    -0.02 / 0.33   0.28 / 0.35  0.997 / 0.990
tt      39    bup first  29.48 / 46.25  0.60 / 0.65    0.33 / 0.39  0.996 / 0.991
tt      39    bdn first  42.71 / 52.47  0.45 / 0.73    0.30 / 0.37  0.997 / 0.989
tt      128   bup first  10.49 / 17.97  0.92 / 0.77    0.35 / 0.42  0.996 / 0.991
tt      128   bdn first  16.74 / 21.20  0.84 / 0.84    0.31 / 0.37  0.997 / 0.988
tt      255   bup first  6.82 / 15.73   1.04 / 0.77    0.37 / 0.44  0.995 / 0.991
tt      255   bdn first  11.93 / 17.90  0.98 / 0.84    0.33 / 0.39  0.997 / 0.987
slow    8     bup first  none / none    -0.03 / -0.03  0.41 / 0.49  0.994 / 0.988
slow    8     bdn first  none / none    0.00 / 0.16    0.38 / 0.45  0.996 / 0.985
slow    39    bup first  36.05 / 56.60  0.51 / 0.67    0.44 / 0.52  0.994 / 0.987
slow    39    bdn first  50.82 / 64.55  0.34 / 0.73    0.41 / 0.47  0.995 / 0.984
slow    128   bup first  12.72 / 21.74  0.89 / 0.74    0.48 / 0.56  0.993 / 0.987
slow    128   bdn first  20.19 / 26.19  0.80 / 0.83    0.44 / 0.49  0.996 / 0.981
slow    255   bup first  7.94 / 18.66   1.01 / 0.74    0.51 / 0.60  0.993 / 0.986
slow    255   bdn first  14.22 / 21.81  0.95 / 0.82    0.46 / 0.51  0.995 / 0.979
fast    8     bup first  79.13 / none   0.06 / 0.06    0.24 / 0.30  0.997 / 0.993
fast    8     bdn first  none / none    -0.02 / 0.54   0.22 / 0.30  0.997 / 0.992
fast    39    bup first  23.09 / 36.75  0.69 / 0.66    0.25 / 0.31  0.997 / 0.992
fast    39    bdn first  33.97 / 41.38  0.56 / 0.74    0.23 / 0.31  0.997 / 0.992
fast    128   bup first  8.34 / 14.40   0.94 / 0.80    0.26 / 0.33  0.997 / 0.993
fast    128   bdn first  13.36 / 16.79  0.88 / 0.87    0.23 / 0.31  0.997 / 0.991
fast    255   bup first  5.60 / 12.81   1.04 / 0.83    0.28 / 0.35  0.996 / 0.994
fast    255   bdn first  9.73 / 14.53   1.00 / 0.89    0.24 / 0.32  0.998 / 0.990
======  ====  =========  =============  =============  ===========  =============

The 90% points are at most 0.60 ns after the source edge, against 3 ns.
What is left is the delay of the buffers and bit gates (0.2 to 0.5 ns), which costs up to 2% of a 30 ns pulse and returns about a third of it after the end.
There is no slow tail: the ser current falls to zero within the same delay after the pulse.
The vcp legs turn on as fast, and their charge share over a 30 ns pulse is 0.97 to 0.99 at code 8, because the switch charge is a larger part of their 0.8 uA.
The loop model's ``boost_rise`` tables, taken from the same pulses as means over 1 ns, are flat within 1.2% from the second nanosecond on.
The first window holds 0.63 to 0.73 of the DC current, and over a whole pulse the tables give 0.987 to 0.997 of the DC charge (the pulse runs of build/steer/pump-tt at codes 8 and 255).
The model can therefore take the DC tables alone, and the measured tables change a step's charge by under 1.5%.

DC currents, match and leakage
------------------------------

The loop model takes the boost currents from operating points with the code held, at vcp and ser of 0.55 V.
In each direction the fit runs code 0, each bit alone and the codes 85, 170 and 255, and builds the table of all 256 codes from the sum of the bits' increments over code 0.
The three direct codes must agree with the sum within 0.25 LSB on each leg, or the fit stops.
With the steering DAC they agree within 0.0001 LSB at every corner, because each leg's current does not depend on where the other legs are steered.
The 24 operating points take 34 to 55 s of CPU a corner (build/steer/fit-CORNER).

The same sum would not serve the old DAC, whose unit mirrors and masters worked at a current density that changed with the code, so its LSB ran from 1.83 uA at code 8 to 1.64 uA at code 255, and code 85 lay 1.48 LSB from the sum of its bits (build/integrator/boostop at typical).
The vcp legs have an INL of 0.31 of their own LSB, from the series fingers of the four lowest bits, which the table holds because it is built from the bits themselves.

==========  ===========================  ===========================  ===========================
Corner      Code 255 before (up / dn)    Code 255 after (up / dn)     Bandgap bias (up / dn)
==========  ===========================  ===========================  ===========================
tt          418.6 / 424.9 uA             412.6 / 414.6 uA             392.0 / 394.0 uA
slow        347.6 / 355.9 uA             347.1 / 349.9 uA             349.3 / 352.1 uA
fast        509.6 / 517.5 uA             489.8 / 492.4 uA             442.4 / 444.9 uA
==========  ===========================  ===========================  ===========================

The first two columns are with release 0.2's bias cell and the last with the bandgap bias, all into ser.
The loop model reads these tables at every corner, and the seed still assumes 1.6 uA an LSB.

An off leg sits at the voltage of its conducting dump switch, close to the filter's, so its off output switch sees little drain-source voltage.
With the boost idle and the pump's own switches both off, the pump puts the following currents into the filter at 0.55 V:

========  =====================  =====================
Corner    vcp before / after     ser before / after
========  =====================  =====================
tt        12.0 / 12.3 pA         3.7 / 3.9 pA
slow      131.1 / 150.9 pA       227.2 / 230.9 pA
fast      25.3 / 25.9 pA         9.3 / 9.3 pA
========  =====================  =====================

The pump bench (schematic, build/steer/pump-CORNER) gives the following with the new DAC and the bandgap bias.
The match is the largest up/down mismatch over vcp from 0.30 to 0.80 V, and the pump's own match does not move with the DAC (0.249%, 2.584% and 0.086% before and after with release 0.2's bias, build/pump3/match-before-CORNER and match-try3-CORNER).

=========================  =========  =========  =========
Figure                     tt         slow       fast
=========================  =========  =========  =========
match, code 0              0.116%     0.691%     0.082%
match, code 1              0.121%     1.101%     0.078%
match, code 2              0.143%     1.743%     0.078%
match, code 3              0.193%     2.658%     0.086%
worst at vcp               0.80 V     0.80 V     0.74 V
boost_rise50_ns            0.37       0.51       0.28
boost_rise90_ns            0.44       0.60       0.35
boost_share_min            0.987      0.979      0.990
boost_tail_pct             0.556      0.734      0.423
idle into vcp, pA          12.1       150.9      25.1
idle into ser, pA          3.9        230.9      9.3
bench wall time            6.0 min    5.3 min    6.1 min
=========================  =========  =========  =========

boost_rise90_ns is the latest 90% point over codes 8 and 255, both orders and both pulses, and boost_share_min the smallest charge share.
The bench's wall time was taken with the other benches of the project sharing the machine.

Costs
-----

Besides the standing current, the DAC grows from 49 to 292 transistors.
A DC sweep of all 256 codes, as the fit first did, passes each bit through intermediate levels, and in the sink sweep the four series-finger vcp legs send ngspice into gmin stepping at about every code.
Three 16-code pieces of the sink sweep took 30 to 38 s each, so the whole sink sweep would take about 9 minutes at typical, and the fit now sums the bits instead (see above).
A sink-side vcp leg built from single long devices (l=2u to 16u) converges at once but gives 2.5 times the current at bit 0, so it is not used.

Model and loop runs
-------------------

The model bench at typical with the new DAC (build/steer/model-tt, model fitted to the schematic) gives a bandwidth of 0.866 to 1.098 MHz, a phase margin of 60.4 to 60.9 degrees, pulsed settling of 0.41 and 0.44 us after the trim (codes 31 and -32 from a seed of 37), fallback settling of 1.92 and 1.91 us and supply jitter of 8.6 and 8.7 ps.
Its fit took 118 s of wall time.

The whole transistor loop finds its operating points with the new DAC at every corner, from the typical start and the held divider and with the first tank kick, in both transistor checks and in the rate step.
The loop bench meets every row at every corner (schematic, build/steer/loop-CORNER, settling runs and rate step with the behavioural oscillator and divider).
The old DAC's columns are build/integrator/s5-loop-CORNER, the same tree with the DAC of release 0.2, and pairs give N = 30 first.
count_error is 0 everywhere.

=====================  ============  ============  ============  ============  ============  ============
Figure                 tt old        tt new        slow old      slow new      fast old      fast new
=====================  ============  ============  ============  ============  ============  ============
settle_ratio           0.056, 0.067  0.057, 0.068  0.131, 0.124  0.135, 0.128  0.069, 0.093  0.069, 0.094
static_offset_ps       5.63, 6.37    5.67, 6.45    12.78, 12.12  13.11, 12.58  6.59, 8.58    6.64, 8.78
phase_step_pct         6.60, 6.10    6.64, 6.12    10.15, 10.02  10.45, 10.44  10.93, 8.82   10.97, 8.74
correction_ratio       0.512, 0.490  0.470, 0.484  0.589, 0.476  0.493, 0.466  0.620, 0.576  0.589, 0.567
power_mw               17.95         19.04         14.25         15.19         22.23         23.54
trimmed codes          30, -28       32, -32       -5, 7         -9, 7         62, -61       68, -68
step deviation, MHz    7.20          7.27          1.20          1.54          19.39         15.37
model difference, MHz  0.73          0.85          0.24          0.29          2.21          2.25
rate_step_pct          10.17         11.72         19.69         18.95         11.37         14.64
=====================  ============  ============  ============  ============  ============  ============

agreement_rate moves by +1.6, -0.7 and +3.3 points at tt, slow and fast, and stays within its 20% everywhere.
At fast the model's worst difference from the transistors stays at 2.2 MHz, and the percentage rises because the step itself got smaller.
With the pulses delivering their whole charge from the first nanosecond, the transistor loop deviates at most 15.4 MHz from 3.1 GHz after the switch instead of 19.4 MHz, and rate_step_pct divides the difference by that deviation.
At tt the difference grows from 0.73 to 0.85 MHz over a deviation that hardly moves.
The boost turn-on that the loop bench measures at the trimmed code is flat within 0.5% from the second nanosecond on at fast (code 68) and slow (code 9), with 0.52 to 0.79 of the DC current in the first, so the model's ``boost_rise`` hardly matters to the comparison any more.
The supply power rises by 1.1, 0.9 and 1.3 mW at tt, slow and fast, as the standing current gives.
Each bench took 22 to 28 minutes of wall time against 12 to 15, and every ngspice run, including those without the pump, took about twice its earlier CPU time, so most of that comes from other benches sharing the machine.
