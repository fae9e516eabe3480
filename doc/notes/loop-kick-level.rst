Tank kick off the regulator's level
===================================

With the bandgap bias cell and the replica-driven regulator together, the
loop bench's first transistor deck at typical found no operating point
(free30_lock0, schematic, ``build/signoff/stophop/spec/loop/tt``). Every
retry failed too, with the typical hints, the corner's own operating point
and the smaller kick. Either new cell alone with the other one from release
0.2 converged.

The kick sets the tank's two sides by .ic, 1.05 and 0.85 V or 1.00 and
0.90 V, so it also holds the coil's centre tap, which is vreg, at 0.95 V
during the operating point. The new regulator wants 0.956 V at that load.
Held 6 mV low, its amplifier saturates, and the replica loop that drives the
pass gate has no solution near the hints. The same deck converged with the
kick centred on the typical solution's vreg (1.0058 and 0.9058 V) and failed
with a smaller kick centred on 0.95 V (``build/integrator/opdbg``).

The kick is now given as a swing either side of the tank's DC level, and
``cosim.kick_terms`` centres it on v(vreg) of the typical operating point
that every transistor deck also takes its held divider from.
