Pump dump node kept apart from the replica node
===============================================

The first pump steered the off currents of the main branch into the replica node, which is also the node the replica amplifier senses.
That is fine while up and down switch together, but in any one-sided state the dumped current of the idle side lands on the sensed node.
The amplifier then ran to the end of its trim range trying to balance it, and the static up current came out about 11% above the down current at every code (hand pump bench, typical corner, 50 to 200 uA).
In the loop the same thing happens during acquisition and during the phase error left by the boost pulses, so the pump current would have depended on the recent phase history.

The off currents now go to a separate dump node, held at vcp by a unity-gain copy of the amplifier's input stage with a 10 uA tail and 1 pF on the node.
The replica branch is sensed alone.
In lock the dump buffer only carries the up/down error while both switches are off.
A long one-sided state runs it out of current and moves the dump node, which costs some charge sharing on the next edge but never disturbs the replica loop.

With the split, the same bench gives the following up/down mismatch at vcp = 0.55 V.

========  ==========  ==========  ==========  ==========
Corner    50 uA       100 uA      150 uA      200 uA
========  ==========  ==========  ==========  ==========
tt        -0.50%      -0.37%      -0.27%      -0.22%
slow      +0.45%      +0.43%      -0.02%      -0.93%
fast      -0.36%      -0.28%      -0.20%      -0.12%
========  ==========  ==========  ==========  ==========

The master PMOS diode was also made wide-swing (cascoded like the output units).
With a plain diode its 0.4 V larger vds left the mirrored units about 17% short, which is more than the amplifier's trim range of about 20% can cover once the replica's own error is added, and the loop railed even with the dump node split off.
