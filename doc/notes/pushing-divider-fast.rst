Divider pushing deck at fast: the stand-in never ran
====================================================

The clean-clone CI run of 791a27f stopped the model bench at fast in its
first pushing deck: ``push_divider: error: transient op failed, timestep
too small``. With the steering boost DAC in the pump, the divider deck
(prescaler, counter, PFD, pump and the bandgap bias on one vdd) finds no
operating point at fast, where release 0.2's pump did. A model bench at
fast run by hand before the change (``signoff sim``, schematic) stopped the
same way; its folder was reused for the rerun below.

The bench already had an answer for that deck: the bias stand-in, ideal
50 uA sources and a start from zero. It did not run, because it waits for
an error that says "no operating point", and ``bench.ngspice`` said so only
when ngspice exited non-zero. Inside a .control block ngspice goes on after
a failed transient operating point and exits 0, so the error came out under
the text of its own log line.

Two changes:

- ``bench.failure`` names a failed transient operating point as "no
  operating point" whatever the exit code, with a test at both exit codes.
  The loop and cosim retries with the smaller kick see such a failure too.
- The stand-in leaves out the bias block's own share of the divider's
  supply slope, so it is now the last of three starts
  (``pushing.DIVIDER_STARTS``): the deck's own operating point, then the
  same deck's typical solution with the divider's latches held there, as
  the fit's and the loop's decks start (``fit.simulate_held``), then the
  stand-in. The model bench names the start it took in a comment line
  beside supply_jitter_ps, and each start keeps its own log.

Result (model bench at fast, schematic): with the first change alone the
stand-in ran and supply_jitter_ps came out 13.18 ps at worst
(``build/integrator/m7-model-fast``). With both, the held start found its
operating point, and the figure is 13.40 ps at worst with the divider path
at 8.89 ps against 8.66 ps on the stand-in (``build/integrator/m8-model-fast``).
Bandwidth, phase margin and the settling figures were the same in both.

On the blocks with the PFD enable, a model bench at fast by hand
(``build/hand/model-fast``, schematic) found no operating point from the
deck's own start nor from the held start, whose typical operating point alone
ran 197 s before its transient failed, so the stand-in ran. It gave
supply_jitter_ps 14.13 and 15.03 ps for the two rates, as in the clean-clone
CI of 6c704ab. The search at fast now starts at the stand-in
(``pushing.DIVIDER_FIRST_START``), which saves those two attempts, about
230 s of CPU and of the bench's longest path there. The other corners still
start from the deck's own operating point.
