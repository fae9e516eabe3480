Random jitter estimate
======================

The specification's jitter row asks for at most 1.5 ps rms, integrated from
10 kHz to 50 MHz, at every corner. ngspice has no periodic noise analysis, and
its devices are silent in a transient, so a transient of the loop never shows
random jitter. The figure is therefore an estimate. We measure how the tank's
phase responds to a small charge (its impulse sensitivity function), take the
device noise of each block from .noise at bias points of its cycle, and pass
every source through the model's linear loop at each rate's lock voltage. The
reference is taken as noiseless.

The model bench (benches/model.py) runs the decks of stophop/noise.py as soon
as the bands are chosen, beside the pushing decks, and prints ``jitter_ps``
for the worse of the two rates, each source under ``jitter_SOURCE_ps``, each
rate under ``jitter_nN_ps`` and the oscillator's free-running phase noise at
1 MHz under ``vco_phase_noise_1mhz_nN_dbc``. The phase noise of each source
goes to phase_noise30.csv and phase_noise31.csv in the run folder, in dBc/Hz, for the datasheet plot.

Oscillator
----------

One transient of the oscillator deck (bias, LDO, vco and coil, with the
prescaler and output buffer as loads and vtune held at the rate's lock
voltage) starts the tank with the usual 6 mA kick and then puts 20 small
charge kicks into outp, 10 fC and 20 fC in turn. Each kick is a trapezoid of
5 ps edges and 15 ps top. Successive kicks are 8 + 1/20 cycles apart, so each
charge's ten kicks are spread evenly over the cycle. The step is 1/200 of a
cycle.

A kick's phase settles over a few cycles while the swing recovers. Against a
run without the kick (hand runs at typical, build/hand/isf/k3_ref, k3_se and
k3_diff, band 4 at 0.4708 V), a 20 fC kick into outp moved the crossings by
371 fs at the first crossing, 399 fs at the fourth, 402 fs at the fifth and
410 fs after 4 ns, so the fitted crossings (the fifth to the eighth) read the
step about 1% short. The same charge put across the tank moved them by 2.07
times as much, so the common-mode part of a one-node kick is small. An earlier
version with five cycles between kicks and two crossings skipped (hand run
build/hand/isf/noise30_isf) read the kicks while their phase was still moving,
and its two charges disagreed by 16%.

The rising crossings of outp − outn are fitted at once with a ninth-order
drift in the crossing count (after start-up the tank's frequency still falls
by about 1 MHz from 10 to 35 ns) and a step at each kick, leaving out the
first four crossings after every kick. The step over the charge is the
sensitivity in rad/C. It is kept per charge, so the q_max of the usual
normalized Γ(θ) cancels out of the phase noise. A Fourier series of five
harmonics is fitted to it against the kick's phase after the last rising
crossing. The bench refuses the run when the two charges' own fits differ by
more than 25% of the sensitivity's rms, or when the crossing fit leaves more
than 10% of the kicks' rms shift.

The tank noise comes from one deck that holds outp and outn at eight points of
the first half cycle, read from the kicked run before its first kick, with the
bias, LDO and loads in place and the coil left out. At each point a .noise run
(default solver) reads i(outp) − i(outn) through two ammeters. The second half
of the cycle swaps outp and outn, so it has the same density. The coil's loss
is added by hand as 2 × 4kT / Rp with Rp = (ωL)² / R of each half of its pi
model. Two parts are kept apart:

* white: the density at the carrier, weighted by h(θ)² over the cycle, where
  h is the odd part of outp's sensitivity (outn's being outp's half a cycle
  later), so S_φ = mean(h² W) / (2πf)²,
* slow: the baseband excess over the density at 100 MHz (flicker, and the
  bias and tail noise that the tail filter passes below about 90 kHz),
  upconverted by mean(|h| √S)². This bounds from above what the devices give
  with their signs, which the held points do not show.

Common-mode noise current is left out.

Other sources
-------------

.. list-table::
   :header-rows: 1

   * - Source
     - Deck
     - Into the loop
   * - pump
     - bias and pump, both sources on, vcp and ser held at the lock voltage,
       .noise of the current into vcp
     - density times the longer of the PFD's up and down widths over the
       reference period, referred to the reference as (2π / Icp)², then
       N² |G / (1 + G)|²
   * - filter
     - none, 4kTR with the fitted R1 and R3 at the corner's temperature
     - each resistor's series voltage to vtune through the fitted network with
       the pump open, times (Kvco / f)², then |1 / (1 + G)|²
   * - ldo
     - bias, LDO and the tank at its operating point, .noise at vreg
     - times the pushing gain against vreg from the pushing bench and 1 / f,
       then |1 / (1 + G)|²
   * - pfd
     - each stage from ref to up and from div to dn, held at one point of its
       edge (below)
     - the stages' timing noise summed as squares over both paths, as white
       phase noise at the reference, then N² |G / (1 + G)|²
   * - divider
     - each stage from the prescaler's clock buffer to div, held the same way
     - as the PFD, one path

The bias block sits in the tank, pump, LDO and divider decks, so its noise
reaches the tail, the pump reference, vref and the prescaler's tails there.
The PFD's and divider's noise below half the reference rate (mostly flicker),
which moves successive edges together, is not in the estimate, and neither
are the parts of the divider that do not time the div edge (the prescaler's
FF1 master, FF2 and the counter's other flops, whose outputs settle before
the clock edge that times div).

G is the model's open-loop gain (stophop/model.py open_loop_gain) with the
corner's fitted pump, filter and band curve, at each rate's lock voltage.
Each source's output phase density is integrated from 10 kHz to 50 MHz as a
power law between grid points, and the rms phase over 2π times the output
frequency is its jitter. The total is the root of the summed densities.

PFD and divider edges
---------------------

Each stage on the edges that set the pump's charge is held at one point of
its edge with ideal sources on its inputs, so the stage before it adds
nothing and the stages of a path add as the sum of squares. A top-level
source reaches a node inside a subcircuit by its flattened name
(``xpfd.refb``), which a three-resistor deck confirmed (build/hand/flat). The
output's noise from half the reference rate to 1 THz (.noise, default solver)
is divided by the output's slope in a transient of the real edge. Every
density read must be finite and positive.

A swept stage has its input swept at DC until the output sits at half vdd (a
pair of inputs is swept apart around its common mode in the edge run). A
frozen stage has its inputs at their values in the edge run at the moment its
output crosses, and the output held there by a noiseless current, found with
the output first held by a voltage source. Frozen are the stages where a
sweep finds no crossing (the latch keeps the state its data sets, f7qb has no
pull-up while f7y is precharged, and the clock buffer's gates sit at their
crossing by symmetry behind their coupling capacitors) and the PFD's flops.
When y crosses, their clock has finished its edge 120 ps earlier and sits at
1.198 V at typical, so a sweep would hold the set stack against the keeper at
a clock level the edge never has. Swept, the ref flop gives 174 fs against
233 fs frozen (hand runs at typical, build/hand/edge-variants-tt at 00816d6,
with the stages redefined by a script outside the project).

The PFD's edge run has ref and div rising together, each a 50 ps edge through
100 Ω, in 1 ps steps. The divider's edge run has the prescaler and counter,
with the PFD as div's load, start from rest on the stand-in tank (3 GHz,
0.45 V a side through 50 Ω) and an ideal 50 µA bias, in 2 ps steps to 18 ns.
It is read at its last rising div edge, which must follow the one before by
10 ns within 1%. The first div edge comes while the prescaler's bias still
settles, and there the latch's edge had 40% of its settled slope (hand deck
build/hand/explore-tt/div_edge.sp). The held divider decks use the bias
block, which gives the prescaler 51, 46 and 57 µA at typical, slow and fast
(build/hand/explore-bias-tt, -slow and -fast). They hold the prescaler's other
latch outputs and the counter's state where the edge finds them, because the
rings have no DC solution of their own, and give every node 10 GΩ to ground
(``.option rshunt``) so that the counter's floating dynamic nodes do not stop
the sweep.

.. list-table:: rms timing noise per edge, estimate from the schematic (fs)
   :header-rows: 1

   * - Stage
     - Output
     - Held
     - typical
     - slow
     - fast
   * - ref input inverter
     - refb
     - ref's source behind 100 Ω, swept
     - 45.4
     - 71.3
     - 32.9
   * - ref clock inverter
     - clkr
     - refb swept, the flop's x, y, q and rstb
     - 58.9
     - 92.6
     - 39.1
   * - ref flop's set stack
     - yr
     - clkr, x, q and rstb frozen
     - 232.8
     - 365.1
     - 156.6
   * - ref output
     - up
     - yr swept
     - 400.4
     - 610.1
     - 269.3
   * - div input inverter
     - divb
     - as ref
     - 45.4
     - 71.3
     - 32.9
   * - div clock inverter
     - clkd
     - as ref
     - 57.4
     - 90.5
     - 37.4
   * - div flop's set stack
     - yd
     - as ref
     - 216.5
     - 340.8
     - 148.8
   * - div output
     - dn
     - as ref
     - 341.7
     - 511.2
     - 230.9
   * - PFD, both paths (``pfd_edge_jitter_fs``)
     -
     -
     - 623.7
     - 954.0
     - 421.4
   * - prescaler clock buffer
     - ckp − ckn
     - tank frozen
     - 124.7
     - 131.8
     - 117.9
   * - FF1 slave latch
     - q1p − q1n
     - ckp, ckn, m1p and m1n frozen
     - 192.9
     - 251.1
     - 161.2
   * - CML to CMOS converter
     - o1
     - q1p and q1n swept apart
     - 378.4
     - 556.2
     - 278.1
   * - first inverter
     - o2
     - o1 swept
     - 85.2
     - 133.7
     - 59.8
   * - driver of the counter's clock
     - pclk
     - o2 swept
     - 66.2
     - 101.1
     - 43.9
   * - f7's third stage
     - f7qb
     - pclk and f7y frozen
     - 63.5
     - 108.3
     - 38.1
   * - div driver
     - div
     - f7qb swept
     - 58.7
     - 89.2
     - 39.5
   * - divider (``divider_edge_jitter_fs``)
     -
     -
     - 463.7
     - 661.5
     - 354.6

The typical column comes from the model bench below and from the decks alone
(benches/edge_noise.py as ``make edge-noise`` runs it, build/hand/edge-noise-tt,
commit 00816d6), which agree to the last digit. The slow and fast columns come
from the decks alone at 00816d6 (build/hand/edge-noise-slow and
build/hand/edge-noise-fast). No model bench was run at slow or fast, so those
corners have no loop figures here. The input inverters agree with the earlier
single-inverter figures (45, 71 and 33 fs).

Two readings weigh most. The pump steers each source at the crossing of up
and upb (dn and dnb). Read as that pair, the output stages give 89 and 151 fs
at typical instead of 400 and 342 fs for up and dn alone, which the estimate
keeps as the larger (build/hand/edge-variants-tt). A held point also
integrates its node's noise over the node's own time constant there, which at
the high-gain points is longer than the edge (the output stages have three
quarters of their noise below 500 MHz), so we expect the figures to overstate
the edges' timing noise. Frozen instead of swept, the PFD's output stages give
209 and 193 fs, and the other stages that allow both move by under 15% (the
same hand runs, 368 fs frozen against 378 fs swept for the converter).

For the prescaler, the slopes come from the stand-in sine and not from the
tank's own swing, and the latch is read with its clock and data frozen at one
moment, so its regeneration is taken at that moment's bias only.

Results at typical
------------------

Model bench at typical on the schematic, build/signoff/model-tt at commit
00816d6 (``signoff sim signoff/stophop.toml model --corner tt --schematic``).
Both rates lock in the bands and at the voltages that the bench chose (band 4
at 0.4708 V for N = 30, band 2 at 0.5337 V for N = 31), with a loop
bandwidth of 1.10 and 1.07 MHz. The pump's sources are on for 488 ps of each
10 ns. The estimate meets the row with about a third to spare, but it is
twice the plan's 0.5 ps, and the VCO and the pump are each well over their
share (the note Jitter over the plan's budget at two sources). The PFD and
the divider, which the plan has no line of its own for, add 0.13 and 0.10 ps,
so the total rises by 0.013 ps from the earlier run without them
(build/signoff/model-tt2, f2bf662). Every other figure that the bench prints
is the same in both runs, and the oscillator table's tank frequencies and
cos and sin terms come from the earlier one.

.. list-table:: rms jitter from 10 kHz to 50 MHz (ps)
   :header-rows: 1

   * - Source
     - N = 30
     - N = 31
     - Plan's budget
   * - VCO
     - 0.789
     - 0.823
     - 0.3
   * - pump
     - 0.547
     - 0.542
     - 0.3 with the PFD
   * - filter
     - 0.205
     - 0.201
     - 0.15
   * - LDO
     - 0.005
     - 0.016
     - 0.1
   * - PFD
     - 0.136
     - 0.134
     - with the pump
   * - divider
     - 0.101
     - 0.099
     -
   * - total
     - 0.997
     - 1.019 (``jitter_ps``)
     - 0.5

.. list-table:: Oscillator
   :header-rows: 1

   * - Figure
     - N = 30
     - N = 31
   * - tank frequency in the kicked run (GHz)
     - 3.0010
     - 3.1009
   * - sensitivity on i(outp) − i(outn), rms (mrad/fC)
     - 0.295
     - 0.300
   * - outp's sensitivity, cos and sin terms (mrad/fC)
     - 0.410, -0.071
     - 0.411, -0.103
   * - the two charges' fits, rms difference (%)
     - 1.7
     - 2.7
   * - crossing fit residual (fs rms)
     - 0.69
     - 0.94
   * - free-running L(1 MHz), white part alone (dBc/Hz)
     - -121.1
     - -121.0
   * - free-running L(1 MHz) with the slow part's bound (dBc/Hz)
     - -107.8
     - -107.5

The held tank's white density near the carrier is about 7.1e-22 A²/Hz on
i(outp) − i(outn), of which the coil gives 1.8e-22. The LDO's share is small
because the tank moves by only -0.7 and -2.5 MHz/V against vreg in these
bands.

CPU time
--------

CPU seconds of the jitter decks in the same run, against 1696 s for every
child process of the bench, whose wall time was 383 s. Together they take
267 s, and the two kicked runs are most of it. The PFD's and the divider's
decks add 72 s to the 9.7 s that the single PFD inverter took, and they run
on the pool's third worker beside both rates' decks. The earlier run took
329 s for the jitter decks, 2548 s in all and 849 s of wall time.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU (s)
   * - kicked tank, N = 30 and N = 31
     - 81.5, 77.4
   * - held tank, 8 points each
     - 10.4, 11.9
   * - pump
     - 1.8, 1.4
   * - LDO
     - 1.2
   * - PFD, edge run and 8 stages
     - 17.7
   * - divider, edge run and 7 stages
     - 63.6, of which 27.5 the edge run

The PFD and divider decks alone (benches/edge_noise.py) took 79, 88 and 97 s
at typical, slow and fast.

In the hand runs at slow and fast, on a machine loaded far beyond its cores,
one kicked run took 157 and 191 s, so both rates' decks there would come to
about 360 and 430 s. Only typical was run through the model bench. The slow and fast figures come
from the model bench at those corners.

Slow and fast corners
---------------------

The decks alone were run once at slow and at fast for N = 31 (hand runs
build/hand/noise-slow, band 2 at 0.6539 V, and build/hand/noise-fast, band 3
at 0.6798 V, the lock voltages of an earlier model bench run, so no loop
figures). The checks pass, but with less margin than at typical:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical (N = 31)
     - fast
   * - the two charges' fits, rms difference (%)
     - 10.7
     - 2.7
     - 9.5
   * - crossing fit residual (fs rms), refused above
     - 14.9, 25.4
     - 0.94, 25.1
     - 11.1, 20.7
   * - free-running L(1 MHz), white part alone (dBc/Hz)
     - -121.3
     - -121.0
     - -123.6
   * - free-running L(1 MHz) with the slow part's bound (dBc/Hz)
     - -110.5
     - -107.5
     - -107.3
   * - PFD input inverter, rms per edge (fs)
     - 71
     - 45
     - 33

At slow a kick's phase settles far more slowly. Eight cycles after a kick it
still moves by up to about 10 fs a cycle, so the fitted crossings read the
step before it has settled, and the larger charge's fit differs from the
smaller one's by 11%. Fast shows the same mismatch (9.5%), though its
crossings were not read cycle by cycle. A decay term in the fit (tried on the
slow run's crossings) did not mend it, because eight cycles do not fix a time
constant that long, and the fitted step ran away. Longer spacing would cost
CPU time the bench does not have, so the slow and fast figures carry an error
of about 10% in the oscillator's sensitivity.
