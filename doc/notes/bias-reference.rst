Bias reference
==============

The bias cell takes its voltages and currents from a bandgap built on the
kit's npn13G2. Every output is a bandgap voltage times a ratio of rppd
resistors, or that voltage over an rppd resistor, so the only absolute
quantity left is the Vbe of the HBT. The stack of two PMOS diodes that set
vref and vvar before is gone, and with it the threshold and temperature
dependence that moved vref from 0.35 to 0.63 V at the crossings.

Bandgap core
------------

The core is a current-mode bandgap. XMB1 and XMB2 feed 5 uA each into va and
vb. XQ1 is one HBT unit and XQ2a to XQ2h are eight, so XR1 carries
Vt ln 8 / R1, which rises with temperature. XR2A and XR2B carry Vbe / R2,
which falls. The amplifier (XMA1, XMA2) holds va at vb, and with
R2 / R1 = 6.7 the two slopes cancel in the branch current. We tuned R1 at tt
over -40 to 105 C, and the same ratio holds at the process corners because
only the ratio enters.

The branch current is (Vbe + 6.7 Vt ln 8) / R2, a flat voltage over rppd.
XMB3 copies it into XR3 (100 kohm), which gives vrefraw = 0.50 V, and two RC
sections (165 kohm and 4.9 pF each) filter it into vref. The amplifier output
gbg drives every mirror that needs the bandgap current. XCBG (20 pF) ties gbg
to vdd, so the gate follows the supply above the loop bandwidth.

XR2B is 5% below XR2A on purpose. With both HBTs off, va equals vb at any
current and the amplifier has nothing to correct. The imbalance makes va sit
above vb in that state, so the amplifier pulls gbg down and the core climbs
to its working point. XMS4 to XMS6 start the core from zero current and let go
once va reaches a Vbe.

The HBT needs its corner section in the deck header. signoff writes it. A
hand deck must load cornerHBT.lib with the corner's hbt name (typ, wcs or bcs,
following the passives) next to the MOS, resistor and capacitor sections.

PTAT core
---------

The old constant-gm core now runs in weak inversion (XMN1 against eight times
its width in XMN2, 2.5 uA a branch). It biases the amplifier tails, and it
adds one PTAT branch of 2.5 uA to each 50 uA output. The share is small on
purpose. It roughly offsets the positive temperature coefficient of rppd, so
the corner spread of the outputs stays close to that of rppd alone, which is
about 1.25 to 1 between slow and fast.

Outputs
-------

========  ==========================================  ============================
Port      Made from                                   Value at tt
========  ==========================================  ============================
vref      bandgap current into XR3, two RC sections   0.500 V
vvar      follower, gate set from vtv by a replica    0.879 V
iref_cp   9.75 bandgap branches (XMCP)                48.0 uA, pump code 1 x R1 = 1.215 V
iref_*    9.65 bandgap branches and one PTAT branch   50.8 uA each (ldo, vco, div, buf)
vmid      resistive divider of vdd                    0.551 V
========  ==========================================  ============================

iref_cp is a flat voltage over rppd, so Icp x R1 holds over the corners and no
longer follows the supply. The pump bench at tt (schematic, build/bias3/pump-tt)
gives 97.15 uA up and 97.21 uA down at code 1 and vcp = 0.55 V. With R1 at
12.505 kohm that is 1.215 V. The previous cell made iref_cp from vmid, so the
product followed vdd.

vvar
----

vvar keeps the follower of the old cell (XMFV, XMSK, XMSH), which gives the
low output impedance for the 10 uA step. Only its gate drive is new. A local
loop (XMV1, XMV2, XMVA) holds vtv at vrefraw / 0.566, set by XR5A and XR5B.
XMRF is a replica of XMFV at the same current density, so its gate sits one
follower Vsg below vtv, and the follower puts vvar back on vtv whatever the
PMOS threshold does. The replica gate voltage reaches XMFV through two RC
sections (250 kohm and 4.9 pF each). They remove the ripple of vrefraw and of
the local loop above about 60 kHz.

The loop takes vrefraw rather than vref so that vvar does not wait for the
vref filter at start-up. XMPV now takes the bandgap current (50 uA at tt, 45 uA at slow), which
leaves about 5 uA over the ladder, the step and the follower current at slow.

At ss, 1.14 V and -40 C, XMPV has 253 mV across it against a saturation
voltage of 149 mV, and XMVA has 254 mV against 152 mV.

Results
-------

Hand bias bench, schematic, receiving diodes on every output and the varactor
ladder on vvar, run folders build/bias3/after-CORNER. Rejection is the
transfer from vdd at 0.7 MHz. The step is 10 uA on vvar, given as the value
before and 4 us after. Start-up is the time from the start of the 20 us supply
ramp until the reference stays within 1% of its final value.

===========  ======  ======  ==============  ==============  ================  ==========
Corner       vref    vvar    vvar rejection  vref rejection  vvar at the step  Start-up
             (V)     (V)     (dB)            (dB)            (V)               (us)
===========  ======  ======  ==============  ==============  ================  ==========
tt           0.5000  0.8789  62.1            51.7            0.8790, 0.8781    27.1, 30.0
slow         0.5024  0.8824  55.8            54.9            0.8822, 0.8812    32.6, 35.8
fast         0.5002  0.8795  51.6            48.3            0.8795, 0.8790    23.8, 26.2
ss_cold_low  0.5028  0.8860  66.4            52.7            0.8858, 0.8854    31.5, 35.9
ff_hot_low   0.5027  0.8809  54.5            48.8            0.8810, 0.8800    25.4, 27.7
ss_bcs_cold  0.4987  0.8795  50.3            47.1            0.8795, 0.8789    26.4, 29.6
ff_wcs_hot   0.5074  0.8886  65.1            56.0            0.8884, 0.8874    31.4, 34.7
===========  ======  ======  ==============  ==============  ================  ==========

===========  =======  ==============  ======  ======
Corner       iref_cp  iref_ldo, vco,  icp_r1  Supply
             (uA)     div, buf (uA)   (V)     (mA)
===========  =======  ==============  ======  ======
tt           47.99    50.8            0.6001  0.388
slow         43.08    46.0            0.6016  0.351
fast         53.90    56.7            0.6012  0.435
ss_cold_low  44.19    46.1            0.6020  0.350
ff_hot_low   52.75    56.8            0.6030  0.433
ss_bcs_cold  53.44    55.8            0.5960  0.423
ff_wcs_hot   43.70    47.1            0.6102  0.362
===========  =======  ==============  ======  ======

icp_r1 is iref_cp times the bench's R1, so the pump's own mirror (2.025 at
tt) is not in it. Start-up is given for vref and then vvar.

Over the supply range at tt (1.14 to 1.26 V), icp_r1 moves by 0.0021 V/V, or
0.35%/V, where the previous cell moved by 0.54 V/V (86%/V). iref_vco moves
by 1.1 uA/V against 16.9 uA/V before (build/bias3/after-tt-1.14 and -1.26,
before-tt-1.14 and -1.26).

The transfer from vdd to iref_vco, which feeds the vco_bias path of the supply
jitter estimate, falls as follows at tt:

=============  =========  =======  ========
Cell           0.1 MHz    1 MHz    10 MHz
=============  =========  =======  ========
previous cell  16.0 uA/V  15.9     15.9
bandgap        2.5 uA/V   8.0      10.5
=============  =========  =======  ========

Above about 1 MHz the gain left is set by how closely gbg follows vdd, which
XCBG fixes at about -40 dB.

A supply swept up from zero and back down gives the same vref, vvar and
iref_vco at tt, ss_cold_low and ff_hot_low (build/bias3/sweep-CORNER). The
largest difference is 0.21 mV and 12 nA, below 1 V of supply, so there is one
operating point. A 100 ns ramp and a 1 ms ramp at tt both end within 0.07% of
the operating point (build/bias3/ramp-fast-tt, ramp-slow-tt).

Costs
-----

The cell draws 0.35 to 0.44 mA, against 0.26 to 0.47 mA before and 0.34 mA at
tt. The extra 46 uA at tt is the vvar source (50 uA instead of 40 uA), the vtv
loop (12.5 uA) and the bandgap branches. vref rejects 47.0 to 55.7 dB at
0.7 MHz, where the stack gave 49.0 to 59.9 dB, because the bandgap current
carries more supply ripple at high frequency than a diode stack. Start-up
takes about 3 us longer at the slow end.
