Behavioural oscillator and divider
==================================

Where the closed loop on transistors would take too long, the loop deck replaces the
vco, coil, prescaler and counter with one behavioural subcircuit, vcodiv, written by
``stophop.behave.subcircuit(curves, divider_delay_s, varactor_f)``. The bias, pfd,
chargepump and loopfilter stay on transistors. The subcircuit is fitted to the band
curves and the divider delay that the oscillator and divider benches measure at the
same corner, so a figure from a deck that holds it comes from a model of those two
blocks and must say so.

Ports
-----

=======  =========  ==============================================================
Port     Direction  Function
=======  =========  ==============================================================
vdd      in         supply, sets the logic threshold (vdd/2) and the div level
vss      in         ground
vtune    in         tuning voltage, loaded by varactor_f to vss
b0..b2   in         bank code, b0 the least significant bit
a        in         swallow input, 0 for N = 30, 1 for N = 31
div      out        divided clock, rail to rail, 60 ps from 10 to 90 %
fghz     out        oscillator frequency in GHz as a voltage above vss (a probe)
=======  =========  ==============================================================

===================  =========  ================================================
Argument             Default    Meaning
===================  =========  ================================================
curves               none       band code to [(vtune V, frequency Hz), ...]
divider_delay_s      none       count end to div rising edge
varactor_f           none       capacitance on vtune
name                 vcodiv     subcircuit name
swallow_delay_s      2.7 ns     div rising edge to the read of a
cycles (instance)    0          VCO cycles of the first count done at time 0
===================  =========  ================================================

Each curve needs two or more points with rising vtune. Between points the frequency
follows the same natural cubic spline as the model's Curve (a straight line for two
points), and beyond the ends it continues on the end slopes. A band code without a
curve, a curve of one point, a repeated or falling vtune and a value that is not
finite all raise ValueError naming the code. ``start_cycles`` gives the cycles value
that puts the first div edge at a chosen time.

Operation
---------

A capacitor integrates the selected band's frequency, so its node holds the
oscillator phase in VCO cycles. The bank bits pass through a steep tanh of their level
against vdd/2 and weight the band curves, so a switch of the bank moves the frequency
within the 100 ps edge of the bits. A code without a curve holds the frequency that
the last given code gave, and at the operating point it takes the lowest given band.

The end of the running count, in the same cycles, is the start value 30 + a plus two
event-driven real accumulators. One adds 30 after every count and the other adds 1
when the swallow read found a high. Real nodes hold these sums exactly, so the phase
and the count end can grow to thousands of cycles without any loss.

A third node follows the prediction time - (phase - end)/f, which is the time at which
the phase will reach the count end if the frequency holds. It stops following as the
phase passes the end, and at that moment the prediction equals the crossing time
exactly, whatever the frequency did before. div is then a tanh of time, centred
divider_delay_s after that held time. The edge time therefore depends neither on the
time step nor on a change of band or vtune during the delay.

ngspice does not shorten its step for an edge of a behavioural source, so the reader
of div would see the edge only at the deck's time points. A node that rises 200 ps
ahead of each edge alerts a chain of XSPICE buffers, which lays 13 breakpoints 10 ps
apart from 90 ps before the edge. The train covers the edge wherever the alert's own
time point fell, for time steps of up to 50 ps.

The swallow input is read swallow_delay_s after each div rising edge, and 0.5 ns later
the count end moves on by 30 + a. The new modulus thus sets the count that the edge
just opened, as in the counter and in the model, so a value of a written at a
reference edge in lock acts on the period that this edge starts. A change of a in mid
count acts from the next count. The first count divides by 30 + a as a stands at the
operating point.

Limits
------

* The deck's maximum time step must be 50 ps or less, so that the breakpoint train
  covers every edge. At 100 ps the edges were up to 0.7 ps off.
* divider_delay_s + swallow_delay_s must be within 5 ns, so that the held end time
  settles (100 ps time constant) before the next count ends at up to 3.5 GHz.
* The start values (phase, first count end, held frequency) are set at the operating
  point, so the deck must not use uic.
* div is an ideal source referred to vss. It drives the pfd's input without a
  droop, and its supply current does not flow in vdd.

Choice of phase store
---------------------

A phase held on one capacitor loses nothing to reltol here, because its current is
the frequency, which is smooth, and the trapezoidal rule integrates it to within
7e-9 cycles (2 fs) over 1 µs (build/behave/alone_6ps_phase). What fails on a large node is anything that has to settle there,
which is why the count end is held in real nodes (see Count end on an analog latch).
We did not build the quadrature oscillator at f/N. The trapezoidal rule slows a
harmonic oscillator by (ωh)³/12 radians a step, which at 100 MHz and a 6 ps step is
about 1.2 ps over 1 µs. We did not try d_osc either, whose edges are set from the
control value at each time point, so its phase while vtune moves would have needed a
check of its own.

Results
-------

All runs are at typical with ``.option method=trap`` and KLU on one thread, with the
bank code fixed and a rising at 500 ns, so each deck covers both moduli. The edge error
is the largest difference of a div rising edge from its exact time on the curve, over
about 98 edges in 1 µs. The alone runs drive vcodiv with ideal sources and load div
with 5 fF, on a three-point curve at 0.5 V (2.978 GHz) with a 400 ps delay. The pfd
runs use the band 5 curve of the typical model case at 0.63 V (2.99975 GHz) with a
350 ps delay, feed ref and a through the two-inverter driver and load div with the
schematic pfd.

=========================  ==============  ========  ===========  ========  ==========
Run folder (build/behave)  Load on div     Max step  Time points  Analysis  Edge error
=========================  ==============  ========  ===========  ========  ==========
alone_6ps                  5 fF            6 ps      176,854      6.3 s     0.005 ps
alone_20ps                 5 fF            20 ps     60,811       2.5 s     0.006 ps
alone_50ps                 5 fF            50 ps     31,582       1.1 s     0.006 ps
alone_100ps                5 fF            100 ps    21,262       0.7 s     0.69 ps
pfd_tt_6ps                 schematic pfd   6 ps      178,210      192 s     0.005 ps
pfd_tt_20ps                schematic pfd   20 ps     64,625       99 s      0.006 ps
pfd_tt_50ps                schematic pfd   50 ps     39,434       58 s      0.006 ps
=========================  ==============  ========  ===========  ========  ==========

vcodiv itself costs a few seconds for 1 µs. With transistors in the deck nearly all of
the time goes to them, and the number of time points sets the cost.

The loop_tt runs close the loop with vcodiv in the behavioural top level of the loop
deck: bias, pfd, chargepump and loopfilter on transistors (schematic), held controls
for 3.0 GHz in band 5 with icp code 1, and the first div edge 20 ps after the first
reference edge. Over 300 ns the error at the pfd falls through zero at 180 ns and
reaches -6.8 ps at 280 ns. The coarser runs follow the 6 ps run within the figures
below. Part of the difference is the reference edge itself, which comes from a
transistor driver and is sampled at the deck's step.

=========================  ========  ===========  ========  ======================
Run folder (build/behave)  Max step  Time points  Analysis  Largest difference
                                                            from the 6 ps run
=========================  ========  ===========  ========  ======================
loop_tt_6ps                6 ps      53,541       199 s     none
loop_tt_20ps               20 ps     19,238       95 s      0.54 ps
loop_tt_50ps               50 ps     11,405       56 s      1.3 ps
=========================  ========  ===========  ========  ======================

A bank switch from code 1 to code 2 (81 MHz) in mid count ends that count within
0.03 ps of an ideal switch at the middle of the bits' edges at a 2 ps step
(bankswitch_2ps) and within 0.10 ps at 20 ps (bankswitch_20ps).

The tests in tests/test_behave.py run vcodiv alone with ideal sources in about 30 s.
They check the period N/f to 0.05 ps at both moduli in two bands, the edges at a 40 ps
step, the period after a vtune step and after a bank switch, the count at which a
change of a acts, for a change in mid count and for one before the swallow read, two
divider delays, the first edge placed by ``start_cycles``, the held frequency of a
code without a curve and the errors for garbled curves and settings.
