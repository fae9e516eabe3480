PFD holding flop, attempt 2: reset leaves x alone
=================================================

Row: pfd_wrong_sign.
Change: reset only pulls y up, through a device strong enough to hold it against the set stack, and x is drained once y has fallen (a stack on q and clk), so an edge arriving during reset waits in x and sets y as reset ends.
Run: hand runs of the slip decks at tt on the schematic.
Result: 0.30 ns of wrong-sign phase in the 1 MHz fast slip (three cycles from -9.6 to -9.8 ns, up to +207 ps).
Cause: a div edge that came while dn was still set, after ref's edge but before its reset reached the flops, was drained at once because q was high.
Not kept.
