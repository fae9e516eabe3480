VCO fixed capacitance on vvar, withdrawn
========================================

To close the crossing miss of the bank's span (range_low 2.9955 GHz at ss, bcs passives and -40 C), we moved most of the fixed tank capacitance into gate oxide, AC-coupled to the tank by 6.4 pF of MIM and held at vvar through 2 kohm, and made the bank steps about 44 MHz. The vco bench then met its rows at tt, slow, fast and all four crossings, with at least 14 MHz of margin at the opposing crossings, and the pushing against vreg fell from about -75 to -8 MHz/V (VCO range at the corner crossings, VCO fixed capacitance and pushing).

The whole transistor loop at the slow corner then missed lock_corners (settle_ratio 2.46 against 0.5, schematic, ``signoff sim`` of the loop bench into ``build/integ/loop-slow``). The phase error rose from -100 ps to +220 ps and was still there after 50 reference cycles, while ser climbed 8.5 mV, which is the loop following an oscillator that was drifting down.

A held run of the whole top level at slow with the pump off (300 ns, ``build/integ/drift``) shows the cause. The oscillator reads 3001.0 MHz from 15 to 40 ns, where the loop bench's calibration reads it, and settles at 2995.5 MHz after about 100 ns. vvar moves by up to 11 mV over the same time, because the start of the oscillation pushes charge from the large gate capacitors through 2 kohm into vvar, whose source is the bias block's slow low-pass, and the tank now pushes at about -247 MHz/V against vvar. Release 0.1's capacitance in the same run (``build/integ/drift-oldvco``) settles by only 1.7 MHz, which is the start-up charge on vtune that the calibration already allows for.

The fixed capacitance went back to release 0.1's, and only the tail gate filter of that work stays. The crossing miss of range_low is open again and listed, and so is the pushing against vreg. A next attempt must keep vvar still at start-up (a stiff bias for the gates, or a local decoupling capacitor large against the gates' charge) and be checked by a held run of at least 150 ns at slow before the loop is run.

Gate bias from a local low-pass
-------------------------------

The current design keeps the gate capacitance but no longer ties its bias
resistors to vvar. They go to vfix, which is vvar through 40 kohm with 40 pF
of MIM to vss, inside the vco. The charge that the gates take at start-up
comes from that capacitor, which moves by up to 5 mV and then recovers from
vvar with a time constant of 1.6 us. vvar sees a current of a few tenths of
a microampere at most. Three other changes keep the gates themselves from
drifting after the kick:

* The gate bias resistors are 1.5 kohm instead of 2 kohm.
* The coupling capacitor is 2.5 times the gate instead of 4 times, so the
  gate node carries less capacitance and settles in about 10 ns.
* The gate sees 0.7 of the swing instead of 0.8, so its troughs stay further
  above threshold and it takes less charge.

With 2 kohm, a 6.4 pF coupling capacitor and 40 pF on vfix, the held run at
slow still drifted by 2.10 MHz in band 4 at 0.597 V, because the gates
settled with a time constant of about 16 ns (``build/vco3/held/d2-slow``).
With 1 kohm it drifted by 1.75 MHz, at 8% less swing
(``build/vco3/held/d3-slow``).

The held run is our own deck (``build/vco3/held.py``), with release 0.2's
committed bias block and LDO, the oscillator, coil, prescaler, output buffer
and the loop filter holding vtune with the pump off. The tank is kicked as
in the loop bench (.ic of 1.05 and 0.85 V on outp and outn), and the run lasts
150 ns, schematic. Each netlist is held in the band that its search picks
for 3.0 GHz at that corner, at that band's lock voltage, and both are also
held at slow in band 4 at 0.597 V, the point of the earlier run. The run
folders are ``build/vco3/before-held-CORNER`` and ``build/vco3/held-CORNER``
(``-slow-b4`` for the last two rows).

======  ====================  ============  =============  ======  ============  ============
Corner  Netlist, band, vtune  15 to 40 ns   120 to 150 ns  Drift   vvar after    vfix after
                              (MHz)         (MHz)          (MHz)   15 ns (mV)    15 ns (mV)
======  ====================  ============  =============  ======  ============  ============
slow    0.1, 3 at 0.418 V     3004.29       3002.24        -2.05   10.3          -
slow    new, 4 at 0.672 V     2999.78       2998.71        -1.07   8.5           0.3
tt      0.1, 5 at 0.611 V     3001.05       2999.81        -1.24   2.2           -
tt      new, 4 at 0.478 V     3002.77       3001.25        -1.52   2.1           0.1
fast    0.1, 6 at 0.529 V     3013.83       3012.16        -1.67   10.6          -
fast    new, 5 at 0.510 V     3014.47       3012.82        -1.65   9.7           0.4
slow    0.1, 4 at 0.597 V     2984.70       2983.08        -1.62   10.2          -
slow    new, 4 at 0.597 V     2990.48       2988.91        -1.57   9.2           0.3
======  ====================  ============  =============  ======  ============  ============

At slow and fast both netlists pull vvar down by about 25 mV in the first
5 ns, which is the kick acting on the varactor bias, and it recovers within
30 ns. From 15 ns on, vvar moves no more than in release 0.1, and vfix by
under 0.5 mV. Most of the drift that is left is vtune settling by about 7 mV
after the kick, as in release 0.1. It stays under the 1.7 MHz that the
calibration allows at every corner. At tt it is 0.3 MHz above release 0.1's
because band 4 locks at 0.48 V, where the tuning curve is steeper (186
against 157 MHz/V), so the same movement of vtune counts for more.
