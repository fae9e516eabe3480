Regulator supply rejection
==========================

The regulator must reject at least 40 dB of supply ripple from 0.1 to 10 MHz
at every corner, measured at 1.13 V and 6 mA. Release 0.1 reached 33.6 dB at
typical and 27.4 dB at slow, and this release reaches 40.0 dB at typical but
still misses the row at slow (34.7 dB) and fast (35.5 dB).

Why feedback alone falls short
------------------------------

At 1.13 V the pass device has 0.18 V across it and a gm/gds of about 4. The
ripple that reaches vreg is the pass device's gds current divided by the loop
transconductance (amplifier gain times pass gm times the divider ratio), once
the loop gain is large. The output capacitor cancels out of that ratio, so a
larger capacitor buys phase margin but no rejection. The DC loop gain is only
29 to 35 dB, and at 10 MHz the amplifier has lost most of its gain to the
pole at the pass gate (near 4 MHz). We tried the obvious knobs on a
parametrized copy in build/supply/exp.

.. list-table:: Attempts, worst PSRR from 0.1 to 10 MHz at 6 mA (dB)
   :header-rows: 1

   * - Change
     - tt
     - slow
     - fast
     - Result
   * - Release 0.1
     - 33.6
     - 27.4
     - 41.1
     -
   * - Amplifier at l = 1u
     - 32.0
     - 28.7
     - 29.7
     - low frequencies improve, 10 MHz falls, margin 31 to 42 degrees
   * - Pass device 900u or 1200u
     - 30.0
     - 25.0
     - 35.6
     - more gate capacitance, 10 MHz falls
   * - 0.5 to 3 pF from vdd to the pass gate
     - 30.1
     - 24.2
     - 37.9
     - worse, the gate must move by more than vdd, not less
   * - 1 to 4 nF more output capacitance
     - 34.8
     - 29.6
     - 41.1
     - no change in rejection, margin up to 80 degrees
   * - Supply feed into the divider tap (ideal R and C)
     - 44.6
     - 36.2
     - 35.9
     - kept, see below

The fix
-------

The loop leaves a ripple on vreg that is in phase with vdd and nearly flat
from 0.1 to 10 MHz. We feed a small share of vdd into the divider tap
through 1.7 Mohm of rppd (XRSF), so the loop pulls vreg down by about the
same amount. A 16 fF capacitor across it (XCSF) adds the phase lead that the
amplifier loses above its gate pole. The DC share also moves vreg by -9 mV,
which the upper divider resistor takes back (86.9u instead of 85.2u).

The long rppd carries about 0.2 pF to the substrate, which loads the divider
tap and cost 10 degrees of margin. We therefore replaced the 375 pF MIM output
capacitor by about 2 nF of NMOS gate (40000u x 4u) in less area, which
brings the margin back above 79 degrees with the tank as the load. Its gate
leakage adds 17 to 37 uA.

The cancellation matches the pass device's gds/gm at typical. At slow the
pass device is closer to the linear region and needs more feed, and at fast
it needs less, so the row is still missed at those corners. A share that
tracks the pass device (a replica biased like it) is the next step.

Results
-------

All figures are schematic, from benches/hand/ldo.sp in the run folders
build/supply/ldo-before-CORNER (release 0.1) and build/supply/ldo-CORNER
(this release). The bench holds vref at 0.5015 V with an ideal source and
feeds the 50 uA iref from vdd.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - PSRR at 6 mA, 0.1, 1 and 10 MHz (dB)
     - 45.3, 45.5, 40.0
     - 34.7, 34.8, 34.8
     - 48.9, 48.3, 35.5
   * - Worst PSRR at 6 mA, before and after (dB)
     - 33.6, 40.0
     - 27.4, 34.7
     - 41.1, 35.5
   * - Worst PSRR at 0 mA, before and after (dB)
     - 31.3, 28.3
     - 29.4, 27.3
     - 32.5, 29.2
   * - vreg at 0 and 6 mA, nominal supply (V)
     - 0.980, 0.950
     - 0.997, 0.949
     - 0.967, 0.947
   * - Dropout at 6 mA (mV)
     - 62
     - 83
     - 46
   * - Loop gain at 10 kHz, tank load (dB)
     - 31.4
     - 28.1
     - 34.2
   * - Crossover and phase margin, tank load
     - 42 MHz, 83 deg
     - 31 MHz, 87 deg
     - 56 MHz, 79 deg
   * - Supply current with the 50 uA iref (mA)
     - 0.254
     - 0.220
     - 0.302

The phase margin comes from a double injection (series voltage and shunt
current) at the break between the divider tap and the amplifier input, which
is why the cell is drawn as ldo_loop inside ldo. The load is the tank of band 5
at vtune = 0.55 V, drawing about 4.5 mA.

Note that the rejection at no load got worse by 2 to 3 dB, because the feed
is sized for 6 mA. The tank draws about 4.5 mA, between the two.
