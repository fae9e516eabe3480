Model against transistors on the phase step
===========================================

The loop bench's lock runs are the transistor phase step. Each starts near lock with div 100 ps early, and runs 50 reference cycles. After the runs the bench starts the loop model (``stophop/model.py``) from the same run's own state and compares the phase error at the PFD cycle by cycle. phase_step_pct is the largest difference over the run as a share of the 100 ps step, printed once for each rate.

How the model is started
------------------------

The model's first reference edge comes one period after its start, so we start it one period before the transistor run's first compared reference edge. Over that period the transistor pump is idle too, because the first PFD edge after the enable opens the compared cycle. vcp, ser and vtune are the transistor run's own values at that moment, each averaged over 1 ns. The varactors put about 50 mV of the tank's swing on vtune, and a single sample of it read 56 mV low in the first trial. The model's first phase error is the transistor's first measured one.

The parameters come from the same corner and the same bench:

==================  ==========================================================
Parameter           Source
==================  ==========================================================
pump currents       ``fit.pump_table``, every icp code over vcp 0.30 to 0.80 V
PFD widths          ``fit.pfd_widths``
R1, C1, C2, R3, C3  ``fit.filter_table``, C3 with the varactor load added
tuning curve        the loop bench's held runs of that band (below)
divider delay       the held run at the lock voltage, tank edge to div edge
==================  ==========================================================

The held runs give each band's frequency against the mean vtune at 0.50 V, 0.60 V and at the preset near lock. Points within 10 mV of each other are averaged, because the preset runs land a fraction of a millivolt apart and their difference is mostly noise. A parabola through the averaged points gives the slope, and the curve is moved to pass through the lock voltage that the same runs measured. The phase step needs the curve only near lock, so the model gets it over the lock voltage ±50 mV. No oscillator is simulated again for the model.

First comparison
----------------

We tried the comparison on one hand run of the bench's 3.0 GHz calibration and lock run (``build/agreement/short-tt``, tt, schematic, band 5, with the netlists as they stood then). The transistors went from −99.9 ps to +13.6 ps over 50 cycles. The model, with the block runs of the same folder, went to +128 ps, and phase_step_pct came out at 114.6%, against the specification's 20%.

The cause is the PFD widths. ``fit.pfd_widths`` measures the up and down pulses at the PFD outputs, 263 ps and 360 ps at typical, and the model takes each pulse's charge as its width times the pump current. With 102.5 µA both ways that is a net 10 fC of down charge a cycle at zero phase error, which the model can only cancel at a static offset of +97 ps. The transistor pump does not turn the PFD's logic widths into charge one to one, and the transistor loop has no such offset. With the down width set equal to the up width (a check by hand, not a bench figure) the same comparison gave 13.7%, its largest difference at cycle 9.

The whole bench at tt (``build/agreement/signoff-loop-tt``, schematic, bands 4 and 2 with the netlists at that time) gave the same picture:

=====  ===================  =============  ==============  ==============
Rate   Transistor, last     Model, last    phase_step_pct  Worst cycle
=====  ===================  =============  ==============  ==============
3.0    +27 ps               +128 ps        102.4%          50 (the last)
3.1    +29 ps               +126 ps        98.3%           50 (the last)
=====  ===================  =============  ==============  ==============

The model's static offset from the fitted parameters is +96 ps at both rates. With equal widths, as a check by hand on the same folder, the two rates came to 31% and 36%, so a second, smaller disagreement is left in the middle of the run (cycles 13 to 16, where the model overshoots further) once the widths are mended.

The fix belongs in the fit. The model needs the widths that give the pump's charge a cycle, for example the charge into the filter at zero phase error divided by each current, not the logic widths. Until then the bench prints the figure it measures, and agreement_phase stays open.

Offset or tail
--------------

The loop bench prints static_offset_ps, the mean phase error over the last ten cycles, and static_slope_ps_per_100ns, its least-squares slope over the same cycles, once for each rate. In the first hand run they were +13.6 ps and +0.72 ps per 100 ns, the same as release 0.1's +13.8 ps and +0.7 ps. In the bench run above they were +27.4 ps and −3.3 ps per 100 ns at 3.0 GHz and +29.3 ps and −3.1 ps per 100 ns at 3.1 GHz, a tail falling at about 3 ps per 100 ns. The slope alone does not settle it, because the tail of the zero turns over near this point. The filter state does. In the hand run, at cycle 39 vcp sat 1.85 mV above ser, so about 150 nA still flowed into C1 and ser was rising at about 2 mV/µs. The pump was still delivering net up charge, and the +13.6 ps is the tail, not a static offset. In the bench run vcp sat 4.4 mV above ser at the last cycle of both rates.

For a row of its own, the plan's spur budget gives the size. An offset of Δt holds the pump on for Δt every cycle, and its 100 MHz component reaches vtune through 202 Ω (the filter from vcp to vtune, nominal values). At 100 µA and 160 MHz/V, 100 ps gives a reference spur of −70 dBc, the budget's figure, and 14 ps gives −87 dBc. A limit of ±100 ps on static_offset_ps keeps the offset inside the spur budget.
