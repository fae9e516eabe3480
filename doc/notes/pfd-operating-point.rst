PFD operating point half set
============================

The holding edge flop is a latch, and the reset path closes a loop around both flops: when both outputs are set the NOR and three inverters turn on the reset devices, which clear them.
At DC that loop has a point where both flops sit half set (y at 0.58 V, rstb at 0.66 to 0.72 V), and ngspice found it in every deck that holds the PFD, the whole loop decks included.
Release 0.2's flop had a single DC state, because its output was a NAND of its clock.

The first edges clear that point, but the model bench takes the PFD's widths and the pump's charge from the second cycle of a short run with coincident edges, and the pump had not recovered by then.
It read 4.02 fC a cycle of net up charge at tt, against 0.29 fC with release 0.2's PFD, which the model would have taken as about 40 ps of static offset.
Making the set stack stronger or holding the keeper off during reset did not move the DC point, because it is set by the reset loop, not by the flop's sizes.

Each flop now carries ``.ic v(q)=0``, so every transient starts with both flops in reset.
ngspice expands the line for each instance, and 0 V on q holds at every supply corner.
A chip powers up in either state of each flop, and the logic keeps the pump off until the search is done, so the first edges clear whatever the flops hold.
The .ic sets only the transient's starting point. An op analysis ignores it, and with the fourth attempt's flops the whole loop's op analysis found no solution at all (the attempt record PFD holding flop 4): gmin and source stepping failed and every node came out NaN. Hints by .nodeset on both flops' outputs, q and the reset line did not help either (hand run at tt, build/op4).
The loop bench takes the start of its transistor decks (the divider's held nodes and vreg) from a typical-corner run of the same deck. That run is now a 2 ps transient, and the start is read from its Initial Transient Solution, where the flops' .ic acts: it converged by source stepping in 22 s at tt with both flops clear, rstb high and div low (hand run, build/op4). The loop bench then ran at tt with every row met (hand run, build/hand/loop-tt).

=======  ==================  =================
Corner   This PFD (fC)       Release 0.2 (fC)
=======  ==================  =================
tt       0.64                0.28
slow     0.90                0.44
fast     0.38                0.02
=======  ==================  =================

These are the pump's net charge a cycle at coincident edges from the model bench's PFD deck, hand runs on the schematic (build/pfd-dev).
The difference from release 0.2 is under 0.5 fC, or 5 ps at 100 uA.
