Boost vcp leg on the drawn pump
===============================

Each boost bit has a leg into vcp beside its leg into ser, at 1/16 of its current (the note Boost DAC turn-on).
At code 42 the vcp legs carry 4.06 uA for the source and 4.03 uA for the sink at tt, against 64.6 and 64.8 uA into ser.
The loop model takes one turn-on table for both legs, measured on the ser leg by ``stophop.bankstep.measure_rise``.

What failed
-----------

On the pump's extraction the rate step's model at tt missed agreement_rate by far more than on the schematic (26.81% against 16.23% for the 200 ns step, the attempt record Rate-step agreement, attempt 7).
The turn-on decks of ``measure_rise`` record both legs.
Held at 0.5249 V, the sink pulse that follows the source pulse behaves as follows (hand runs at tt, ``build/turnon/ext`` on the extracted pump and ``build/turnon/sch`` on the schematic).

====================================  ==================  ==================
Sink pulse after the source pulse     Extracted pump      Schematic
====================================  ==================  ==================
ser leg, charge lost over the pulse   55.6 fC (0.86 ns)   19.9 fC (0.31 ns)
ser leg, largest share                1.17                1.00
vcp leg, charge lost over the pulse   19.4 fC (4.8 ns)    2.6 fC (0.65 ns)
vcp leg, share in its second ns       -1.02               1.00
vcp leg, share in its fifth ns        0.93                1.00
====================================  ==================  ==================

Times in parentheses are the lost charge over the leg's DC current.
So on the drawn pump the sink's vcp leg first pushes about 4 uA into vcp and then takes about 4 ns to reach its current, more than five times the ser leg's delay, and the shared table gives it the ser leg's.
In the loop bench's 200 ns step the extracted pump leaves 17 fC more on vcp than the schematic in the first cycle of the second pulse, and vtune about 6 mV higher 10 ns later.
Which node of the drawn DAC sets the delay was not probed.

Fix
---

Not made yet.
With a table of its own for the vcp leg, from the same decks, the model's figure on the extraction came to 18.62% (a scratch copy of the model, not kept).
The model should carry one turn-on table per leg, and the loop bench's steps should measure them.
