Model's PFD against the transistors over the whole period
=========================================================

The model's phase detector is one class that the loop model uses and that the PFD bench also runs on its own. It is the detector of a holding PFD, as the product's flop is. Against release 0.2's flop, which did not hold, 156 to 158 slip cycles missed at each corner (CI 9e31f0e).
The bench feeds it the ref and div edges read at the transistor PFD's pins in the four slips, and compares its up minus down with the transistors' in every reference cycle of each slip.
A cycle misses when the two differ by more than 10% of the transistors' value and by more than 20 ps.
The detector takes its up and down widths and its delay from the pins to the outputs from the aligned cycles at the start of the same runs, and the inputs' high times from the decks (ref 5 ns, div 3.3 ns).
The loop model takes its widths from the pump's charge instead, in the model bench, because the charge is what moves the filter.

Two differences from the first detector had to be mended.

- The first detector lost an edge that came during reset, as a plain tristate PFD does, while the transistor flop holds it and counts it as reset ends. Near a whole period of phase error the two then disagreed by up to 9.6 ns in a cycle, in ten cycles of the four slips at tt. The detector now holds such an edge.
- An edge that finds its own output set with no reset under way is dropped by both, as in a saturating detector. A flop that held it instead kept one extra count for as long as div led ref a little, and the loop ran away (the note PFD sign over the whole period). Where a div edge coincided exactly with a ref edge at the wrap of a fast slip, the result turned on a few ps of race, so the slips now start 0.3 of a phase step off. The flops decide between a second edge on a set output and the other input's edge in a race that turns at a lead of 10 to 30 ps. The bench measures that lead and gives it to the detector (pfd_race_s). The loop model keeps it at 0, because the model bench does not measure it and it matters only when edges nearly coincide while one output is saturated.

The rest was the window edge. The transistor outputs follow the pins by about 0.3 ns, so a div edge just before a window mark puts its pulse in the next window, where the model without that delay put it in this one (-1191 ps against -968 ps at -0.93 ns in the 3.2 MHz fast slip). The bench now shifts the edges it gives the model by the measured delay.

With these, every cycle of the four slips agrees but one or two at each corner. Those sit at the wrap of the fast slips, where a div edge leads a ref edge by 15 to 30 ps while dn is still set, that is inside or at the edge of the race. In the slip the flops hold that edge, but the race runs, which start from another state, put the turn at a shorter lead, so the detector drops it. The row pfd_model stands in the pending list with these figures.

======  =========  ===========  ==========  =========  ======  ==================
Corner  Up width   Down width   Delay       Race lead  Misses  Largest excess
======  =========  ===========  ==========  =========  ======  ==================
tt      490.8 ps   509.5 ps     326.3 ps    30.2 ps    1       1069 ps
slow    698.6 ps   717.0 ps     461.6 ps    10.0 ps    2       6171 ps
fast    349.4 ps   365.8 ps     241.9 ps    30.3 ps    1       8126 ps
======  =========  ===========  ==========  =========  ======  ==================

These are the PFD bench's figures on the fourth attempt's flop, in the clean-clone CI of fad776c and in hand runs (build/pfd-v8).
