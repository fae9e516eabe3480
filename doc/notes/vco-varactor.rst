VCO varactor bias at 0.9 V, and Kvco outside its ±10% budget
============================================================

Design
------

The varactors are sg13_lv_nmos devices in inversion mode. The gate is coupled
to the tank through a 0.73 pF MIM capacitor and biased from vvar through
15 kΩ, and source and drain sit on vtune. Raising vtune takes the channel out
of inversion, so the capacitance falls and the frequency rises, as the pump
expects. There are three segments of 16u x 0.5u on each side, split only to keep
each coupling capacitor small against its bias resistor (11 ns).

What failed
-----------

The plan puts vvar near 0.70 V and staggers the segment biases below it with a
resistor ladder, to hold Kvco within ±10% over 0.35 to 0.75 V. In simulation the
inversion edge of the varactor lies about 0.42 V below its gate bias (0.3 V of
threshold plus the body effect of vtune on the source), so a segment biased at
vvar tunes hardest near vtune = vvar − 0.42 V. At 0.70 V that is 0.28 V, below
the window. Even at 0.90 V, the top of the range the bias block can give, the
steepest point sits near 0.45 V, and the tank swing on the gate (about 0.45 V a
side) only spreads it. Every tap below vvar moves more of the tuning further
below the centre of the window, which makes the spread worse, not better.

On band 3 at the typical corner, with the stand-in loads, one bias at 0.9 V gave
Kvco from −24% to +14% of its mean and taps at 0.9, 0.86 and 0.83 V gave −31% to
+18%, so the ladder was removed and every segment is biased from vvar. The
bias block is asked for vvar = 0.90 V, and the vco draws no current from it.

Result
------

The vco bench (schematic, real prescaler and buffer on the tank) gives the
following Kvco, taken from the 0.1 V slopes between 0.30 and 0.80 V. The spread
is the worst band of the eight against that band's mean. Inside the locking
range (vmid ± 0.13 V, the slopes at 0.45, 0.55 and 0.65 V) the spread stays
within the budget.

======  ======================  ==================  ==================
Corner  Kvco at 0.55 V (MHz/V)  0.35 to 0.75 V      0.45 to 0.65 V
======  ======================  ==================  ==================
tt      166 to 188              −22% to +13%        −9% to +6%
slow    159 to 177              −26% to +15%        −10% to +7%
fast    176 to 201              −18% to +11%        −8% to +6%
======  ======================  ==================  ==================

Band coverage and overlap still meet their limits at all three corners, so
the shortfall falls on the loop's gain budget, which should be checked
against the measured curves rather than a single Kvco.

What would fix it
-----------------

The segments need gate biases that reach above the window. With vvar = 1.1 V
and taps at 1.10, 0.99 and 0.88 V, the same band gave Kvco from −21% to +14%,
and a fourth, higher segment would be needed to reach ±10%. That needs a bias
above 0.9 V from the bias block (for example derived from vreg), or a varactor
whose tuning terminal is the gate with the sign of Kvco turned round elsewhere
in the loop.
