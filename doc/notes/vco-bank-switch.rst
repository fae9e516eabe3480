VCO bank switch that connects slowly
====================================

Each bank bit is a MIM capacitor on each side of the tank with an NMOS switch
between the two bottom plates (x and y). A set bit shorts the plates, and a
clear bit leaves them floating at vreg, so that the switch junctions stay
reverse biased over the whole swing.

What failed
-----------

In the cell before this fix (6d760e4) the plates were biased from a minimum
inverter through 40 kohm on every bit, and nothing else pulled them. A bit
that turned on found its plates at vreg, so its switch had only vdd − vreg of
gate drive and connected its capacitor only as the plates discharged through
the resistors, over about 10 ns. The bit that turned off let go at once, so
for those nanoseconds the tank ran near band 0. The bit that turned off had its plates
kicked to about −0.2 V by the swing, and they came back to vreg through the
40 kohm, which on the largest bit is a time constant of about 20 ns. That
showed as a tail of about 1 MHz for over 30 ns.

The bank bench (below) measures the output phase that a switch adds in the
20 ns after it, against an instant switch to the settled band. On the old cell
(hand run at tt, build/dev/old-tt, schematic, netlist of 6d760e4, the bank
bench's step deck with the filter started at 0.48 V up and 0.53 V down,
bands 4 and 2) the step up added 115 ps and the step down 604 ps. One
nanosecond after the switch the tank was 68 MHz and 176 MHz above the settled
band.

Fix
---

Every bit now has the following around its switch. The devices scale with the
bit.

=====================  ==========  ==========  ==========  ==========================================
Device                 b0          b1          b2          Purpose
=====================  ==========  ==========  ==========  ==========================================
Pull-down, gate b      3u          6u          12u         takes the plates to ground as the bit sets
Pull-up, gate bb       2u          4u          8u          lifts the plates past the junction knee
Bias resistor (rppd)   24 kohm     12 kohm     6 kohm      holds the clear bit's plates at vreg
Bias inverter PMOS     0.5u        1u          2u          drives bb and the two resistors
=====================  ==========  ==========  ==========  ==========================================

The pull-downs give the switch its whole gate drive within a few hundred
picoseconds. The pull-ups are NMOS from vreg gated by the bias inverter's
output, so they stop about a threshold below vreg and are off while the bit is
clear, and they cost no Q. The resistors scale inversely with the bit for
about 3 ns on every bit's plates. With every bit clear they load the tank by
about 0.2 mS a side by hand estimate (not simulated), against about 5 mS for
the coil.

The pull-down and pull-up drains add junction capacitance to the plates of a
clear bit, which moved the top of the bank down by 7 to 8 MHz. The vco bench,
schematic, with the real prescaler and output buffer, hand runs under
build/hand/vco-CORNER at 342e48c:

======  ================  ================  =============
Corner  range_low (GHz)   range_high (GHz)  overlap (MHz)
======  ================  ================  =============
tt      2.8490            3.2363            39.10
slow    2.8082            3.2189            30.89
fast    2.8907            3.2544            47.32
======  ================  ================  =============

Before the fix the same rows were 2.849, 3.244 and 36.9 at tt, 2.808, 3.227
and 28.6 at slow and 2.891, 3.261 and 45.9 at fast (VCO range at the corner
crossings).

The crossings configuration's vco bench at the same commit (signoff sim, one
corner at a time, runs in build/signoff/x-CORNER), schematic, with the figures
before the fix from VCO range at the corner crossings in brackets:

=============  ==================  ==================  ===============
Corner         range_low (GHz)     range_high (GHz)    overlap (MHz)
=============  ==================  ==================  ===============
ss_bcs_cold    2.9665 (2.967)      3.3504 (3.358)      40.98 (39.8)
ff_wcs_hot     2.7442 (2.744)      3.1265 (3.134)      33.43 (31.8)
ss_cold_low    2.8054 (2.805)      3.2189 (3.227)      31.49 (29.1)
ff_hot_low     2.8949 (2.895)      3.2523 (3.259)      40.91 (40.0)
=============  ==================  ==================  ===============

Every row holds. range_high at ff_wcs_hot now has 6.5 MHz of margin against
the specification's 3.12 GHz, down from 14 MHz. The crossings' drift bench was
not rerun.

Bank bench
----------

The bank bench runs the oscillator with its bias, LDO, coil, prescaler, output
buffer and loop filter. It finds the two step bands as the search does (the
band nearest 3.0 GHz and nearest 3.1 GHz with the filter preset to vmid),
measures both bands' curves from 0.3 to 0.8 V with vtune held through the
filter and interpolates each rate's lock voltage. It then switches the bank
from one band to the other in each direction, with the bits through the
project's drivers and the filter left free at the old rate's lock voltage, as
in the loop at a rate write. The switch is at 30 ns, after the tank's start-up
from its kick, and the run holds the 20 ns window and a settled tail of 10 ns.

The switch time is the first bank bit to cross vdd/2. The phase is the tank's
cycles from the switch to 20 ns after it, less those of the settled band, over
the settled frequency, so a tank that runs high adds positive phase. The
offset at 1 ns is the mean frequency from 0.5 to 1.5 ns after the switch less
the settled frequency. The row bank_kick takes the larger magnitude of the two
directions, at most 10 ps.

Results at 342e48c, schematic:

======  =======  ============  ===========  =============  ==================  ====================
Corner  Bands    Lock (V)      kick up/ps   kick down/ps   1 ns up/down (MHz)  Run
======  =======  ============  ===========  =============  ==================  ====================
tt      4, 2     0.455, 0.517  −12.18       +11.45         −7.92, −1.57        build/hand/bank-tt
slow    4, 2     0.640, 0.649  −17.49       +18.54         −10.11, −0.86       build/hand/bank-slow
fast    5, 3     0.517, 0.663  −6.37        +6.10          −2.90, +0.55        build/hand/bank-fast
======  =======  ============  ===========  =============  ==================  ====================

The bands are those that the loop bench assumes.

What is left
------------

The row holds at fast and is missed at tt and slow. The remaining phase comes
from the first few hundred picoseconds, not from a tail. The largest bit's
gate (156u of switch) loads its driver about twice as much as the middle
bit's, so its edges come later, and a switch connects only once its plates
have fallen, while it lets go as soon as its gate falls below a threshold. In
the step down (b1 clears, b2 sets) the tank runs near band 0 for about 0.3 ns,
and in the step up b2 lets go about 0.2 ns after b1 connects. Next to the old
cell's 10 ns this was hidden.

Hand runs at tt on the same deck (filter at 0.48 and 0.53 V for the first four,
at the bench's lock voltages for the others), each a change of the cell:

==============================================================  ===========  =============  ===============
Cell                                                            kick up/ps   kick down/ps   Run
==============================================================  ===========  =============  ===============
pull-downs 1u, 2u, 4u and scaled resistors, no pull-up          −16.0        +12.3          build/dev/new1-tt
as above with NMOS pull-ups 1u, 2u, 4u                          −10.2        +15.4          build/dev/new2-tt
pull-downs 2u, 4u, 8u                                           −11.2        +12.0          build/dev/new3-tt
pull-downs 3u, 6u, 12u, pull-ups 2u, 4u, 8u (342e48c)           −10.5        +12.0          build/dev/new4-tt
as 342e48c at the lock voltages                                 −12.1        +11.6          build/dev/probe4-tt
pull-downs 6u, 12u, 24u, inverter PMOS 2u, 4u, 8u               −12.3        +12.6          build/dev/x2-tt
a 10u PMOS across b2's switch gated by bb, stronger inverter    −10.4        +11.7          build/dev/x3-tt
==============================================================  ===========  =============  ===============

Larger pull-downs load the bit's driver further, which slows the edge that
they were meant to speed. A PMOS across the switch did not turn on before the
NMOS. Gating the pull-downs from a second inverter on vreg, off the bit's
driver, made the step worse at slow (−27.7 ps up and +24.5 ps down against
−17.5 and +18.5 ps, build/dev/x4-slow), because two inverters on vreg are
slower there than the driver's own edge.

A sharper edge on the bank bits is what is left, either from a stronger output
stage for the bank in the logic's drivers or from a local buffer on vdd in the
cell, which needs a vdd pin on the oscillator.

Bank driver
-----------

The bank now has its own driver on vdd (bankdrv), placed in the top level
between the pins b0 to b2 and the oscillator. Each bit gets two inverters
scaled to its own gate load, about 45u, 91u and 182u of gate on b0, b1 and b2,
so every stage has the same fanout on every bit and the three switch gates move
together. The pins now see 3u, 6u and 12u of gate instead of the switches.

============  ===============  ===============
Bit           first stage N/P  output stage N/P
============  ===============  ===============
b0            1u / 2u          4u / 8u
b1            2u / 4u          8u / 16u
b2            4u / 8u          16u / 32u
============  ===============  ===============

The bank bench drives the pins through the project's drivers as before, and
the bank-step deck of the model and loop benches now passes the bits through
the bank driver as well. Results, schematic, hand runs of the bank bench with
the bank driver (build/hand/bank2-CORNER):

======  =======  ============  ===========  =============  ==================
Corner  Bands    Lock (V)      kick up/ps   kick down/ps   1 ns up/down (MHz)
======  =======  ============  ===========  =============  ==================
tt      4, 2     0.455, 0.517  −6.23        +5.10          −4.19, −2.01
slow    4, 2     0.640, 0.649  −8.65        +6.39          −5.57, −3.64
fast    5, 3     0.517, 0.663  −3.34        +2.48          −0.71, +0.21
======  =======  ============  ===========  =============  ==================

The row bank_kick holds at every corner, with 1.35 ps of margin at slow. The
band frequencies at vmid match the runs without the driver to the printed
0.1 MHz.

The sizes came from the two switch decks of the bench alone, with the
earlier runs' lock voltages (build/dev/drv/TAG, schematic).

======================================  ======  ===========  =============  ==================
Bank driver                             Corner  kick up/ps   kick down/ps   Run
======================================  ======  ===========  =============  ==================
output PMOS 3 x NMOS, first stage N=P   tt      −7.55        +3.94          build/dev/drv/a
committed sizes                         tt      −6.24        +5.07          build/dev/drv/b
b0 and b1 1.5 x, b2 1.5 x and 2 x       tt      −6.36        +5.02          build/dev/drv/c
committed sizes                         slow    −8.62        +6.38          build/dev/drv/bs
b2's buffer 1.25 x                      slow    −8.47        +5.93          build/dev/drv/ds
======================================  ======  ===========  =============  ==================

In the first row the output stage is 3u, 6u and 12u of NMOS with three times
that of PMOS. In the third row b2's first stage is 1.5 times and its output
stage twice the committed one.

With a rising output that leads, the connecting bit turned on about 85 ps
before the released bit let go, and the step up ran on band 6 meanwhile. A
larger driver did not help, because the heavier pin slows the bench driver's
own edge by as much as the larger output stage gains. What is left is about
0.1 ns from the pin to the switch gate at every bit, during which the tank
stays on the old band, and at slow about 30 ps by which b2 still lets go after
b1 connects.
