Loop model
==========

``stophop/model.py`` steps the loop from event to event.
Events are the reference edges, the divided edges, the ends of the PFD pulses and whatever the caller changes between calls to ``Loop.advance``.
Between two events every current into the filter is constant, so the filter voltages follow exactly from the network's modes, and the VCO phase is the integral of the active band's measured curve along that vtune.
A divided edge is the time where the phase has gained N cycles since the last one, plus the divider delay.

Filter
------

The filter has C2 at vcp, R1 from vcp to ser, C1 at ser, R3 from vcp to vtune and C3 at vtune, where C3 includes the varactor load.
Scaled by the square root of the capacitances the network is symmetric, so we diagonalise it once and hold the state in its three modes.
One mode is the total charge, with a zero rate, and the other two decay with about 41 ns (R1 sharing charge between C1 and the shunt capacitance) and 3.2 ns (R3 into C3) at nominal values.
A constant current makes each mode an exponential plus a constant, or a ramp for the charge mode, so no time step is involved.
The VCO phase is integrated over each interval by five-point Gauss-Legendre on pieces of at most 2.5 ns.

Pump and PFD
------------

A reference edge sets up and a divided edge sets dn.
When both are set, up clears up_width_s after the later edge and dn clears dn_width_s after it, so unequal widths give a static offset.
The widths are meant as the charge that each side of the pump delivers at zero phase error divided by its current, and not the width of the PFD's logic pulses.
Those differ by 97 ps at typical while the transistor loop shows no such offset (see the note on the model against transistors on the phase step).
Edges that arrive while the reset runs are lost, as in the circuit.
While pump_en is high the pump sources the up current and sinks the down current of the icp code, looked up against vcp.
A pump pulse is cut into steps of 0.25 ns, with the currents taken at each step's predicted midpoint, so they follow vcp.
The boost sources or sinks the measured current of its code into ser and vcp.
preset holds vcp and ser at vmid, and vtune follows through R3 and C3.

Divider and sampler
-------------------

The swallow input is read 2.7 ns after each divided edge (``swallow_delay_s``), which is where the counter's swallow state falls, about four counter clocks after div rises.
A rate write at a reference edge therefore sets the division period that the same edge opened, as long as the lock phase is well inside ±2.7 ns.
early is high when a divided edge came within the half period before the reference edge, shifted by the sampler's measured offset.

Interface
---------

======================  ================================================================
Name                    Use
======================  ================================================================
``Params``              measured blocks of one corner, with ``early_offset_s`` and
                        ``swallow_delay_s`` defaulted
``Loop(params, ...)``   state at time 0 (n, band, vcp, ser, vtune), the first reference
                        edge one period later and the first divided edge phase_error_s
                        after it (vcp left out starts the loop at the band's lock
                        voltage)
``Loop.advance(t)``     runs to t and returns the divided edges on the way
``Loop.run_cycles(k)``  runs to the reference edge k cycles on
``Loop.early()``        sampler value at the latest reference edge
``Loop.records``        one ``Cycle`` per finished reference cycle: ref edge, nearest
                        div edge, phase error and mean VCO frequency over the cycle
``Loop.copy()``         an independent loop in the same state
``open_loop_gain``      linear loop at a lock voltage with the half-period sampling
                        delay, Kvco from the curve's slope, Icp the mean of up and down
``crossover``           bandwidth and phase margin from the open-loop gain
``settling_time``       time from the start until every later cycle stays within
                        100 kHz of the target
``nominal_params()``    plan values with a typical vco bench run's band curves
======================  ================================================================

The nominal set is read from ``tests/cases/model_typical.json``.
When the VCO changes, a new vco bench run at typical regenerates it with ``python3 -m stophop.model FOLDER/vco_curves.csv "RUN NAME" > tests/cases/model_typical.json``.

Checks
------

The crossover of the plan's filter with 100 µA and a straight 160 MHz/V curve is 0.993 MHz and 59.3° at N = 30 and 0.965 MHz and 59.4° at N = 31.
The AC run in the loop filter note gives 0.992 MHz and 59.2°, and 0.964 MHz and 59.3°.
The behavioural loop of release 0.1 (its own note, typical) ran the real filter with stand-ins for the other blocks in ngspice.
The same rate step on the model, with the stand-ins' straight bands, 150 ps resets and pulses of 8, 2 and 2 cycles, is in ``build/model/behavioural-check``.

=======  ===================  ===================  =====================
Pulses   Settling             Largest phase        Phase at cycle 102
         ngspice, model       ngspice, model       ngspice, model
=======  ===================  ===================  =====================
none     2.31 µs, 2.24 µs     708 ps, 710 ps       326 ps, 327 ps
code 42  1.55 µs, 1.54 µs     182 ps, 205 ps       70 ps, 72 ps
code 52  0.77 µs, 0.73 µs     106 ps, 176 ps       10 ps, 11 ps
=======  ===================  ===================  =====================

The pulsed steps agree only when the new N takes effect in the division period that the rate write's own edge opened.
With N read at the divided edge, and a switched 200 ps after it, code 52 settles in 1.43 µs instead (``check-next-period.txt``), because the whole phase record moves by one VCO cycle.
The swallow delay is therefore one of the parameters that the agreement runs on transistors must confirm.
The largest phase error of the pulsed steps is not matched (205 and 176 ps against 182 and 106 ps), and we have not traced why.

Against a run with tenfold finer pump steps and phase pieces, a plain rate step and a pulsed step at typical differ by at most 0.04 ps of phase and 0.7 kHz of cycle frequency.
Five microseconds of loop take 0.2 to 0.4 s of CPU in lock or through a plain step and up to 1.3 s when the pump runs in every cycle (a band that cannot reach its rate), and a whole trim from the seed takes 2.3 to 3.7 s, depending on the load of the machine (``build/model/speed.txt``).
