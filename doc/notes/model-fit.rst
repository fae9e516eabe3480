Block fit behind the loop model
===============================

The model bench (``benches/model.py``) takes every parameter of the loop model from small simulations of the corner's own netlist, so a change in any block moves the model's figures at the next run.
``stophop/fit.py`` holds the decks and their reduction.
The runs are independent and start together, three ngspice at a time, each on one thread, beside the pushing bench's delay runs, which need no fit.
The note Model bench run time gives each run's CPU time and the reason for its length.

Measurements
------------

============================  ==============================================================================
Parameter                     How it is measured
============================  ==============================================================================
band curves                   each band held at vtune = vmid for the search, then the two chosen bands at
                              vtune from 0.05 V to vdd − 0.05 V in 50 mV steps, 10 ns a point, frequency over 20
                              cycles from the 6th rising crossing. The bias block and the LDO supply vvar,
                              vreg and the tail current, and the prescaler and output buffer load the tank
pump currents                 DC sweep of vcp over 0.05 V to vdd − 0.05 V (25 mV steps) through the real filter
                              node, up or down held on, every icp code, iref_cp from the bias block.
                              ser is held on vcp by a 0 V source, so R1 carries nothing
boost currents                operating points with vcp and ser at 0.55 V in each direction at code 0, each
                              bit alone and codes 85, 170 and 255. A code's current is the sum of its
                              bits' increments over code 0, which takes the pump's own leakage out, and the
                              three direct codes must agree with the sum within 0.25 LSB
up and down widths            PFD with identical ref and div edges through inverter drivers, loaded by the
                              pump and the preset filter. The logic widths at the second reference edge
                              are moved apart or together, half each, until the model's pump gives the
                              charge a cycle that an ammeter between pump and filter reads there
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
Every band is run once at vmid for this, and only the chosen bands get a whole curve, because the model runs on no other band.
A rate can then lock anywhere between the two frequencies halfway to the neighbouring bands at vmid, so the bench reports the crossover at the lock voltage and at the two voltages where the band's curve meets those midpoints.
For example, at typical N = 30 runs in band 4, locks at 0.464 V and may lock between 0.431 and 0.698 V in other parts.

Rate steps
----------

The plain steps start from a loop locked for 400 reference cycles and run 1000 cycles with the pulses off.
The pulsed figures come from the trim of ``stophop/trim.py`` started at the logic's seed, and the final step of each direction runs 1000 cycles.
The phase left at the end of the second pulse is printed beside each pulsed figure.

Results
-------

Model figures fitted to the schematic netlists, one run of the model bench at each corner with the charge widths (run folders ``build/integrator/model-CORNER``).
These are release 0.2's first blocks. With the bandgap bias, the replica-driven regulator, the oscillator's fixed capacitance off vreg and the steering boost DAC the README gives the figures, and the bandwidth is 0.866 to 1.098 MHz at tt, 0.881 to 1.096 MHz at slow and 0.889 to 1.062 MHz at fast.
Where a row has several values, the table gives the range over both rates (and, for the bandwidth and margin, the ends of the lock range).

=======================  ===============  ===============  ===============  ==============
Figure                   tt               slow             fast             Limit
=======================  ===============  ===============  ===============  ==============
bandwidth_mhz            0.945 - 1.128    0.771 - 0.929    1.093 - 1.343    0.75 to 1.25
phase_margin_deg         59.88 - 60.56    60.32 - 60.98    60.31 - 60.77    at least 50
settle_fallback_us       2.47, 2.39       2.17, 2.15       1.61, 1.59       at most 10
settle_pulsed_us         0.97, 0.97       0.44, 0.42       0.40, 0.45       at most 2
phase after the pulses   82.0, −53.0 ps   −20.5, 3.8 ps    32.6, −42.5 ps
supply_jitter_ps         22.5, 19.8       32.3, 31.7       14.7, 13.8       at most 5
bench wall time          3.0 min          3.0 min          4.8 min
=======================  ===============  ===============  ===============  ==============

The pulsed and plain figures are given up (3.0 to 3.1 GHz) first, then down.
The supply jitter is given at N = 30 first, then N = 31.
The fast corner's wall time includes a second pushing divider run with the bias stand-in, because the counter finds no operating point with the real bias there.
Before the charge widths (runs ``build/modelbench/signoff-model-CORNER``, the logic widths of 263 and 360 ps at tt) the pulsed settling was 1.50, 1.02 / 1.51, 1.69 / 1.23, 0.85 us, with every other figure as above.
