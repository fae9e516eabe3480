Operating point of the whole loop at the fast corner
====================================================

At the fast corner (ff, 1.26 V, -40 C) the operating point of the whole loop did not converge. Gmin stepping, source stepping and the transient operating point all failed, with or without KLU and with supply ramping. Removing the prescaler and counter made it converge, and either one alone was enough to break it, so the dynamic nodes and cross-coupled latches of the divider are the cause.

Release 0.2 first retried a failed start with a .nodeset from the operating point of the same deck on typical models, then with the other rate's, then with the corner's own operating point at rest, each with two tank kicks. With the bandgap bias, the replica-driven regulator and the AC-coupled fixed capacitance in the oscillator, every one of those sets failed at fast, and so did the same deck with release 0.2's first blocks and no hints at all (hand runs in ``build/integrator/s5``, schematic). The failed searches end with NaN on every node.

The divider is now held instead of guided. Every transistor deck of the loop bench and of the rate step takes an .ic on each node of the prescaler and the counter (``cosim.HELD``) at its value in the typical operating point of the same rate, and the transient lets go of them at its first step. With those nodes held, the rest of the loop is an ordinary DC problem, and its operating point converged at tt, slow and fast on the default solver. A .nodeset only guided the search into the divider's metastable solution, which Newton's method does not reach from the fast corner's start. The held values are those of the typical solution, and the divider resolves them within its first cycles, long before the pump is enabled at 30 ns.

KLU takes no .ic on some of the held nodes ("the needed element doesn't exist in the matrix"), and it found no operating point of the bandgap bias at typical without them either, so every transistor deck now runs on the default solver.

The tank kick is centred on vreg of the same typical operating point (the note Tank kick off the regulator's level). A deck whose operating point still fails with the 0.10 V kick is run once more with a 0.05 V kick.
