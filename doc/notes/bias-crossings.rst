Bias references at the crossings
================================

The hand bias bench (schematic, receiving diodes on every output, the
varactor ladder on vvar) showed the bias cell far off its targets at all four
crossings, while the signoff corners held. The cell now holds them everywhere
with a bandgap reference, described in the note on the bias reference.

What failed
-----------

vref and vvar were taps of a stack of two PMOS diodes near weak inversion,
whose voltage falls with temperature and with a fast process. At slow (ss,
hot) and fast (ff, cold) the two effects cancel, which is why the stack
looked flat to 3% at the signoff corners. At the crossings they add, and the
stack ran from about 0.46 V (ff, hot) to 0.83 V (ss, cold). At ss and -40 C,
vvar climbed to within 0.1 to 0.2 V of the 1.14 V supply, where its 40 uA
source had no headroom left, so the follower lost both its rejection and its
load regulation. The regulator sets vreg = 1.894 x vref, which gave 1.16 V at
ss_cold_low (above the supply) and 0.65 to 0.69 V at the ff crossings. The
constant-gm core moved the 50 uA outputs from 36 to 74 uA, and iref_cp came
from vmid, so the pump current followed the supply.

The fix
-------

vref is now the bandgap branch current into an rppd resistor, and vvar is
held at vrefraw / 0.566 by a local loop and set on the follower's gate through
a replica of the follower device. Both depend only on Vbe and on ratios of
rppd. The 50 uA outputs and iref_cp are mirrors of the bandgap current, a
flat voltage over rppd.

Figures
-------

Hand bias bench, schematic. The previous cell ran in build/bias3/before-CORNER
and the bandgap cell in build/bias3/after-CORNER, with the same bench. The
vvar step is the value just before a 10 uA step and 4 us after it.

===========  ===============  ===============  ===============  ===============  ==================
Figure       ss_cold_low      ff_hot_low       ss_bcs_cold      ff_wcs_hot       Target
             before, after    before, after    before, after    before, after
===========  ===============  ===============  ===============  ===============  ==================
vref (V)     0.6145, 0.5028   0.3648, 0.5027   0.6273, 0.4987   0.3455, 0.5074   0.50, 3%
vvar (V)     0.9558, 0.8860   0.6518, 0.8809   1.0515, 0.8795   0.6168, 0.8886   0.871 to 0.896, 3%
vvar rej.    6.7, 66.4        51.5, 54.5       1.5, 50.3        54.9, 65.1       40 dB at 0.7 MHz
vvar step    0.955 to 0.645,  0.652 to 0.651,  1.051 to 0.927,  0.616 to 0.615,  held
             0.886 to 0.885   0.881 to 0.880   0.880 to 0.879   0.888 to 0.887
iref_vco     36.3, 46.1       73.5, 56.8       48.0, 55.8       56.9, 47.1       45.8 to 57.5 uA
iref_cp      44.05, 44.19     52.49, 52.75     53.68, 53.44     47.69, 43.70     follows 1/R1
icp_r1 (V)   0.6000, 0.6020   0.6000, 0.6030   0.5987, 0.5960   0.6660, 0.6102   0.6001, 4%
vmid (V)     0.523            0.523            0.523            0.578            divider of vdd
Supply (mA)  0.257, 0.350     0.465, 0.433     0.326, 0.423     0.371, 0.362     near 0.34
===========  ===============  ===============  ===============  ===============  ==================

The other 50 uA outputs equal iref_vco. vref and vvar now stay within 1.5%
of their tt values (0.4999 and 0.8799 V) at every crossing, and the outputs
stay within the spread that tt, slow and fast gave before (45.8 to 57.5 uA).
icp_r1 is iref_cp times the bench's R1 and moves by -0.7 to +1.7% from tt.

What is still open
------------------

These figures come from hand runs. The crossings configuration checks only
the oscillator and drift benches, and vref, vvar and the reference currents
belong in it as rows once a command bench for the bias cell exists.
