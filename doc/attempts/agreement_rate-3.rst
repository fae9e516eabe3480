Rate-step agreement, attempt 3: the bank step on a settled oscillator
=====================================================================

After attempt 2 the model's switch cycle ran 4.9 MHz fast on the typical step run (schematic, ``build/cosim/tt2``), and the phase that it left made the model 2.9 MHz slow 130 ns after the rate write.
The bank table of attempt 1 was taken with the switch only 15 ns into its run, while the oscillator was still starting, and its reference was the mean 35 to 45 ns after the switch, inside the slow tail of the bit that turns off.
The frequency before the switch read 3002.2 MHz in that run, against 3000.8 MHz in the loop, which showed that the start-up had not finished.

Change
------

The bank-step deck of ``stophop/bankstep.py`` now switches 150 ns into the run and stops 100 ns after the switch, so the table runs for 90 ns and its reference is the mean 90 to 100 ns after the switch.
The model and the comparison are unchanged.

Run
---

The bank step from band 4 to band 2 ran at typical in ``build/rateagree/bank-late-tt`` (schematic).
Before the switch the oscillator ran at 2997.9 MHz, and it settled at 3088.0 MHz.
The offset peaks at 75 MHz 2.5 ns after the switch, crosses zero at 9 ns and then undershoots by 3.1 MHz at 16 ns, from where it decays with a time constant of about 21 ns.
The earlier table reached only −0.6 MHz, because its reference lay inside that tail.

The comparison was rerun with both tables (``attempt3.py`` and ``attempt3_parts.py`` in ``build/rateagree``).

=============================  ===============  ============================  ======================
Model                          rate_step_pct    without the switch cycle      switch cycle, T / M
=============================  ===============  ============================  ======================
new bank_step only             42.6%            42.6% (5.81 MHz at 60 ns)     3117.9 / 3119.9 MHz
new bank_step and boost_rise   16.7%            16.7% (2.28 MHz at 130 ns)    3117.9 / 3119.1 MHz
=============================  ===============  ============================  ======================

Before this change we also tried adding the settled point of attempt 1's bank-step run (3087.4 MHz at a mean vtune of 0.472 V) to band 2's held-run points (``curvepoint.py``).
It lowered band 2's curve at 0.466 V by 3.9 MHz and gave 33.7%, so it was dropped.

Outcome
-------

With both tables the model is within 2.28 MHz of the transistors over every cycle of the first 500 ns, and rate_step_pct is 16.7% against the 20% row.
This closes the row for the typical run in ``build/cosim/tt2``, on a model replay against its saved waveforms.
The figure stands for the row once the rate step measures both tables at each corner and at the trimmed code, and runs its transistor step again at that code.
That code will move, because the model's trim now sees the charge that the first pulse loses: with the block-fitted typical parameters of ``build/cosim/tt2`` it converges on (+43, −24) without the tables and on (+75, −87) with them (``trim_check.py``).
The boost tables were measured at code 39, and a larger code should turn the DAC on sooner, so the tables must be measured again at the new code.
