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
