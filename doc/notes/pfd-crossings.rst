PFD at ss with bcs passives and -40 C
=====================================

The PFD bench had been run at three of the four crossings of the
specification's ranges (see the note on block benches at the crossings).
The fourth, ss transistors with bcs passives at -40 C and 1.14 V, has now
been run through ``signoff sim`` with a configuration of its own that holds
the four crossings of the crossings configuration and the pfd bench with its
two rows. The netlist is pfd 623babaf2234 (first twelve hex digits of the
sha256 of the cell), with the chargepump, loopfilter and bias cells as
committed. The figures are from the schematic.

=================================  ===========  ===============
Figure                             Result       Row
=================================  ===========  ===============
reset delay (up width)             358 ps       at least 150 ps
down width                         475 ps
early sampler flip                 +1.43 ps     at most 5 ps
static offset, PFD, pump, filter   -1.06 ps
charge slope                       0.124 fC/ps
=================================  ===========  ===============

Both rows hold. The reset delay, the down width and the sampler's flip are
exactly those of ss_cold_low, because the PFD and its sampler contain no
resistor or MIM capacitor. The passive corner only reaches the lock run
through the pump and filter, where the static offset is -1.06 ps here against
-2.61 ps at ss_cold_low (build/crossings). With this run the PFD rows hold at
all four crossings. The reset delay is least at ff_wcs_hot (197 ps) and the
sampler's offset is largest at the two ss crossings at -40 C (1.43 ps). The
run folder is build/divider3/pfd-ss_bcs_cold.
