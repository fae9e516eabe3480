PFD sign over the whole period
==============================

Release 0.2's edge flop drove its output as a NAND of its dynamic node and its clock, so an output fell with its input instead of holding until reset.
div is high for 3.3 ns and ref for 5 ns, so beyond those phase errors the detector pumped the wrong way, and over a cycle slip the mean came out as up whichever way the frequency was off.
No loop deck saw it, because every one starts within 100 ps of lock and the model's PFD was ideal.

Four holding flops were tried, and the product carries the fourth. Their records are the attempts PFD holding flop 1 to 4.

The PFD bench now slips div against ref at 1 MHz and 3.2 MHz, fast and slow, with the PFD loaded by the pump's switch gates and both inputs from the loop decks' two-inverter driver.
Up is read as upb low and down as dn high, because those are the gates of the switches into vcp.
From each reference cycle it takes up minus down against the phase error, over one whole period of phase.
With release 0.2's flop in a copy of the third attempt's top level, the typical corner gave these figures, and release 0.2's PFD itself gives 9.76 ns of wrong-sign width and two slips of the wrong sign (PFD bench at tt, build/pfd-old).

============  ==============  ======================
Slip          Mean per cycle  Wrong-sign phase width
============  ==============  ======================
1 MHz fast    +984 ps         6.73 ns
1 MHz slow    +1045 ps        3.13 ns
3.2 MHz fast  +799 ps         6.51 ns
3.2 MHz slow  +1122 ps        2.98 ns
============  ==============  ======================

A VCO that leaves the band search fast beyond the lock-in range is therefore pushed further up and never locks.

First fix: a holding flop that loses edges in reset
---------------------------------------------------

The first holding flop took the clock pull-up out of the NAND, so y fell at the clock edge and rose only when reset cleared x, with a weak latch keeping y static.
Reset still cleared x and blocked its precharge, so an edge that arrived during reset was lost.
When div leads by nearly a period, its next edge falls in the reset that ref has just started, and the detector then sees div late by that amount and pumps up.
The 1 MHz fast slip at tt showed six wrong cycles from -9.3 to -9.8 ns of phase error, up minus down reaching +502 ps, 0.59 ns of wrong-sign width in all.
This is the blind zone of a plain tristate PFD, and its width is about the reset time, so the 150 ps reset delay that the pump needs cannot be traded for it.

Second fix: reset leaves x alone
--------------------------------

Reset now only pulls y up, through a device strong enough to hold y high against the set stack.
x is drained once y has fallen, by a stack gated by q and clk, so one edge sets y once.
An edge that arrives during reset keeps x charged, fights the reset device and loses until reset ends, and then sets y.
Three wrong cycles were left at -9.6 to -9.8 ns (up to +207 ps, 0.30 ns).
Their div edge came while dn was still set from the previous one, after ref's edge but before its reset reached the flops.
dn's x was drained at once because q was high, so the edge was gone when the reset came.

Third fix: drain only after a fall in this pulse
------------------------------------------------

A node p remembers that y was high during the present clock pulse.
It is pulled up whenever y is high and cleared only while clk is low with y set, and the drain stack needs it.
An edge on a flop that is still set therefore stayed in x while its clock was high, and set y again as the next reset ended.
The slips then showed no wrong-sign cycle at tt, slow and fast.

The loop bench found the fault in it.
In the ten whole-transistor cycles at 3.1 GHz the divider gives one edge before the first ref edge, so dn starts set.
The next div edge came 80 ps before ref, found dn set, and was held instead of dropped, so after the reset dn was set again.
With div a little ahead of ref this repeated every cycle, dn stayed high for nearly the whole period, vcp fell from 0.50 to 0.11 V in 40 ns and the loop slipped a cycle at every corner.
A saturating detector drops that edge, and so must the flop.

Fourth fix: hold only when the other edge is in
-----------------------------------------------

An edge that finds its own output set is now drained at once when the other side is idle, that is when the other y is clear and the other flop holds no edge (a NAND of its clock and its x).
It waits in x only when the other edge has already come, so it is counted after that edge's reset, as the second fix meant.
That drain path also needs rstb high, and its rstb device sits next to x. Without it the reset, by clearing the other y, opened the path under an edge that was already held, drained x to 0.7 V while q was still high, and the edge set dn 1.2 ns late. With the rstb device at the far end, x shared its charge with the path's inner nodes during reset at slow, with the same result.
The decision is a race between that drain and the other flop's NAND, which blocks it once the other edge is in.
With the drain stack at 0.6 um the drain lost the race for leads of over 100 ps, so the ten-cycle check still ran away. The path is now 2 um wide, with only the device next to x kept at 0.6 um so that x shares little charge with the path, and the decision turns at a lead of 30, 10 and 30 ps at tt, slow and fast.
The PFD bench measures that lead (race_ps) from short runs with a second div edge 40 ps behind to 100 ps ahead of ref.
The slips start their slipping edges 0.3 of a phase step off, so no div edge lands exactly on a ref edge.

With the fourth fix the slips show no wrong-sign cycle and every slip's mean has the right sign at tt, slow and fast, and the ten-cycle check at 3.1 GHz holds lock at tt. The whole loop's typical operating point, an op analysis where the flops' .ic does not act, then found no solution at any corner in the clean-clone CI of fad776c, so the loop bench could not run. It now takes that start from a 2 ps transient's initial solution, where the .ic acts (the note PFD operating point half set).
The reset path gained an inverter for the active-low reset, and its slow inverter went from 0.2 to 0.35 um long to keep the reset delay clear of 150 ps at fast. The wider drain and the NAND that tells the other flop an edge is pending load the flops, so the reset delay grew by about half again over release 0.2's (265, 384 and 182 ps).

======  ===========  ===========  ==============  ================  ==========
Corner  Reset delay  Early flip   Wrong-sign      Slip sign errors  Race lead
======  ===========  ===========  ==============  ================  ==========
tt      413.1 ps     -0.03 ps     0 ns            0                 30.2 ps
slow    587.7 ps     -0.03 ps     0 ns            0                 10.0 ps
fast    289.0 ps     -0.26 ps     0 ns            0                 30.3 ps
======  ===========  ===========  ==============  ================  ==========

These are the fourth attempt's figures from the PFD bench on the schematic in the clean-clone CI of fad776c (the hand runs in build/pfd-v8 gave the same).
An edge held through a reset sets its output only if its input is still high when the reset ends (div is high for 3.3 ns), and the model's detector follows the same rules.
