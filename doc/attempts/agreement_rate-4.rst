Rate-step agreement, attempt 4: the step on the behavioural oscillator with the boost turn-on
=============================================================================================

Attempt 3 reached 16.7% in a replay of one typical transistor run, with a bank-settling table and a boost turn-on table that had been measured at another code.
The loop bench then left the whole transistor loop, because with it CI ran past its two hours (CI over its two hours).
The rate step now runs with stophop_ctrl in the deck, the behavioural oscillator and divider fitted to the corner's calibration, and the bias, PFD, charge pump and loop filter on transistors.
That deck switches its band in about 100 ps, as the model does, so the bank-settling table has no part in it, while the boost DAC's turn-on is in the transistor pump.

Change
------

After the model's trim sets the step's code, the loop bench runs ``stophop.bankstep.measure_rise`` at that code on the same corner's netlist and hands its table to the model for the comparison.

Runs
----

All at typical, schematic, with the behavioural oscillator and divider.

==========================================================  ==============  ==========  ================
Model                                                        Folder          Code        rate_step_pct
==========================================================  ==============  ==========  ================
logic widths, turn-on held at the old lock voltage           loop-tt-        -79         13.7% (3.41 MHz
                                                             logicwidths                 at 110 ns)
charge widths (phase-step attempt 1), same turn-on           loop-tt-        -87         24.1% (5.98 MHz
                                                             chargewidths                at 110 ns)
charge widths, second pulse's turn-on held at the new        loop-tt         -87         24.1% (6.00 MHz
lock voltage                                                                             at 110 ns)
==========================================================  ==============  ==========  ================

The folders are under ``build/integrator/``.

Outcome
-------

The charge widths move the model's static offset, and so the trim's code, from -79 to -87.
At -87 the model runs above the deck from the first pulse on, and the difference grows through the first pulse and the gap, to 4.7 MHz in the pulse's last cycle and 6.0 MHz in the cycle that opens the second pulse, 110 ns after the rate write.
Holding the second pulse at the new lock voltage changed nothing, so that pulse's dependence on its output voltage is not the cause.
The first pulse drives ser from 0.612 V down past the new lock voltage, while its table is taken with ser held at 0.612 V, and the model's DC boost table is taken at 0.55 V only.
The row stays open with 24.1% at typical. The next step is to measure the boost's DC current against code and against the voltage along the first pulse's path.

With the bandgap bias and the new regulator and oscillator
-----------------------------------------------------------

The blocks that mend the crossings (design review cases 27, 28 and 35) move the typical 3.0 GHz lock from band 5 to band 4 and its lock voltage from 0.612 V (clean-clone CI run of 26efa66) to 0.447 V.
The trim then settles at code 30 rather than -87, and the rate step agrees within 10.17% at typical, 19.69% at slow and 11.37% at fast (loop bench, model against the rate step with the behavioural oscillator and divider, run folders ``build/integrator/s5-loop-tt``, ``s5-loop-slow`` and ``s5-loop-fast``).
The row is met at every corner, with little margin at slow, and the charge-width change of this attempt is kept.
