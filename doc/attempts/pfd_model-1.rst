PFD model, attempt 1: the race and the held edge's set, measured in the wrap's state
====================================================================================

Row: pfd_model.
Change: the race runs now start from the state of a fast slip's wrap (dn set by a div edge held through the previous reset, ref low for 5 ns and div for 6.6 ns before the racing edges). They used to set dn with a lone div edge only 1.7 ns after div fell. An edge now counts as held when dn sets again at any time after the reset, where it used to need dn set 3 ns after ref. Fine leads 1 ps apart follow the 20 ps coarse leads over the 20 ps below the turn. From each held point the bench takes the time from both outputs' clear to dn's set, and the detector sets a held edge that long after both outputs have cleared, interpolated at the edge's lead on the edge that started the reset. The PFD circuit is unchanged. The code is commit 8f9167e.
Run: PFD bench on the schematic at slow, tt and fast, one corner at a time (``signoff sim signoff/stophop.toml pfd --corner CORNER`` on commit 8f9167e, run folders build/pfd-a1-slow, build/pfd-a1-tt and build/pfd-a1-fast). The figures before the change come from the same bench on commit 1b59ee3 (build/pfd-base-slow, build/pfd-base-tt and build/pfd-base-fast).

Result:

======  =============  ==============  ============  =============  =========
Corner  Misses before  Excess before   Misses after  Excess after   Race lead
======  =============  ==============  ============  =============  =========
tt      1              786.0 ps        0             0 ps           34.9 ps
slow    2              6174.5 ps       0             0 ps           39.6 ps
fast    1              1450.1 ps       0             0 ps           31.0 ps
======  =============  ==============  ============  =============  =========

The excess is the largest amount by which a cycle's difference passed its allowance. The largest difference in any compared cycle fell from 1577, 7025 and 2194 ps to 292, 474 and 177 ps at tt, slow and fast. The rows pfd_reset_delay, early_offset, pfd_wrong_sign, pfd_slip_sign and pfd_enable gave the same figures as before at every corner.

Cause: a second edge on a set output is not settled at once. The nearer its lead comes to the turn, the later the held edge sets its output after the reset. The 30 ps edge of the 1 MHz fast slip set dn 1.30, 1.62 and 2.23 ns after the clear at slow, tt and fast, where an edge held during a reset takes about 0.6, 0.43 and 0.31 ns. The first detector set every held edge at the clear, 1.2 to 2.2 ns early for that edge, so the wrap of the 1 MHz fast slip missed at every corner. At slow the turn it was given, 10.0 ps, also dropped the wrap edges of both fast slips.
The old race state also turned early. At slow it held the edge up to a lead of about 23 ps, against 39.6 ps in the wrap's state, and its 3 ns sample and 20 ps steps read that as 10.0 ps (hand runs of the old race deck with a later stop, build/hand-slow-old).
At fast the slip's edge leads by 30.2 ps, 0.8 ps inside the turn.
Kept.
