Block fit behind the loop model
===============================

The model bench (``benches/model.py``) takes every parameter of the loop model from small simulations of the corner's own netlist, so a change in any block moves the model's figures at the next run.
``stophop/fit.py`` holds the decks and their reduction.
The runs are independent and start together, four ngspice at a time, each on one thread.

Measurements
------------

============================  ==============================================================================
Parameter                     How it is measured
============================  ==============================================================================
band curves                   each band held at vtune from 0.30 to 0.80 V in 50 mV steps, 11 ns a point,
                              frequency over 20 cycles from the 6th rising crossing. The bias block and the
                              LDO supply vvar, vreg and the tail current, and the prescaler and output
                              buffer load the tank
pump currents                 DC sweep of vcp over 0.30 to 0.80 V (25 mV steps) through the real filter
                              node, up or down held on, every icp code, iref_cp from the bias block.
                              ser is held on vcp by a 0 V source, so R1 carries nothing
boost currents                DC sweep over all 256 codes with vcp and ser at 0.55 V, once with the boost
                              off and once for each direction. The difference is the boost current into
                              each node, so the pump's own leakage is taken out
up and down widths            PFD with identical ref and div edges through inverter drivers, loaded by the
                              pump and the preset filter, widths in the last of six cycles
divider delay                 oscillator held in band 4 driving the prescaler and counter at N = 30, from
                              the tank's rising edge through the prescaler output that clocks the counter
                              to div
R1, R3                        DC current for a 50 mV difference around vmid
C1, C2, C3                    imaginary current at 1 MHz into each node with the other two held
varactor load                 the same at vtune on the oscillator with bias and LDO, added to C3
vmid                          the bias block's operating point
============================  ==============================================================================

The varactor load is taken at the oscillator's operating point, with the tank at rest.
In oscillation the gates swing with the tank and spend part of each cycle in inversion, so the average load is somewhat larger.
The third pole sits near 35 MHz either way, and a load of 0.6 pF in place of the measured 0.37 pF moves the phase margin by well under a degree.

Band choice and lock range
--------------------------

Each rate gets the band whose frequency at vmid is nearest N × 100 MHz, as the band search picks it.
A rate can then lock anywhere between the two frequencies halfway to the neighbouring bands at vmid, so the bench reports the crossover at the lock voltage and at the two voltages where the band's curve meets those midpoints.
For example, at typical N = 30 runs in band 4, locks at 0.464 V and may lock between 0.431 and 0.698 V in other parts.

Rate steps
----------

The plain steps start from a loop locked for 400 reference cycles and run 3000 cycles with the pulses off.
The pulsed figures come from the trim of ``stophop/trim.py`` started at the logic's seed, and the final step of each direction runs 1500 cycles.
The phase left at the end of the second pulse is printed beside each pulsed figure.

Results
-------

Model figures fitted to the schematic netlists, one run of the model bench at each corner (run folders ``build/modelbench/signoff-model-CORNER``).
Where a row has several values, the table gives the range over both rates (and, for the bandwidth and margin, the ends of the lock range).

=======================  ===============  ===============  ===============  ==============
Figure                   tt               slow             fast             Limit
=======================  ===============  ===============  ===============  ==============
bandwidth_mhz            0.901 - 1.092    0.718 - 0.899    1.091 - 1.348    0.75 to 1.25
phase_margin_deg         60.06 - 60.60    60.50 - 61.01    60.22 - 60.70    at least 50
settle_fallback_us       2.04, 2.05       1.58, 1.60       1.86, 1.90       at most 10
settle_pulsed_us         1.19, 1.37       1.71, 1.72       0.79, 1.19       at most 2
phase after the pulses   −29.9, 39.0 ps   19.7, 28.3 ps    −54.9, 82.6 ps
supply_jitter_ps         20.8, 21.7       37.0, 36.4       12.4, 14.7       at most 5
bench wall time          13 min           16 min           20 min
=======================  ===============  ===============  ===============  ==============

The pulsed and plain figures are given up (3.0 to 3.1 GHz) first, then down.
At slow the two rates lock only 16 mV apart, and the trim ends at codes +28 and +4, where the pulsed steps settle later than the plain ones.
