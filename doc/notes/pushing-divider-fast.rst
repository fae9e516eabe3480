Divider pushing deck at fast: the stand-in never ran
====================================================

The clean-clone CI run of 791a27f stopped the model bench at fast in its
first pushing deck: ``push_divider: error: transient op failed, timestep
too small``. With the steering boost DAC in the pump, the divider deck
(prescaler, counter, PFD, pump and the bandgap bias on one vdd) finds no
operating point at fast, where release 0.2's pump did
(``build/integrator/m7-model-fast``, schematic, rerun by hand).

The bench already has an answer for that deck: the bias stand-in, ideal
50 uA sources and a start from zero (``pushing._run_divider``). It did not
run, because it waits for an error that says "no operating point", and
``bench.ngspice`` said so only when ngspice exited non-zero. Inside a
.control block ngspice goes on after a failed transient operating point and
exits 0, so the error came out under the text of its own log line.

``bench.failure`` now names a failed transient operating point as "no
operating point" whatever the exit code, with a test at both exit codes.
The same naming lets the loop and cosim retries with the smaller kick see
such a failure too. At fast the divider's pushing now comes from the
stand-in deck, which the model bench names in a comment line beside supply_jitter_ps.
