PFD holding flop, attempt 4: hold only when the other edge is in
=================================================================

Rows: pfd_wrong_sign, pfd_slip_sign, pfd_model.
Change: an edge that finds its own output set is drained when the other side is idle (the other y clear, the other flop holding no edge, no reset) and waits in x only when the other edge has come. Each flop gives the other a NAND of its clock and x. The drain path is 2 um wide with the device next to x at 0.6 um. The PFD bench measures the race between the two decisions and gives it to the model's detector. The netlist is spice/pfd.sp of commit fad776c.
Runs: PFD bench at tt, slow and fast (hand runs and the clean-clone CI of fad776c), the ten-cycle check deck at 3.1 GHz at tt by hand, loop bench in the same CI.
Result: no wrong-sign cycle and no slip of the wrong sign at any corner, reset delay 413.1, 587.7 and 289.0 ps, race 30.2, 10.0 and 30.3 ps, and the model's detector missing 1, 2 and 1 cycles at the wrap of the fast slips. The ten-cycle check at tt held lock. The loop bench failed at every corner, because the whole loop's typical operating point (an op analysis, where the flops' .ic does not act) found no solution after gmin and source stepping.
Next: an operating point for the whole loop with these flops (a DC path that sets the flops' state without .ic, or hints for the op deck), then the loop bench at every corner.
Kept in the product once the loop bench took the whole loop's start from a 2 ps transient's initial solution, where the flops' .ic acts (hand run of the loop bench at tt, build/hand/loop-tt, every row met).
