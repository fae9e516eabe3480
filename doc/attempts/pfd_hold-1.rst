PFD holding flop, attempt 1: reset clears x
===========================================

Row: pfd_wrong_sign (and pfd_slip_sign).
Change: the clock pull-up of release 0.2's NAND was removed, so y fell at the clock edge and rose only when reset cleared x, with a weak latch holding y.
Run: hand runs of the PFD bench's slip decks at tt on the schematic.
Result: 0.59 ns of wrong-sign phase in the 1 MHz fast slip (six cycles from -9.3 to -9.8 ns, up minus down up to +502 ps) and 0.31 ns in the 3.2 MHz fast slip. Every slip's mean had the right sign.
Cause: reset cleared x and blocked its precharge, so an edge that came during reset was lost, the blind zone of a plain tristate PFD.
Not kept.
