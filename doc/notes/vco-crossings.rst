VCO range at the corner crossings
=================================

This design was withdrawn from release 0.2 because it made vvar move at start-up (VCO fixed capacitance on vvar, withdrawn). The figures below are those of the withdrawn netlist.

The bank has eight bands about 44 MHz apart at typical, each about 80 MHz
wide over the 0.30 to 0.80 V window. Where the bands sit depends on three
kinds of capacitance with their own corners: the MIM (cap_cmim, 10% either
way between bcs and wcs), the gate oxide (4% either way between ff and ss)
and the junctions. At the slow and fast corners the passives and the
transistors move the tank in opposite directions and partly cancel. The
ranges of the specification also allow them to move together. ss
transistors with bcs passives at -40 C give the highest tank, and ff with
wcs passives at 105 C the lowest.

What failed
-----------

On release 0.1's netlists the vco bench gave range_low = 2.9955 GHz at ss,
bcs, -40 C and 1.2 V, above the 2.98 GHz of the specification, and
range_high = 3.1265 GHz at ff, wcs, 105 C, only 6.5 MHz inside its limit.
The two crossings moved the ends of the bank 127 MHz up and 118 MHz down from
typical, while the bank reached only 111 and 125 MHz past the two ends of
the range.

Most of the fixed capacitance was MIM (0.58 pF across the tank, the same as
1.16 pF a side), so the MIM spread set most of it. Swapping the
0.7 pF a side of gate capacitance for MIM of the same value moved both
crossing ends a further 27 MHz out, so gate oxide is the capacitance that
spreads less.

Fix
---

* Half of the fixed MIM moved into the gate capacitance, which is now
  AC-coupled and biased from vvar (see VCO fixed capacitance and pushing).
  With the coupling capacitor's own share of MIM, this narrows the spread by
  about 13 MHz at each end.
* The bank capacitors and switches are 7.5% larger, so the steps grew from
  about 42 to 44 MHz and the span by about 10 MHz at each end.
* The varactors are 5% wider. This gives back the band width that the larger
  tail swing (see VCO tail gate filter) took away.
* The fixed MIM across the tank was trimmed to centre the span.

Results
-------

vco bench, schematic, with the real prescaler and output buffer on the tank.
Each figure is release 0.1, then release 0.2. The first three rows are the
signoff corners, and release 0.1's figures there come from its signoff run.
The others are the crossings, run on both netlists in a configuration of
their own with the same bench.

=============  =======  =====  ======  ========  ================  ================  =============
Corner         Process  vdd    Temp    Passives  range_low (GHz)   range_high (GHz)  overlap (MHz)
=============  =======  =====  ======  ========  ================  ================  =============
tt             tt       1.20   27 C    typ       2.869, 2.849      3.245, 3.242      38.4, 36.6
slow           ss       1.14   105 C   wcs       2.812, 2.816      3.203, 3.236      30.5, 28.6
fast           ff       1.26   -40 C   bcs       2.923, 2.881      3.282, 3.246      47.6, 45.3
ss cold bcs    ss       1.14   -40 C   bcs       2.996, 2.964      3.376, 3.353      40.6, 39.8
ss cold bcs    ss       1.26   -40 C   bcs       2.995, 2.964      3.375, 3.353      40.4, 39.6
ff hot wcs     ff       1.14   105 C   wcs       2.757, 2.745      3.127, 3.135      35.3, 32.7
ff hot wcs     ff       1.26   105 C   wcs       2.757, 2.745      3.127, 3.134      35.2, 32.6
ss cold        ss       1.14   -40 C   wcs       2.814, 2.815      3.209, 3.237      30.4, 29.3
ff hot         ff       1.14   105 C   bcs       2.925, 2.884      3.279, 3.245      43.4, 40.6
=============  =======  =====  ======  ========  ================  ================  =============

Both opposing crossings now hold with at least 14 MHz of margin (2.964 GHz
against 2.98 GHz and 3.134 GHz against 3.12 GHz), and the overlap stays at
least 28 MHz everywhere. Kvco, read as the slope from 0.5 to 0.6 V, is 166 to
187 MHz/V at typical over the eight bands (166 to 188 MHz/V in release 0.1).
