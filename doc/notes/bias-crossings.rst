Bias references at the crossings
================================

The hand bias bench (schematic, receiving diodes on every output, the
varactor ladder on vvar) shows the bias cell far off its targets at all four
crossings, while the signoff corners hold.

===========  ==========  ========  =========  ===============  ============
Crossing     iref_vco    vref      vvar       vvar rejection   vvar after a
             (uA)        (V)       (V)        at 0.7 MHz (dB)  10 uA step
===========  ==========  ========  =========  ===============  ============
ss_cold_low  36.3        0.614     0.956      6.7              0.645 V
ff_hot_low   73.5        0.365     0.652      51.5             0.651 V
ss_bcs_cold  48.0        0.627     1.051      1.5              0.927 V
ff_wcs_hot   56.9        0.345     0.617      54.9             0.615 V
===========  ==========  ========  =========  ===============  ============

The note on the bias, regulator and output buffer gives vref = 0.488 to
0.501 V and vvar = 0.871 to 0.896 V at the signoff corners, and the same
bench run the same way reproduces those figures at tt, slow and fast. Both
voltages are taps of a stack of two PMOS diodes near weak inversion, whose
voltage falls with temperature and with a fast process. At slow (ss, hot)
and fast (ff, cold) the two effects cancel, which is why the stack looked
flat to 3%. At the crossings they add, and the stack runs from about 0.46 V
(ff, hot) to 0.83 V (ss, cold). At ss and -40 C, vvar climbs to within 0.1
to 0.2 V of the 1.14 V supply, where its 40 uA source has no headroom left,
so the follower loses both its rejection and its load regulation.

The effects reach the loop through the blocks that take these references as
exact. The regulator sets vreg = 1.894 x vref, which is 1.16 V at ss_cold_low
(above the supply, so the pass device is driven fully on and vreg follows
the supply) and 0.65 to 0.69 V at the ff crossings. The oscillator,
regulator and divider benches all hold vref, vvar or the reference currents
ideal, so none of them sees this.

The fix belongs in the bias cell: a reference whose temperature coefficient
is cancelled within the cell (for example a PTAT share from the constant-gm
core added to the stack), checked at the crossings and not only at the
corners, and a vvar follower that keeps its source in saturation at 1.14 V
and -40 C. Until then the miss stays listed.
