Operating point of the whole loop at the fast corner
====================================================

At the fast corner (ff, 1.26 V, -40 C) the operating point of the whole loop did not converge. Gmin stepping, source stepping and the transient operating point all failed, with or without KLU and with supply ramping. Removing the prescaler and counter made it converge, and either one alone was enough to break it, so the dynamic nodes and cross-coupled latches of the divider are the cause.

The loop bench now retries a failed start once with a .nodeset taken from the operating point of the same deck on typical models. That is only a first guess, and the solution is still the fast corner's own. KLU cannot take a .nodeset, so a corner that needs the hints runs on the default solver, about a third slower. With the hints the fast operating point converged at once (hand run of the held deck).

Release 0.2's regulator, pump and oscillator made the fast corner's operating point with the tank kick harder still. At fast neither typical solution served band 6 at 3.0 GHz, and the rate step's deck converged with one filter start and not with another 17 mV away. The bench now tries, in turn, each rate's typical operating point, then the corner's own operating point at rest (an op analysis takes no .ic, so it has no tank kick, and it is searched from the typical hints), each with the 1.05/0.85 V kick and then with a 1.00/0.90 V kick, and keeps the first set that converges for the later runs of that rate. A .nodeset only guides the search, so the solution is the same whichever set serves.
