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

With these, every cycle of the four slips agreed but one or two at each corner (1, 2 and 1 at tt, slow and fast in the table below). Those sat at the wrap of the fast slips, where a div edge leads a ref edge by 15 to 30 ps while dn is still set, that is inside or at the edge of the race.

======  =========  ===========  ==========  =========  ======  ==================
Corner  Up width   Down width   Delay       Race lead  Misses  Largest excess
======  =========  ===========  ==========  =========  ======  ==================
tt      490.8 ps   509.5 ps     326.3 ps    30.2 ps    1       1069 ps
slow    698.6 ps   717.0 ps     461.6 ps    10.0 ps    2       6171 ps
fast    349.4 ps   365.8 ps     241.9 ps    30.3 ps    1       8126 ps
======  =========  ===========  ==========  =========  ======  ==================

These were the PFD bench's figures on the fourth attempt's flop, in the clean-clone CI of fad776c and in hand runs (build/pfd-v8).

Two causes lay behind those misses, and both are mended in the bench and the detector; the PFD circuit is unchanged.

- The race runs started from another state than the wrap: they set dn with a lone div edge 1.7 ns after div fell, and counted an edge as held only when dn set again within 3 ns of ref. In that state the turn came at a shorter lead (about 23 ps at slow, read as 10.0 ps through the 20 ps steps). The race runs now start from the wrap's own state (dn set by a div edge held through the previous reset, ref low for 5 ns and div for 6.6 ns before the racing edges), count an edge as held when dn sets again at any time after the reset, and add leads 1 ps apart over the 20 ps below the coarse turn.
- A held edge does not set its output as the reset ends. The nearer its lead comes to the turn, the later it sets: the 30 ps edge of the 1 MHz fast slip set dn 1.30, 1.62 and 2.23 ns after the clear at slow, tt and fast, where an edge held during the reset takes about 0.6, 0.43 and 0.31 ns. From each held race point the bench takes the time from both outputs' clear to the set, and the detector sets a held edge that long after the clear, read from that table at the edge's lead (pfd_hold_table, straight lines between points and level beyond the ends). Without the table a held edge sets as the reset ends, as before.

With both, the hand runs of the PFD bench give no missed cycle at any corner: race leads of 34.9, 39.6 and 31.0 ps at tt, slow and fast, a held edge's delay at zero lead of 459.5, 680.3 and 326.5 ps, and the largest difference in any compared cycle 292, 474 and 177 ps (hand runs on commit 8f9167e, one corner at a time, run folders build/pfd-a1-tt, build/pfd-a1-slow and build/pfd-a1-fast; the attempt's record, PFD model attempt 1). The other PFD rows gave the same figures as before.

The loop model keeps pfd_race_s at 0 and the hold table empty, because the model bench does not measure them and they matter only when edges nearly coincide while an output is saturated or held.

The planted fault pfd_release puts release 0.2's flop back, whose output falls with its input, and must fail pfd_wrong_sign. In the clean-clone CI of 09f83d5 it was not caught: with that flop dn is not set before the racing edges, so the race runs could not read their state and the bench ended in an error before it printed any row, which signoff counts as no value. The bench now prints the slips' rows in any case. A race run that does not reach the wrap's state gives race_state_held = 0, which fails the own row pfd_race_state, and the detector is then compared with neither race nor table. Any other garbled race run still ends the bench in an error. By hand at tt on a patched copy (signoff sim into /tmp/fpfd/build/signoff/stophop.sim.pfd, schematic) the faulted PFD gives wrong_sign_ns 9.763, slip_sign_errors 2, race_state_held 0 and model_misses 157, so pfd_wrong_sign, pfd_slip_sign, pfd_model, pfd_race_state and pfd_enable all fail.
