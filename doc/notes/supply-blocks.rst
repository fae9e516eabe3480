Bias, regulator and output buffer
=================================

Bias
----

The bias cell is a constant-gm core (XMN1 and a 4x XMN2 over a 27.7 kohm rppd
resistor) at about 5 uA a branch. The start-up is a weak always-on PMOS
pull-up, a pull-down driven by nb and a kick device into the PMOS diode. Four
PMOS mirrors at 10x give the 50 uA outputs. They are not cascoded, because at
the slow corner a receiving diode sits at 0.76 V and leaves 0.38 V across the
mirror, too little for two devices with margin, so we use l = 2u instead.

The voltages come from a stack of two PMOS diodes (80u/1u each, own wells)
fed with the core current. At this density the 0.68 V stack moves by less
than 3% over the corners, where every I*R node of the core moves by 12 to
24%. A 900 kohm string of twelve 75 kohm segments across the stack gives taps
57 mV apart.

* vref is tap s9 through 100 kohm and 9.6 pF (60 kHz).
* vvar is tap s10 through 250 kohm and 4.9 pF (70 kHz with the string),
  buffered by a flipped voltage follower. The follower PMOS matches the stack
  devices and runs at a fixed 5 uA, so vvar sits one stack diode (0.34 V)
  above its tap. An NMOS shunt takes the rest of a 40 uA source, so the
  20 uA varactor ladder and ripple on the source current barely move vvar.
  Moving XRFV to tap sN gives roughly 0.34 V + N x 57 mV, from 0.40 V (s1)
  to 0.91 V (s10). Above that the 40 uA source runs out of headroom at
  1.14 V.
* vmid is an rppd divider of the supply at 15 uA, with a Thevenin resistance
  of 20 kohm. A 54 pF capacitor preset from 0 V settles to within 5 mV in
  5.2 us. vmid follows vdd, which is the tightest voltage we have over the
  corners (5%).
* iref_cp forces vmid (filtered by 100 kohm and 2.4 pF) across a 44 kohm rppd
  resistor with a five-transistor amplifier and mirrors the 12.5 uA up 4x.
  The current follows 1/R, and Icp*R1 moves only with the supply.

The cell draws 0.34 mA at typical, of which 0.25 mA leaves through the five
iref ports and 40 uA feeds the vvar follower.

Regulator
---------

The regulator has a 600u/0.13u PMOS pass device and a five-transistor error
amplifier with an NMOS input pair at 200 uA (4x the iref diode). The feedback
divider (22.5 and 25.9 kohm, 20 uA) sets vreg = 1.894 x vref, which is
0.95 V for vref = 0.5015 V at 6 mA. The loop gain is modest, so vreg rises
by 33 mV when the load falls from 6 mA to zero.

At 1.13 V the pass device has only 0.18 V across it, so its gm/gds is about
4 and the supply rejection at 10 MHz comes from loop gain at that frequency.
We therefore make the output pole dominant and keep the amplifier fast.
Release 0.1 used a 375 pF cap_cmim (500u x 500u) on vreg for the dominant
pole. Release 0.2 replaces it with about 2 nF of NMOS gate capacitance in less
area and adds a supply feed-forward into the divider tap, which lifts the
rejection to 40 dB at typical. The note on the regulator's supply rejection
gives the figures at every corner, and the note on regulator stability the
history of the compensation.

Output buffer
-------------

The tank drives the first pair (16u/0.13u, 2 mA tail) through 150 fF cap_cmim
capacitors, with the gates biased at about 0.8 V from a divider through
20 kohm. The input load is 26 fF and 97 uS (10 kohm) on each side at
3.1 GHz. The second pair (40u/0.13u, 5.5 mA tail, 150 ohm loads) is
DC-coupled and drives the 200 fF ADC inputs. Both tails mirror the 50 uA iref, so the buffer current
follows the iref spread of the bias cell.

Results
-------

All figures are schematic, from the testbenches in benches/hand. The
regulator and buffer benches stand the 50 uA references in with ideal
sources, and the regulator bench holds vref at 0.5015 V at every corner.

.. list-table:: Bias (bias.sp)
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - iref_ldo, vco, div, buf (uA)
     - 50.7
     - 57.5
     - 45.8
   * - iref_cp (uA)
     - 50.6
     - 42.8
     - 59.8
   * - Icp*R1 relative to tt
     - 1.000
     - 0.945
     - 1.055
   * - vref (V)
     - 0.501
     - 0.488
     - 0.488
   * - vmid (V)
     - 0.551
     - 0.523
     - 0.578
   * - vvar with 26 uA load (V)
     - 0.896
     - 0.871
     - 0.872
   * - vvar rejection at 0.7 MHz (dB)
     - 51.1
     - 47.8
     - 51.6
   * - vref rejection at 0.7 MHz (dB)
     - 55.5
     - 56.1
     - 54.8
   * - vmid preset of 54 pF to 5 mV (us)
     - 5.2
     - 5.8
     - 4.7
   * - Supply current (mA)
     - 0.343
     - 0.366
     - 0.332

.. list-table:: Regulator (ldo.sp)
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - vreg at 0 and 6 mA (V)
     - 0.983, 0.950
     - 1.000, 0.949
     - 0.971, 0.949
   * - Dropout at 6 mA (mV)
     - 71
     - 92
     - 54
   * - Worst PSRR, 0.1 to 10 MHz at 1.13 V, 6 mA (dB)
     - 33.6
     - 27.4
     - 41.1
   * - Worst PSRR, same, 0 mA (dB)
     - 31.3
     - 29.4
     - 32.5
   * - Dip on a 0 to 6 mA step (mV)
     - 3.4
     - 3.9
     - 2.9
   * - Supply current, with the 50 uA iref (mA)
     - 0.233
     - 0.210
     - 0.260

.. list-table:: Output buffer (outbuf.sp)
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - Differential swing at 3.0 and 3.1 GHz (V pp)
     - 1.52, 1.51
     - 1.31, 1.29
     - 1.59, 1.58
   * - Duty cycle at 3.1 GHz (%)
     - 49.97
     - 49.96
     - 49.98
   * - Supply current (mA)
     - 6.8
     - 5.5
     - 7.7

The buffer bench drives 0.45 V peak on each side through 150 ohm. The duty
cycle above is the systematic value only, and mismatch is left to the signoff
bench. The buffer current follows the iref spread of the bias cell (+13% at
slow, -10% at fast), which the bench does not include.

The regulator settles from a 0 to 6 mA step (50 ns edge) within 60 ns, with
one bump of under 4 mV after the dip, and rises without overshoot when the
load is removed. The phase margin, from a loop-gain deck that breaks the
loop at the amplifier input, is 68 to 90 degrees at typical, 76 to 92 at
slow and 60 to 89 at fast over loads of 0 to 6 mA, with the
crossover between 0.6 and 119 MHz.

With the real bias cell driving the regulator (6 mA, 100 pF, nominal
supply), vreg is 0.950 V at typical, 0.924 V at slow and 0.922 V at fast.
With the ripple on the whole supply, vref included, and the supply at
1.13 V, the worst rejection from 0.1 to 10 MHz is 28.5 dB at typical,
28.0 dB at slow and 30.8 dB at fast.

The bias starts from supply ramps of 0.2, 20 and 200 us at every corner. At
slow, vvar is within 15 mV of its final value 10 us after a 20 us ramp ends
and within 3 mV after 19 us, since its filters are slow.
