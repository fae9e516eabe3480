Operating point of the whole loop at the fast corner
====================================================

At the fast corner (ff, 1.26 V, -40 C) the operating point of the whole loop did not converge. Gmin stepping, source stepping and the transient operating point all failed, with or without KLU and with supply ramping. Removing the prescaler and counter made it converge, and either one alone was enough to break it, so the dynamic nodes and cross-coupled latches of the divider are the cause.

The loop bench now retries a failed start once with a .nodeset taken from the operating point of the same deck on typical models. That is only a first guess, and the solution is still the fast corner's own. KLU cannot take a .nodeset, so a corner that needs the hints runs on the default solver, about a third slower. With the hints the fast operating point converged at once (hand run of the held deck).
