VCO fixed capacitance and pushing
=================================

This design was withdrawn from release 0.2 because it made vvar move at start-up (VCO fixed capacitance on vvar, withdrawn). The figures below are those of the withdrawn netlist.

About two thirds of the tank capacitance is fixed. Most of that is gate
oxide (XMF1, XMF2, 460u/0.3u a side) because its corner spread is well under
the MIM's (see VCO range at the corner crossings). Each gate is coupled to the
tank through 6.4 pF of MIM and held at vvar through 2 kohm, with the source,
drain and bulk on vss. The rest is 0.28 pF of MIM across the tank, which sets
the centre of the bank.

What failed
-----------

In release 0.1 the gates of the fixed capacitance sat on the tank itself, so
their DC bias was the tank's DC level, vreg. The swing takes the gate down to
about 0.5 V at each trough, near threshold, and the capacitance follows the
bias there. Held runs of band 5 at vtune = 0.55 V gave a pushing of about
-75 MHz/V against vreg. Through the LDO's 27 to 30 dB of rejection at slow
this path alone gave about 3.5 ps peak to peak of supply-induced jitter.
Replacing the gate capacitance with MIM of
the same value brought it to -4 MHz/V, so almost all of it came from these
gates.

Fix
---

The gates are now AC-coupled and biased from vvar, a vss-referenced node with
48 to 51 dB of supply rejection at 0.7 MHz. The coupling capacitor is four
times the gate, so a fifth of the MIM spread comes back in and the gate sees
0.8 of the swing. The 2 kohm bias resistor puts the corner of the coupling
near 10 MHz, so vreg ripple below that does not reach the gates. We also
moved half of the fixed MIM into the coupled gates to narrow the corner
spread, which makes the pushing against vvar larger. The bias resistors load
the tank by about 0.2 mS, which the tail current makes up (see VCO tail gate
filter).

Results
-------

``benches/hand/vco_tune.sp``, schematic, band 5 at vtune = 0.55 V, held runs
at 10 mV either side of vreg = 0.95 V and vvar = 0.90 V. Release 0.1 is the
same deck on release 0.1's netlist.

======  =========  ===============  ===============
Corner  Netlist    vreg (MHz/V)     vvar (MHz/V)
======  =========  ===============  ===============
tt      0.1        -77.9            -149
tt      0.2        -7.7             -247
slow    0.1        -79.5            -128
slow    0.2        -5.8             -248
fast    0.1        -69.5            -172
fast    0.2        -10.8            -245
======  =========  ===============  ===============

For a 10 mV supply sine at slow, with the LDO at 30 dB and vvar at 48 dB of
rejection, the tank moves by about 25 kHz through vreg and 5 kHz through vvar
in release 0.1, and by about 2 kHz and 10 kHz now. The vvar path now leads,
so its rejection in the bias block matters more than before. These are
quasi-static figures, and the swept pushing bench gives the ones that count.
