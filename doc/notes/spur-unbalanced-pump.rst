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

The offset search now cuts a step that would pass the 9 ns reach to the
reach itself and runs there. When the charge at the reach still points
further out, the pump has no lock point with pulses that end before the next
reference edge, and the bench prints the spur of that run with
``balanced = 0``. A balance further out would need a longer pulse, so the run
at the reach stands for the spur. The own row spur_balance (at least 1, in
both configurations) fails on such a pump whatever its spur reads.

With the fault patched into the drawn pump at fast (``signoff sim
signoff/chargepump.toml spur --corner fast``, extracted pump, other blocks
schematic, build/signoff/chargepump.sim.spur in a patched copy of commit
1b59ee3 with this change), the search at N = 31 ran at 0, 1.4, 3.4, 5.4, 7.4
and 9.0 ns and still found -15.7 fC a cycle at the reach. spur_dbc read
-40.96 dBc (N = 31, at the reach) and -43.01 dBc at N = 30, which balanced at
7.76 ns, so the spur row fails by 4 dB and spur_balance reads 0.

The same runs showed that the pin error printed beside each run compared the
last cycle of a pulse longer than 8 ns with the cycle before it, because that
pulse ends after the deck. It read -1248 ps for those runs. Only the edges due
inside the run are compared now. The pin error is printed for checking the
drivers and no figure rests on it.
