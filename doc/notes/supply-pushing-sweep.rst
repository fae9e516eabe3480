Transient pushing sweep
=======================

The model's supply jitter rests on quasi-static pushing (the tank frequency
against vreg, vvar, vdd and the bias supply at three levels each, times the
.ac transfer from vdd to each node). The sweep checks that prediction on
transistors. It puts a 10 mV sine on the whole vdd of the bias, the
regulator and the tank with its prescaler and buffer loads, with vtune held
by the loop filter and the loop open, and fits the sinusoidal displacement of
the tank's edges at the sine frequency. The ratio of the measured to the
predicted frequency deviation is printed for each point.

Running it
----------

``make pushing-sweep CORNER=tt`` runs benches/pushing_sweep.py, which first
measures the quasi-static gains (about 4 minutes with three ngspice runs) and
then the sine points from the highest frequency down, two sine periods each
(three at 10 MHz) after 100 ns of settling. The tank needs about 0.6 s of CPU
per simulated ns, or 10 minutes per microsecond, so a point takes about
4 minutes at 10 MHz, 20 minutes at 1 MHz, an hour at 0.32 MHz and over three
hours at 0.1 MHz. Options --shortest N and --workers
(at most 3) limit the points and run them side by side. Results go to
pushing_sweep.csv in the run folder, failed points included.

The settling matters. When the tank starts, the varactors pull charge from
vtune and the regulator's load steps, and the frequency drifts by about
2 MHz over the first 70 ns. A first version started the sine at 10 ns and
read a ratio of 2.1 at 10 MHz from that drift, so the sine now waits 100 ns
and the fit carries a cubic drift term.

Results
-------

Schematic, band 5 at vtune = 0.63 V, typical corner, run folder
build/supply/sweep-tt. The quasi-static gains of this run were -11.3 MHz/V
against vreg, -241 MHz/V against vvar, -4.0 MHz/V against vdd with the
bias held and -20.4 MHz/V against the bias supply.

.. list-table::
   :header-rows: 1

   * - Sine (MHz)
     - Periods
     - Measured (kHz)
     - Predicted (kHz)
     - Ratio
   * - 10
     - 3
     - 59.4
     - 71.8
     - 0.83
   * - 3.16
     - 2
     - 42.2
     - 46.6
     - 0.91
   * - 1
     - 2
     - 50.2
     - 46.8
     - 1.07
   * - 0.316
     - 2
     - not run
     - 83.9
     -
   * - 0.1
     - 2
     - not run
     - 186
     -

The points at 0.316 and 0.1 MHz were not run, because they need about one
and three hours of CPU. The predicted values in those rows are from the
quasi-static run of build/supply/push-tt, which used the same netlists except
for a slightly narrower varactor.

The three points agree with the prediction within 17%, and the ratio rises
toward low frequencies, which is the direction in which the unrun points
matter most. The points took 267, 456 and 1151 s of wall time, three at once.

The single 10 MHz check that the model bench runs gave 0.80 at typical
(build/supply/push-tt), 0.69 at slow (build/supply/push-slow) and 1.09 at fast
(build/supply/push-fast). The fit moves by about 15% with the start of the
fitted window, so a ratio between 0.7 and 1.1 reads as agreement.
