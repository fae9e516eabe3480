VCO fixed capacitance and pushing
=================================

About two thirds of the tank capacitance is fixed. Most of that is gate
oxide (XMF1, XMF2, 510u/0.3u a side), because its corner spread is well under
the MIM's (see VCO range at the corner crossings). Each gate is coupled to the
tank through 4.7 pF of MIM and biased through 1.5 kohm from vfix, with the
source, drain and bulk on vss. vfix is vvar through 40 kohm, held by 40 pF of
MIM to vss. The rest of the fixed capacitance is 0.29 pF of MIM across the
tank, which sets the centre of the bank.

What failed
-----------

In release 0.1 the gates of the fixed capacitance sat on the tank itself, so
their DC bias was the tank's DC level, vreg. The swing takes the gate down to
about 0.5 V at each trough, near threshold, and the capacitance follows the
bias there. Held runs of band 5 at vtune = 0.55 V gave a pushing of about
-75 MHz/V against vreg, and replacing the gate capacitance with MIM of the
same value brought it to -4 MHz/V, so almost all of it came from these gates.

Fix
---

The gates are now AC-coupled and biased from vvar, a vss-referenced node with
48 to 51 dB of supply rejection at 0.7 MHz. The coupling capacitor is 2.5
times the gate, so the gate sees 0.7 of the swing and takes less charge at
start-up. The MIM in series brings back about 30% of its own spread.

The bias reaches the gates through a local low-pass (40 kohm and 40 pF, a
corner near 100 kHz). The gates take up to about 0.2 pC from their bias when the
tank starts, and the local capacitor gives it, so vfix steps by up to 5 mV
and vvar stays where the bias block holds it (VCO fixed capacitance on vvar,
withdrawn). The 1.5 kohm gate resistors settle the gates in about 10 ns and
load the tank by about 0.34 mS a side, which costs 4 to 6% of the swing at
the same tail current.

Against vvar the tank now pushes by about -240 MHz/V, against -157 MHz/V in
release 0.1, where the varactors were the only path. The gates add the
difference through vfix, which follows vvar only below 100 kHz, so vvar
ripple at 0.7 MHz reaches the gates about 17 dB down. The
pushing bench holds vvar for its gain and takes the transfer to vvar at the
vco's port, so it does not credit this filter and overstates the vvar path
above 100 kHz.

Results
-------

The pushing bench's own measurement (``measure()`` of the pushing module,
band 5 at vtune = 0.55 V, levels 20 mV either side of vreg = 0.95 V and
vvar = 0.90 V) gives the following, schematic, with release 0.2's committed
bias block and LDO. Each cell gives release 0.1's fixed capacitance first and
this design second. The run folders are ``build/vco3/before-push-CORNER``
and ``build/vco3/push-CORNER``.

======  ===================  ===================
Corner  vreg (MHz/V)         vvar (MHz/V)
======  ===================  ===================
tt      -76.4, -6.7          -153, -235
slow    -78.7, -5.9          -130, -229
fast    -67.9, -8.3          -176, -241
======  ===================  ===================

The crossings have no corner in the pushing bench, so they were checked with
held runs of the same band and vtune, 10 mV either side, an ideal bias
current and the real prescaler and buffer on the tank (``build/vco3/quick``,
summed in ``build/vco3/quickpush.out``). These figures are resolved to about
0.5 MHz/V.

=============  ===================  ===================
Corner         vreg (MHz/V)         vvar (MHz/V)
=============  ===================  ===================
tt             -73.5, -6.0          -157, -238
slow           -69.0, -3.0          -148, -244
fast           -71.0, -9.0          -166, -230
ss_bcs_cold    -134, -13.5          -160, -255
ff_wcs_hot     -47.5, +2.0          -151, -221
ss_cold_low    -89.5, -8.0          -152, -244
ff_hot_low     -59.5, +0.5          -162, -231
=============  ===================  ===================

Start-up
--------

``benches/hand/vco_tune.sp`` with release 0.2's committed bias block gives
the following at band 3 and vtune = 0.55 V, release 0.1's fixed capacitance
first (``build/vco3/before-tune-CORNER`` and ``build/vco3/tune-CORNER``).

======  ============  ============  ============  ==============
Corner  Tail at rest  Margin        Swing (V)     vreg current
======  ============  ============  ============  ==============
tt      4.15 mA       3.00, 2.81    0.957, 0.906  4.37, 4.39 mA
slow    4.58 mA       2.80, 2.65    1.011, 0.972  4.84, 4.85 mA
fast    3.84 mA       3.11, 2.88    0.919, 0.861  4.08, 4.08 mA
======  ============  ============  ============  ==============

The tail current is unchanged, and so is its noise from 1 to 50 MHz (0.21,
0.19 and 0.22 uA rms at tt, slow and fast). The gate bias resistors cost
5 to 7% of the margin.
