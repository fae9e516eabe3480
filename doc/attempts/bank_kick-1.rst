Bank kick, attempt 1: pull-downs, pull-ups and scaled bias on every bank bit
============================================================================

Row: bank_kick.
Change: each bank bit gained an NMOS pull-down on both switch nodes gated by the bit, an NMOS pull-up from vreg gated by the bias inverter and bias resistors scaled inversely with the bit (24, 12 and 6 kohm), so that a bit connects and lets go within a nanosecond instead of about 10 ns. The pins b0 to b2 still drove the switch gates directly. The netlist is spice/vco.sp of commit 342e48c, and the note VCO bank switch that connects slowly gives the sizes.
Runs: bank bench, schematic, hand runs at 342e48c in build/hand/bank-tt, build/hand/bank-slow and build/hand/bank-fast.
Result: the cell before this change added 115 ps up and 604 ps down at tt (build/dev/old-tt). With the change the bench gave the following.

======  ===========  =============  =======
Corner  kick up/ps   kick down/ps   kick_ps
======  ===========  =============  =======
tt      −12.18       +11.45         12.18
slow    −17.49       +18.54         18.54
fast    −6.37        +6.10          6.37
======  ===========  =============  =======

The row held at fast only. What was left came from the first few hundred picoseconds, because the largest bit's gate loaded its pin driver about twice as much as the middle bit's and its edges came late.
Kept, and followed by attempt 2.
