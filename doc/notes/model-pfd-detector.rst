Model's PFD against the transistors over the whole period
=========================================================

The model's phase detector is one class that the loop model uses and that the PFD bench also runs on its own.
The bench feeds it the ref and div edges read at the transistor PFD's pins in the four slips, and compares its up minus down with the transistors' in every reference cycle of each slip.
A cycle misses when the two differ by more than 10% of the transistors' value and by more than 20 ps.
The detector takes its up and down widths and its delay from the pins to the outputs from the aligned cycles at the start of the same runs, and the inputs' high times from the decks (ref 5 ns, div 3.3 ns).
The loop model takes its widths from the pump's charge instead, in the model bench, because the charge is what moves the filter.

Two differences from the first detector had to be mended.

- The first detector lost an edge that came during reset, as a plain tristate PFD does, while the transistor flop holds it and counts it as reset ends. Near a whole period of phase error the two then disagreed by up to 9.6 ns in a cycle, in ten cycles of the four slips at tt. The detector now holds such an edge.
- The transistor flop also holds an edge that comes while its own output is still set, for as long as its input stays high, and counts it if a reset ends in that time. Where div and ref edges coincide at the wrap of a fast slip the first detector dropped it and gave -1.0 ns against the transistors' -9.4 ns. The detector now holds it for the input's high time.

The rest was the window edge. The transistor outputs follow the pins by about 0.3 ns, so a div edge just before a window mark puts its pulse in the next window, where the model without that delay put it in this one (-1191 ps against -968 ps at -0.93 ns in the 3.2 MHz fast slip). The bench now shifts the edges it gives the model by the measured delay.

With these, every cycle of the four slips agrees at tt, slow and fast. The largest differences sit near a whole period of phase error, where 10% of the transistors' value is about 0.9 ns.

======  =========  ===========  ==========  ======================  ======
Corner  Up width   Down width   Delay       Largest difference      Misses
======  =========  ===========  ==========  ======================  ======
tt      340.7 ps   361.5 ps     312.4 ps    218.6 ps                0
slow    490.2 ps   511.9 ps     440.8 ps    322.3 ps                0
fast    240.6 ps   258.3 ps     232.3 ps    170.4 ps                0
======  =========  ===========  ==========  ======================  ======

These were recomputed from the waves of hand runs of the PFD bench's slip decks (build/pfd-dev), and the README gives the CI figures.
