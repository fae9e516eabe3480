Early sampler moved from a TSPC flop to an arbiter
==================================================

The early output first came from a TSPC flip-flop that clocked div on ref, with identical two-inverter buffers on both inputs.
The PFD bench found its flip 34 ps away from zero phase at the typical corner, with early still high for div edges up to 34 ps after ref.
The cause is the race inside the flop: a data edge that arrives shortly after the clock can still pull the first-stage node down in time to stop the second stage from evaluating, so the flop samples well after its clock edge.

Weakening the data buffer moved the flip towards zero, but the race and the added delay scale differently with the corners.
A lighter trim left the flip near +7.5 ps at typical and slow and +10.5 ps at fast, and a slightly stronger one gave -7.5 ps at typical and +1.5 ps at fast.
The step between them was too coarse and too corner-dependent to hold 5 ps everywhere, so we changed the circuit instead.

The sampler is now an arbiter latch (two cross-coupled NAND gates on the buffered ref and div) whose two halves and loads are exact twins, so it balances at zero phase by construction.
A TSPC flop clocked about 0.3 ns after ref captures the decision while both inputs are still high, which also leaves the latch time to resolve when the edges are nearly equal.
early is high when div rose before ref.
Because div must still be high at the capture, this holds for div leading by up to its high time less 0.3 ns, so at least 1.7 ns.

========  ==========================
Corner    Flip point (div minus ref)
========  ==========================
tt        -0.03 ps
slow      -0.03 ps
fast      -0.26 ps
========  ==========================

A simulation with exactly equal edges leaves the latch balanced for as long as both inputs are high, since nothing in a noiseless run tips it.
The PFD bench therefore never samples a phase of exactly zero.
