Crossing points of the steering switch gates
============================================

The PFD first drove up/upb and dn/dnb with symmetric inverters, so each complementary pair crossed near mid-supply.
The pump's PMOS steering switches only conduct with their gate well below the 0.7 V of the shared source node, and the NMOS ones with their gate well above the 0.46 V of theirs.
At a mid-supply crossing both switches of a pair were briefly off, the shared node jumped by 90 mV (up side) and 150 mV (down side), and the stored charge was released into vcp or the dump node on the next edge.
With the PFD and pump in lock at 100 uA and vcp held at 0.55 V, this left a net 2.3 fC in vcp every cycle at the typical corner, about 23 ps of static phase offset.
The loop would settle at that offset, and the early sampler, which measures from true zero phase, would then read a biased residual in every trim window.

The final drivers are now skewed: the up pair has a strong pull-down and a weak pull-up, so its gates cross low, and the down pair the reverse, so its gates cross high.
Each switch now turns on before its twin turns off.

========  =============================
Corner    Net charge a cycle into vcp
========  =============================
tt        +0.10 fC
slow      +0.93 fC
fast      -0.19 fC
========  =============================

A side effect shows in the PFD bench.
The up pulse, read at vdd/2, is about 95 ps shorter than the dn pulse at the typical corner, although the currents delivered match.
The slow rise and fast fall of up move its vdd/2 crossings inwards, while the switch that actually carries the up current is the one driven by upb, whose low time is longer.
reset_delay_ps takes the smaller of the two widths, so it reports the up pulse and errs on the safe side.
