Supply jitter by path
=====================

The specification allows 5 ps peak to peak of jitter for a 10 mV sine on vdd
anywhere from 0.1 to 10 MHz, and the plan budgets 2 ps. With the blocks as
they stand the estimate is 23 ps at typical and 34 ps at slow, so the row is
missed by a wide margin. The regulator is no longer the problem. The divider
is.

How the estimate is made
------------------------

stophop/pushing.py measures the quasi-static gains on transistors and the .ac
transfers from vdd, and supply_jitter() forms each path's output-edge
displacement for the sine:

* ldo: tank frequency against vreg times the transfer from vdd to vreg
  through the bias and regulator,
* varactor: frequency against vvar times the transfer from vdd to vvar,
* vco_bias: frequency against the bias block's supply, scaled by the
  transfer to the tail mirror's gate, which the vco cell low-passes,
* vco_vdd: frequency against vdd with vreg, vvar and the bias held (bank
  drive and the prescaler and buffer loads on the tank), taken as flat,
* divider: delay from a tank edge to the pump's down pulse less the reference
  path's delay to the up pulse, against vdd,
* buffer: delay from a tank edge to the ADC clock, against vdd.

At the fast corner the counter gives no operating point, so the divider deck
starts from zero with the bias block replaced by its 50 uA outputs. At
typical that stand-in reads -545 ps/V against -643 ps/V with the real bias
(build/supply/divstandin-tt), so the fast divider figure is about 15% low.
The deck now starts at fast from its own typical solution with the divider
held there, and the stand-in is only the last resort (the note Divider
pushing deck at fast: the stand-in never ran).

The four oscillator paths are frequency modulation, integrated to phase and
shaped by the loop's error transfer 1/(1 + G). The divider path moves the
feedback edge, which the loop follows with G/(1 + G), so below the bandwidth
the whole delay reaches the output. The buffer sits outside the loop. The
paths are added with their phases before the worst frequency is taken.

Results
-------

Model figures from schematic pushing runs of band 5 at vtune = 0.63 V (the
3.0 GHz lock voltage of release 0.1), N = 30, with the loop of the typical
nominal model case (plan filter and pump, typical band curves) at every
corner, because the fitted corner loop comes from the model bench. The
oscillator and bias netlists are those of the tree at the time of the runs,
with the tail gate filter and the AC-coupled fixed capacitance already in
the vco cell. Run folders build/supply/push-CORNER.

.. list-table:: Quasi-static gains
   :header-rows: 1

   * - Gain
     - tt
     - slow
     - fast
   * - Frequency against vreg (MHz/V)
     - -10.1
     - -8.0
     - -15.1
   * - Frequency against vvar (MHz/V)
     - -242
     - -240
     - -239
   * - Frequency against vdd, bias held (MHz/V)
     - -4.2
     - -6.5
     - -0.8
   * - Frequency against the bias supply (MHz/V)
     - -18.6
     - -18.3
     - -22.1
   * - Feedback delay against vdd (ps/V)
     - -643
     - -1067
     - -348 (stand-in)
   * - Buffer delay against vdd (ps/V)
     - -12.4
     - -14.2
     - -7.6

.. list-table:: Peak-to-peak jitter for 10 mV on vdd, worst frequency from 0.1 to 10 MHz (ps)
   :header-rows: 1

   * - Path
     - tt
     - slow
     - fast
   * - ldo
     - 0.09
     - 0.07
     - 0.17
   * - varactor
     - 1.67
     - 1.73
     - 1.60
   * - vco_bias
     - 5.68
     - 4.67
     - 8.00
   * - vco_vdd
     - 4.98
     - 7.70
     - 0.99
   * - divider
     - 15.46
     - 25.65
     - 8.36
   * - buffer
     - 0.25
     - 0.28
     - 0.15
   * - total
     - 23.5
     - 34.4
     - 17.5

At 3.1 GHz (band 2 at 0.48 V, N = 31, typical, build/supply/push-tt-31) the
pushing against vreg is nearly zero (+0.3 MHz/V), the pushing against vvar
is -280 MHz/V, and the total is 20.7 ps, of which the divider gives 15.2 ps.
The divider deck divides a 3.0 GHz stand-in by 30 for both rates.

What fails and what would fix it
--------------------------------

The prescaler, counter and PFD run on the raw supply. Their delay from a tank
edge to the down pulse falls by 0.64 ns/V at typical and 1.07 ns/V at slow,
while the PFD's own reference path falls by about the same as its div path
and cancels only that part. A 10 mV sine therefore moves the feedback edge by
6 to 11 ps, and the loop copies that to the output below 1 MHz, with some
peaking near the bandwidth. This path alone is three to five times the row.

Holding one block at a time on a fixed supply splits the typical -641 ps/V
into -472 ps/V from the prescaler, -155 ps/V from the counter, +54 ps/V from
the PFD and -64 ps/V from the bias block through iref. With the bias stand-in,
slow gives -851, -252 and +177 of -972 ps/V and fast gives -298, -100 and +73
of -347 ps/V. Nearly all of it is the CMOS delay between the prescaler's last
CML latch and the div pin, about 330 ps at typical, which falls by about 2
ps/V for each picosecond. Resizing takes off a tenth at most. A replica of
those stages in the PFD's reference path cancels most of the slope at every
corner (+52, -55 and +108 ps/V at typical, slow and fast with eight stages),
but it moves the loop's lock point by the replica's delay (0.34 to 0.68 ns) at
the PFD's pins, where the early sampler and the static offset are measured.
The note on the divider delay against the supply gives the split, the attempts
and the two ways that remain, a quiet rail for the divider or a phase referred
to the PFD's balance point.

The bias block's supply sensitivity reaches the tank through the tail
current. The vco cell's tail gate filter (about 90 kHz) removes it above
1 MHz, but below that it gives about 5 ps. A bias output with less supply
sensitivity, or a lower filter corner, would take it down. The vco_vdd path
(the prescaler and buffer loads and the bank drive) gives 5 to 8 ps near the
loop bandwidth and is taken as flat, which is the worst case.

The regulator path is now small because the tank's pushing against vreg
fell from about -75 MHz/V to -10 MHz/V when the fixed capacitance was
AC-coupled to vvar. The price is a larger pushing against vvar (-242 MHz/V),
whose rejection is 55 dB at 0.7 MHz but only 35 dB at 10 MHz.

The 10 MHz check on transistors (the whole supply path with the tank, its
loads and the filter holding vtune) measured 0.80 of the predicted frequency
deviation at typical, 0.69 at slow and 1.09 at fast, so the quasi-static
prediction holds within about 30% at the top of the band. The sweep is in
the note on the pushing sweep.
