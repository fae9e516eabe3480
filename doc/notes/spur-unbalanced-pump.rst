Spur bench on a pump that cannot balance
========================================

The planted fault replica_swap swaps the replica amplifier's inputs on both of
its pairs, so the replica loop no longer holds the up current to the down
current. On the pump's schematic the spur bench still found a static offset
that balanced the net charge a cycle, 8.35 ns at fast, and spur_dbc failed at
every corner (-43.97 to -41.74 dBc, CI 4382648).

On the drawn pump's extraction it does not. In the clean-clone CI of 34ecbfe
the bench at fast measured -140, -109, -84, -59 and -35 fC a cycle
at offsets of 0, 1.4, 3.4, 5.4 and 7.4 ns, so the charge would reach zero only
past 10 ns, a whole reference period, where the PFD's characteristic wraps.
The search stops at 9 ns and the bench ends in an error. At tt and slow the
same fault gave -42.98 and -43.21 dBc, over the row, with offsets of 5.8 to
8.7 ns (at tt the search stopped on its ripple rule with -0.87 fC a cycle
left). signoff counts a row with a bench that ends in an error as no catch,
so the fault failed.

Cause
-----

The bench has no outcome for a pump that the loop cannot hold in lock at any
phase: it can only report a spur at a balance point that exists.

Fix
---

Not made yet, and the fault stands in the pending list. A loop that cannot
balance the pump within the PFD's range has no reference spur to report, and
the bench should print that as a failing figure of its own, for example the
offset it needs against the static offset row's 60 ps, instead of ending in
an error.
