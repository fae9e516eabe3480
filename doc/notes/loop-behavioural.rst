Behavioural loop
================

Stand-ins
---------

The behavioural loop closes the real loop filter with ideal stand-ins for the
other loop blocks. Each stand-in has the ports of its block, so a real block
can replace it in a bench one at a time. The files are in benches/standins.

===================  ================  =========================================================
File                 Subcircuit        Model
===================  ================  =========================================================
pfd_ideal.sp         pfd_ideal         XSPICE flip-flops, 150 ps reset, early
chargepump_ideal.sp  chargepump_ideal  B-source currents, 50 µA × (code + 1), boost 1.6 µA a LSB
                                       into ser and 1/16 of that into vcp
vco_ideal.sp         vco_ideal         sine at f0(band) + 160 MHz/V × (vtune − 0.55), in place
                                       of the coil as well
divider_ideal.sp     prescaler_ideal   XSPICE ÷2/3, mc high divides by 3
divider_ideal.sp     counter_ideal     XSPICE count of 15, the first a of them by 3
===================  ================  =========================================================

The stand-in bands are 42 MHz apart with code 0 the highest,
f0 = 3.218 GHz − 42 MHz × code at vtune = 0.55 V. 3.0 GHz then locks in
band 5 at 0.50 V and 3.1 GHz in band 3 at 0.60 V, so a step between the
rates moves vtune by 0.1 V. The VCO integrates its phase in a capacitor and
the sine is taken from it, so the frequency holds exactly at any time step.

Bench
-----

loop_behavioural.sp runs seven cases at typical, all from vcp, ser and vtune
set by .ic to the lock voltage:

* 3.0 and 3.1 GHz for 500 ns (50 reference cycles) and for 3 µs, with ref
  leading div by 100 ps,
* a step from 3.0 to 3.1 GHz at the ref edge at 210 ns, which switches a and
  the band, without boost pulses,
* the same step with pulses of 8 cycles up, 2 cycles gap and 2 cycles down,
  at boost code 42 and at code 52.

Code 42 (67 µA for 80 ns) is the one whose first pulse alone moves C1 by the
0.1 V the step needs. Code 52 was the best of a sweep from 34 to 62 at a
6.4 ps step.

To run it, write the corner files into a run folder with
``python3 -m stophop.corners tt DIR``, copy the deck there and run
``ngspice -b loop_behavioural.sp``. It prints the phase error at the PFD
(div after ref) each cycle or each tenth cycle, the mean over the last five
cycles, the VCO frequency error over the last ten cycles and, for the steps,
the frequency error every tenth cycle and the settling time. The frequency
comes from the derivative of the VCO's phase node. The time step is held at
2 ps.

Results
-------

Phase error at the PFD (div after ref) at typical, starting from 100 ps,
with the locked runs of 500 ns and 3 µs agreeing cycle for cycle:

=====  ========  ========  ========  ========  ========  =========  =========
Rate   cycle 2   cycle 10  cycle 20  cycle 30  cycle 49  cycle 102  cycle 292
=====  ========  ========  ========  ========  ========  =========  =========
3.0    100 ps    70 ps     25 ps     −2 ps     −16 ps    −8 ps      −1 ps
3.1    100 ps    72 ps     28 ps     −2 ps     −17 ps    −8 ps      −2 ps
=====  ========  ========  ========  ========  ========  =========  =========

The error crosses zero after about 29 cycles, undershoots to −17 ps around
cycle 50 and then follows the slow tail of the zero. The divider edges fall
on the 2 ps time grid, so single values move in steps of about 2 ps.

=========================================  ==============  ==============
Figure                                     3.0 GHz         3.1 GHz
=========================================  ==============  ==============
mean phase error, last five of 50 cycles   −16.0 ps        −16.6 ps
ratio to the 100 ps preset                 −0.160          −0.166
frequency error, last ten of 50 cycles     +41.1 ppm       +49.1 ppm
mean phase error, last five of 300 cycles  −1.0 ps         −0.5 ps
frequency error, last ten of 300 cycles    −0.02 ppm       −0.58 ppm
=========================================  ==============  ==============

For the steps the reference starts in lock with no phase error, and the
rate changes at the ref edge of cycle 21 (210 ns). Settling is the time from
that edge until the frequency, averaged over each reference cycle, stays
within 100 kHz of 3.1 GHz.

==========  ==========  ================  ================  ===============
Pulses      Settling    Largest phase     Error at cycle    Frequency error
                        error             102               at 3.2 µs
==========  ==========  ================  ================  ===============
none        2.31 µs     708 ps            326 ps            +2.2 ppm
code 42     1.55 µs     182 ps            70 ps             +8.1 ppm
code 52     0.77 µs     106 ps            10 ps             +0.3 ppm
==========  ==========  ================  ================  ===============

Without pulses the step is a plain 16 MHz frequency step of the loop and
settles on the 240 kHz tail of the zero. Code 42 leaves about a quarter of
the charge to the loop, because the second pulse takes back 2 of the 8
cycles. In the 6.4 ps sweep with 100 ps of starting error, settling was 1.72,
1.46, 1.23, 1.03, 0.77, 0.58, 1.62, 1.95 and 2.41 µs for codes 34, 42, 46,
48, 50, 52, 54, 56 and 62, so the trim has a narrow optimum to find.

CPU time
--------

Every run is one thread at typical. The step count is set by the time step
limit, not by the loop.

===========  =========  ===========  ==========
Run          Step       Time points  Analysis
===========  =========  ===========  ==========
500 ns       6.4 ps     85,000       10 to 11 s
500 ns       2 ps       256,000      22 to 35 s
3 µs         2 ps       1,539,000    143 to 192 s
3.2 µs step  6.4 ps     546,000      55 to 76 s
3.2 µs step  2 ps       1,640,000    135 to 223 s
===========  =========  ===========  ==========

The spread comes from other jobs on the machine. The whole deck (seven
cases at 2 ps) takes about 15 minutes.

Hazards
-------

* An ideal source straight on vmid stopped the run at a ref edge with
  "timestep too small" on the vmid branch. The charges of the preset
  switches land on a voltage-source branch at a step of 1e-24 s. The bench
  drives vmid and preset through 100 Ω, as the bias block and the logic do.
* .ic with uic does not charge a cap_cmim, whose capacitor hangs behind a
  55 mΩ internal resistor. The bench uses .ic without uic, so the operating
  point takes the lock voltage.
* adc_bridge sees a threshold crossing only at the next time point, so the
  divider adds up to one time step of jitter. At 6.4 ps (50 steps a cycle)
  the preset error came out as 107 ps and the divider period wandered by
  about 6 ps in a sawtooth. At 2 ps both fall below 2 ps.
* The counter's first div edge comes one VCO cycle after time 0, before any
  ref edge. The pump is enabled at 15 ns, after the first ref edge has
  cleared the PFD.
* A meas result keeps seven digits. Taken as a difference of two edge times
  or two phase values late in a 3 µs run, that is worth 1 ps of phase or
  10 kHz over one reference cycle. The bench takes phase errors with
  trig and targ, and frequencies as averages of the frequency error.
