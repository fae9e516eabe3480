Rate-step agreement, attempt 1: the bank's settling in the model
================================================================

The model switched its band curve at the instant the bank bits moved, while the oscillator takes about 8 ns to settle after a switch.
In the typical step run with stophop_ctrl in the deck (schematic, ``build/cosim/tt2``) this left 31.2 MHz between the two frequencies over the cycle that holds the switch, against a scale of 13.6 MHz, so rate_step_pct was 229%.

Change
------

``Params`` gained ``bank_step``, a table of the frequency offset against time after a band change, which the loop adds to the new band's curve.
The offset is linear between points, holds its first value back to the switch and is zero after the last point.
The phase gained from it is integrated exactly, so the divided edges and the cycle means include it.
The default is ``None``, an instant switch, and every earlier result is unchanged (``tests/test_model.py`` checks both).

The table comes from ``stophop/bankstep.py``.
Its deck runs the oscillator with its supply, bias, coil, prescaler, output buffer and the loop filter, with the filter started at the step's ser (0.4656 V) and left free, the pump absent and the bank bits driven through 100 ohm and the same two-inverter driver as in the loop.
The offset is the mean frequency over 1 ns windows, every 0.5 ns, less the mean over the last 10 ns of the run.

Run
---

The bank step from band 4 to band 2 ran at typical in ``build/rateagree/bank-free-tt`` (schematic), with the switch 15 ns into the run.
The model was then run against the saved transistor waveforms of ``build/cosim/tt2`` with the block-fitted parameters of that folder and the same comparison as ``stophop/cosim.py`` (scripts ``replay.py`` and ``attempt1.py`` in ``build/rateagree``).

=====================  ===============  ============================  ======================
Model                  rate_step_pct    without the switch cycle      switch cycle, T / M
=====================  ===============  ============================  ======================
release 0.2 start      228.7%           59.2% (8.07 MHz at 50 ns)     3117.9 / 3086.7 MHz
with bank_step         47.4%            47.4% (6.47 MHz at 40 ns)     3117.9 / 3123.6 MHz
=====================  ===============  ============================  ======================

Times are after the rate write, and each difference is over one reference cycle.

Outcome
-------

The switch cycle came from 31.2 MHz to 5.7 MHz apart, so the bank is no longer the worst cycle.
The row is not met, because the difference from 20 to 130 ns after the write is untouched and is now the largest.
Attempt 2 takes that up.
