PFD holding flop, attempt 3: drain only after a fall in this pulse
==================================================================

Row: pfd_wrong_sign.
Change: a node p remembers that y was high in the present clock pulse, and the drain of x needs it, so an edge on a flop that is still set waits in x while its clock is high. Each flop starts in reset through an .ic on its sense node (the note PFD operating point half set). The netlist is spice/pfd.sp of commit 31d5354.
Runs: PFD bench at tt, slow and fast (hand runs and the clean-clone CI of 31d5354), loop bench in the same CI.
Result: no wrong-sign cycle and no slip of the wrong sign at any corner, reset delay 261.5, 377.5 and 178.5 ps. The loop bench failed at every corner: in the ten whole-transistor cycles at 3.1 GHz the divider's first edge comes before the first ref edge, so dn starts set, and the next div edge, 80 ps ahead of ref, was held instead of dropped. dn was set again after every reset, vcp fell from 0.50 to 0.11 V in 40 ns and the loop slipped a cycle.
Not kept.
