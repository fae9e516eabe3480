Supply jitter, attempt 2: a replica of the divider's stages in the PFD's reference path
========================================================================================

The divider path gives 15 to 26 ps of the supply jitter, because the feedback edge, less the PFD's reference path, falls by 641 ps/V at typical and 1055 ps/V at slow.
Three quarters of it lies in the prescaler's CMOS stages between its last CML latch and the div pin (the note Divider delay against the supply).

Change
------

Resizing the prescaler's inverters and the counter's flip-flop, a current-limited rise, and a capacitor on the converter's output were tried first, and none took off more than a tenth.
A replica of the same CMOS stages (four, then eight) was then placed in the PFD's reference path, on the same vdd, ahead of its ref buffer and early sampler, so that both edges move together with the supply.

Runs
----

Slope of the down pulse's edge less the up pulse's edge against vdd, schematic, from the divider deck of the pushing measurement (run folders ``build/divider3/FOLDER-CORNER``, fast with the bias stand-in).

=========================  ============  ============  ============  ========
Change                     tt (ps/V)     slow (ps/V)   fast (ps/V)   Folder
=========================  ============  ============  ============  ========
none                       -641          -1055         -347          split
four-stage replica         -347          -585          -156          rep4
eight-stage replica        +52           -55           +108          rep8
=========================  ============  ============  ============  ========

Outcome
-------

Eight stages bring the divider path from about 15, 26 and 8 ps to about 1.3, 1.3 and 2.6 ps at tt, slow and fast (scaled from the path's figure in release 0.2 by the ratio of the slopes, model estimate), but they delay ref by 0.34 to 0.68 ns inside the PFD.
The loop then locks with div that much later than ref at the pins, where the early_offset and static_offset rows are measured, so the replica was not kept.
Feeding the sampler from the undelayed ref would leave it always reading late in lock, with nothing for the trim to count.
What remains is a quiet rail for the prescaler, counter and PFD, which the split puts at -75 ps/V at typical (-31 and -17 at slow and fast with the stand-in).
