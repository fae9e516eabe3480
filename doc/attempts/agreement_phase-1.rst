Phase-step agreement, attempt 1: charge widths for the PFD
==========================================================

The model drove its pump for the PFD's logic widths, 263 ps up and 360 ps down at typical (model bench of the release 0.2 clean-clone run, schematic).
With equal pump currents that is about 10 fC of net down charge a cycle at zero phase error, which the model balanced by settling with div about 130 ps late.
The transistor pump's own switches make the two charges nearly equal (the pfd bench puts the PFD and pump's zero-charge phase at -3.5 ps), so the settling run ended near +7 ps while the model ended near +129 ps.
phase_step_pct was 121.4 and 121.7% at typical in the loop bench with the behavioural oscillator and divider (``build/integrator/loop-tt-logicwidths``, schematic for the other blocks).

Change
------

The fit's PFD deck gained an ammeter between the pump and the filter.
``stophop.fit.pfd_run`` reads the charge a cycle at coincident edges (the last edge's pulses over the idle current, plus the idle current over a whole period), and ``stophop.fit.charge_widths`` moves the two logic widths apart or together, half each, until the model's ideal switches give that charge at the pump table's currents at vmid.
The mean of the two widths stays the logic one.
Both the model bench and the loop bench take these widths, and the model bench prints the logic widths and the charge beside them.

Run
---

The loop bench ran at typical in ``build/integrator/loop-tt-chargewidths`` and again, with only the rate step's boost tables changed, in ``build/integrator/loop-tt`` (schematic with the behavioural oscillator and divider in the settling runs).

=====================  =================  =================
Model widths           phase_step_pct     phase_step_pct
                       N = 30             N = 31
=====================  =================  =================
logic widths           121.4%             121.7%
charge widths          5.5%               6.6%
=====================  =================  =================

Outcome
-------

The row is met at typical on this run, against the 20% limit.
The slow and fast corners are judged by CI.
