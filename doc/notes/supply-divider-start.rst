Divider pushing deck from a running divider
===========================================

The model's divider path is the delay from a tank edge through the
prescaler, the counter and the PFD to the rising edge of dn, less the delay
from ref to the rising edge of up, taken against vdd in ps/V. The model
bench measures it on the divider deck of the pushing measurement (3.0 GHz
tank stand-in, N = 30, vdd at nominal and 20 mV either side), and the loop
copies it to the output below the bandwidth (the note Supply jitter by path).

How the deck starts
-------------------

Each level is a transient of its own, with an operating point at its own
vdd, so the bias block and every other DC node settle fully at each level.
The prescaler and the counter do not start from their own operating point.
A short run at nominal vdd writes every node of the prescaler and the
counter (with pclk, mc and div) at a whole number of tank cycles. Each level then holds those nodes with ``.ic``
during its operating point and lets go of them at the first time step, so
the divider resumes the same count on the same tank edge at every level.
The PFD's flops are held in reset.

The short run also writes div over its last reference period. div repeats
every reference period, so its last edge there gives the resumed divider's
first edge, and ref's first edge is placed on it, as in lock. Nothing else
is simulated for it: the resumed run's first edge came within 0.4 ps of the
short run's at typical. A first div edge within 0.5 ns of the start is
refused.

Each level runs 46 ns. The delay is read in every reference cycle from 15 ns
on, and the level's figure is the mean of those cycles. The first cycle
reads 5 to 11 ps off the later ones (slow, fast), which is why the first
15 ns are skipped. A level is refused when its k-th div edge does not meet ref's k-th
edge, when its cycles spread by more than 5 ps, or when the three levels'
means spread by more than 100 ps (a level whose div edge left its tank
cycle).

The model bench runs the deck from two states, 60 and 73 tank cycles after
the short run's start. One short run, to 73 cycles, writes both states, and
the way it starts (its own operating point, the held typical solution, the
bias stand-in, the same order as the other divider decks) is searched once
for both. At fast the first two fail, so each start used to pay for two
failed operating points and a short run of its own. The 13 cycles between them change the count, the
prescaler's phase and the time at which div first lands (1.43 and 7.09 ns
at typical). It prints the supply jitter of both starts, the worse of them
as supply_jitter_ps, and their spread as ``100 x |a - b| / max(a, b)`` for
the whole figure and for its divider part. The spread is listed and does
not fail the bench.

We chose held states over one transient with vdd stepped inside it. The
bandgap's amplifier has a 20 pF dominant pole and its outputs settle over
microseconds, so a step read tens of nanoseconds later would take only part
of the bias block's share of the slope (-64 ps/V of -641 ps/V at typical,
the note Divider delay against the supply).

Why it moved before
-------------------

The deck used to start every level from the prescaler's and counter's own
operating point. Both are rings of latches whose DC solution is a
metastable point, and the direction in which the divider leaves it depends
on the level's vdd and on the solver's start. Each level therefore began
from a count of its own, and div landed in a different place against ref.
The delay was read in one cycle, the third, and whole tank periods between
the levels were taken off by unwrapping. What unwrapping cannot take off is
the change in the PFD's and the counter's first cycles when div lands
somewhere else. On one divider netlist the typical divider path came out
13.6 ps in one CI run and 4.1 ps in others, and with the PFD's holding
flops the hand runs gave 70, 18 and 13.84 ps.

The held start alone did not cure it. With ref's first edge kept at least
2 ns into the run, start 60's first div edge (1.43 ns) came a period before
ref's. The PFD holds such an edge from cycle to cycle, so dn rose 1.3 ns
after div instead of 0.33 ns, and the slope read the reset path: -842.8
against -643.0 ps/V at typical, a spread of 19.3 to 19.4% in
supply_jitter_ps (an earlier run into build/hand/model43-tt). With
ref's first edge on div's first edge both starts read the same.

Results
-------

Hand runs of the model bench (``benches/model.py --corner C``), schematic
blocks; the figures come from the model fitted to them. Run folders
build/hand/model43-tt, build/hand/model43-slow and build/hand/model43-fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Divider slope, start 60 (ps/V)
     - -643.1
     - -1182.3
     - -428.9
   * - Divider slope, start 73 (ps/V)
     - -643.0
     - -1182.2
     - -428.9
   * - Worse rate
     - N = 31
     - N = 30
     - N = 31
   * - supply_jitter_ps, start 60, worse rate
     - 19.630
     - 34.490
     - 15.146
   * - supply_jitter_ps, start 73, worse rate
     - 19.630
     - 34.487
     - 15.146
   * - Divider part, start 60, worse rate (ps)
     - 15.219
     - 27.699
     - 10.645
   * - Divider part, start 73, worse rate (ps)
     - 15.218
     - 27.696
     - 10.644
   * - Start spread, whole figure (%)
     - 0.00
     - 0.01
     - 0.00
   * - Start spread, divider part (%)
     - 0.00
     - 0.01
     - 0.00
   * - Operating point of the decks
     - own
     - own
     - bias stand-in, from zero
   * - Bench wall time (s)
     - 904
     - 783
     - 1107

The other rate gives 19.503 and 19.502 ps at tt, 33.904 and 33.901 ps at
slow, 14.236 ps from both starts at fast. Within a level the settled cycles
agree within 0.012 ps at every corner, and the levels move by 26 ps at tt,
47 ps at slow and 17 ps at fast. Every row that the bench printed before
still prints. The wall times are on a machine shared with other benches.

At fast neither the deck's own operating point nor the held typical solution
converges (the typical ``op`` stops at the bandgap's xbias.xq1, where the
same circuit's transient operating point at tt completes by source
stepping), so both starts run on the bias stand-in, which leaves out the
bias block's share of the slope.

The supply_jitter row stays missed at every corner, as listed.

Design causes of the large supply figure
----------------------------------------

The review of the supply figure found these causes in the design, for the
work that follows. None of them is changed here.

* The output buffer's gate bias is a divider of vdd with an 8.8 MHz
  corner, so the ripple reaches the buffer's gates inside the band.
* The prescaler's common mode sits at vdd - 0.25 V, a fixed drop from vdd,
  so the input pair's bias follows the supply.
* The bank gates are driven at vdd, so the switched capacitance of the
  tank moves with the supply.
* The divider and PFD delays move by -643 ps/V at tt, -1182 ps/V at slow
  and -429 ps/V at fast (bias stand-in) on the raw vdd.

The planned remedy is one regulated rail for the divider and both PFD
inputs, so the feedback and reference paths see the same quiet supply, and
biases taken from vreg or the bandgap rather than from vdd.
