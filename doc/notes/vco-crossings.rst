VCO range at the corner crossings
=================================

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

With release 0.1's fixed capacitance the vco bench gave range_low = 3.000 GHz
at ss, bcs, -40 C and 1.14 V, above the 2.98 GHz of the specification, and
range_high = 3.1265 GHz at ff, wcs, 105 C and 1.26 V, only 6.5 MHz inside its
limit. The two crossings moved the ends of the bank 127 MHz up and 122 MHz
down from typical, while the bank reached only 107 and 128 MHz past the two
ends of the range.

Most of the fixed capacitance was MIM (0.58 pF across the tank, the same as
1.16 pF a side), so the MIM spread set most of it. Swapping the
0.7 pF a side of gate capacitance for MIM of the same value moved both
crossing ends a further 27 MHz out, so gate oxide is the capacitance that
spreads less.

A first fix moved half of the fixed MIM into gate capacitance biased from
vvar. It held the crossings but moved vvar at start-up and was withdrawn
(VCO fixed capacitance on vvar, withdrawn).

Fix
---

* Half of the fixed MIM is now gate capacitance, AC-coupled to the tank and
  biased from a local low-pass of vvar (see VCO fixed capacitance and
  pushing). With the coupling capacitor's own share of MIM, this narrows the
  spread by 9 MHz at ss, bcs, -40 C and by 12 MHz at ff, wcs, 105 C.
* The bank capacitors and switches are 7.5% larger, so the steps grew from
  about 42 to 44 MHz and the span by about 10 MHz at each end.
* The varactors are 3% narrower. The bias resistors of the gates load the
  tank, and the smaller swing that follows makes the varactors tune a little
  harder, so this keeps Kvco within a few percent of release 0.1's.
* The fixed MIM across the tank was trimmed to centre the span between the
  two opposing crossings.

Results
-------

vco bench, schematic, with the real prescaler and output buffer on the tank.
Each cell gives release 0.1's fixed capacitance first and this design
second. The first three rows are the signoff corners, and the others are
the crossings of the crossings configuration.

=============  =======  =====  ======  ========  ================  ================  =============
Corner         Process  vdd    Temp    Passives  range_low (GHz)   range_high (GHz)  overlap (MHz)
=============  =======  =====  ======  ========  ================  ================  =============
tt             tt       1.20   27 C    typ       2.873, 2.849      3.248, 3.244      39.0, 36.9
slow           ss       1.14   105 C   wcs       2.815, 2.808      3.206, 3.227      31.2, 28.6
fast           ff       1.26   -40 C   bcs       2.927, 2.891      3.284, 3.261      47.7, 45.9
ss_bcs_cold    ss       1.14   -40 C   bcs       3.000, 2.967      3.380, 3.358      42.1, 39.8
ff_wcs_hot     ff       1.26   105 C   wcs       2.759, 2.744      3.127, 3.134      34.4, 31.8
ss_cold_low    ss       1.14   -40 C   wcs       2.817, 2.805      3.214, 3.227      32.1, 29.1
ff_hot_low     ff       1.14   105 C   bcs       2.927, 2.895      3.278, 3.259      42.4, 40.0
=============  =======  =====  ======  ========  ================  ================  =============

Both opposing crossings now hold with 13 MHz of margin (2.967 GHz against
2.98 GHz and 3.134 GHz against 3.12 GHz), and the overlap stays at least
28 MHz everywhere.

Kvco
----

Taken band by band as the slope of each 0.1 V step of the tuning curve, the
new design is within 5% of release 0.1's at tt, slow and fast (from -4.9% to
+4.9%). At the crossings it is within -4.3% to +3.0% from 0.4 to 0.7 V, and
the outer steps differ by up to -8.3% (0.7 to 0.8 V at ss, bcs, -40 C) and
-8.2% (0.3 to 0.4 V at ff, bcs, 105 C).

Kvco at the lock voltage moves more than that, because the bands no longer
sit in the same place against 3.0 and 3.1 GHz, and a band that locks high in
the window tunes more gently. The table gives the band that the search
picks at vmid, its lock voltage and the slope of the 0.1 V step that holds
it, for 3.0 and 3.1 GHz.

=============  ==========================================  ==========================================
Corner         Release 0.1                                 This design
=============  ==========================================  ==========================================
tt             5 at 0.61 V, 157; 2 at 0.47 V, 186          4 at 0.48 V, 186; 2 at 0.53 V, 184
slow           3 at 0.42 V, 175; 1 at 0.45 V, 180          4 at 0.67 V, 150; 2 at 0.67 V, 156
fast           6 at 0.53 V, 180; 4 at 0.68 V, 171          5 at 0.51 V, 184; 3 at 0.62 V, 172
ss_bcs_cold    7 at 0.30 V, 185; 5 at 0.43 V, 192          7 at 0.48 V, 190; 5 at 0.59 V, 176
ff_wcs_hot     2 at 0.60 V, 177; 0 at 0.64 V, 175          2 at 0.60 V, 181; 0 at 0.60 V, 189
ss_cold_low    4 at 0.65 V, 146; 1 at 0.41 V, 193          4 at 0.66 V, 142; 2 at 0.66 V, 149
ff_hot_low     6 at 0.57 V, 176; 3 at 0.49 V, 177          5 at 0.53 V, 181; 2 at 0.41 V, 182
=============  ==========================================  ==========================================

Kvco is in MHz/V. Over all corners and crossings it spans 142 to 190 MHz/V,
against 146 to 193 MHz/V before. At slow both rates now lock near 0.67 V,
which brings the loop's slow-corner crossover closer to its lower limit, so
the model bench should be rerun at slow on this netlist.

Bank codes held over temperature
--------------------------------

The crossing drift bench finds each rate's band at -40 C and at 105 C and
locks it at both. The lowest and highest lock voltages over those cases are
below, schematic, release 0.1's fixed capacitance first. All stay inside the
0.30 to 0.80 V window, and the bottom crossing no longer sits on its edge.

=============  ===================  ===================
Corner         Lowest (V)           Highest (V)
=============  ===================  ===================
ss_bcs_cold    0.300, 0.476         0.475, 0.615
ff_wcs_hot     0.556, 0.585         0.638, 0.599
ss_cold_low    0.380, 0.655         0.700, 0.672
ff_hot_low     0.463, 0.404         0.565, 0.638
=============  ===================  ===================

The run folders are ``build/vco3/vco-CORNER`` and ``build/vco3/drift-CORNER``
for this design, ``build/vco3/before-vco-CORNER`` for release 0.1 at the
signoff corners, and the integration runs ``build/integ/cross/vco-CORNER``
and ``build/integ/cross/drift-CORNER`` for release 0.1 at the crossings.
