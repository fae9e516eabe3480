VCO pair widened for start-up margin
====================================

The first cut used a 24u/0.13u cross-coupled pair. At 2 mA a device it needed
0.78 V of gate-source voltage, which left the tail node at 0.17 V. The tail
mirror was then in its linear region and gave 3.7 mA instead of 4 mA, and the
negative conductance of the pair was only 1.8 times the tank loss (hand bench
vco_tune.sp at the typical corner, band 3, vtune 0.55 V).

The pair is now 80u/0.13u. The tail node rises to 0.30 V, the mirror gives
4.07 mA at rest, and the start-up margin at the typical corner is 3.0 on
band 3 and 2.7 on band 7, where the bank adds its switch loss. The extra gate
capacitance (about 0.14 pF a side) was taken back from the fixed MIM capacitor.

The margin stays a little under the planned 3 to 4 because at this current
density the pair reaches gm/Id of only about 9 (threshold 0.48 V with the
source at 0.3 V), and widening further adds capacitance faster than gm.

The hand bench gives the following at band 3 and band 7, vtune 0.55 V.

======  ============  ============  ============  ================
Corner  Tail at rest  Margin b3     Margin b7     Swing b3 / b7
======  ============  ============  ============  ================
tt      4.07 mA       2.96          2.69          0.96 / 0.87 V
slow    3.99 mA       2.56          2.29          0.91 / 0.81 V
fast    4.15 mA       3.28          3.02          0.99 / 0.92 V
======  ============  ============  ============  ================

The swing is the peak of v(outp) − v(outn). While oscillating, the vco draws
4.3 mA from vreg on average because the tail node rides up with the swing.
