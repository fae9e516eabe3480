Regulator supply rejection
==========================

The regulator must reject at least 40 dB of supply ripple from 0.1 to 10 MHz
at every corner, measured at 1.13 V and 6 mA. It now holds 44.6 dB or more at
tt, slow, fast and the four crossings, with the pass device driven through a
cascoded replica of itself.

How the pass gate tracks the supply
-----------------------------------

At 1.13 V the pass device has about 0.18 V across it and a gm/gds of only 4
to 6, so every volt on vdd pushes gds volts of current into vreg. The current
stays flat only if the gate moves by vdd times (1 + gds/gm), a little more
than the supply itself. Release 0.1 and the first fix of this release left
that to the loop, whose gain is 30 dB at best and falls above a few MHz.

The gate is now driven by a second stage that sets this motion directly.
A replica (XMR, one 5u finger of the 600u pass device, so 1/120) has its gate
on the pass gate and its drain held near vreg by a PMOS cascode (XMC). The
cascode gate is one Vsg below vreg, taken from a diode (XMCD) at about the
same current density, so the replica sees nearly the Vsd of the pass device
at every corner. Its current comes from an NMOS mirror (XMD, XMS) fed by XM5,
whose gate is the amplifier output. The amplifier output follows vdd, so the
current in XM5, and with it the current in the replica, carries almost no
ripple. With its current fixed and its drain fixed, the replica can only keep
its gate at vdd times (1 + gds/gm), and it has the gds/gm of the pass device
at whatever process, temperature and supply it is at. The loop then has to
correct only the small mismatch.

The gate node is now the low impedance of the replica (about 1/0.43 mS), so
the pole that sat near 4 MHz on the pass gate moves to about 50 MHz. The
error amplifier runs at 80 uA with short loads (gain near 13), and the 2 nF
output capacitor has 1 ohm in series, which puts a zero near 80 MHz. The
crossover is 20 to 30 MHz with the tank as load.

Details that matter
~~~~~~~~~~~~~~~~~~~

- XMC and XMCD sit in their own wells. With the well on vdd, body effect
  moved the replica drain by 0.1 of the ripple, which undoes most of the
  tracking.
- XMC, XMD and XMS are 1 um long. The gds of XMS and the gds/gm of XMC both
  pull the gate tracking short of (1 + gds/gm). At 0.5 um the rejection at
  0.1 MHz was 3 to 4 dB lower.
- XM5's own gds lets vdd into the replica current. It is 0.16 um long and
  5.5 um wide, which puts amp a little above a at 6 mA, so amp tracks vdd
  slightly more than one to one and cancels most of what is left. The width
  was swept over the corners (5.5 to 7.5 um). Narrower helps 10 MHz at slow
  and wider helps 0.1 MHz at the ff corners.
- The amplifier is balanced only near 6 mA. At other loads amp and a part by
  up to 50 mV, which costs rejection at no load (see the results) but not at
  the 6 mA of the row.
- Supply current rises with the load, by 1/120 of it in each of the replica
  and XM5 branches (about 85 uA more at 6 mA than at no load).

Results
-------

All figures are schematic, from benches/hand/ldo.sp with vref held at 0.50 V
(0.5015 V before) and the 50 uA iref fed from vdd. The run folders are
build/ldo3/before-CORNER (the netlist of the first fix) and
build/ldo3/after-CORNER (this design). The phase margin over load comes from
a double-injection deck at fbo and fbi with a current-source load and the
bench's 100 pF, in build/ldo3/ll-CORNER.

.. list-table:: Worst PSRR from 0.1 to 10 MHz at 1.13 V and 6 mA, and where it falls
   :header-rows: 1

   * - Corner
     - Before (dB)
     - After (dB)
     - After at 0.1, 1 and 10 MHz (dB)
   * - tt
     - 40.0 at 10 MHz
     - 50.0 at 0.1 MHz
     - 50.0, 50.1, 57.0
   * - slow
     - 34.7 at 0.1 MHz
     - 44.6 at 10 MHz
     - 78.1, 70.4, 44.6
   * - fast
     - 35.5 at 10 MHz
     - 47.0 at 0.1 MHz
     - 47.0, 47.0, 47.4
   * - ss_cold_low
     - 38.3 at 10 MHz
     - 47.2 at 10 MHz
     - 50.9, 50.9, 47.2
   * - ff_hot_low
     - 33.6 at 10 MHz
     - 48.9 at 0.1 MHz
     - 48.9, 49.0, 50.0
   * - ss_bcs_cold
     - 42.2 at 0.1 MHz
     - 51.0 at 0.1 MHz
     - 51.0, 51.0, 55.5
   * - ff_wcs_hot
     - 34.0 at 10 MHz
     - 48.8 at 0.1 MHz
     - 48.8, 48.9, 56.7

.. list-table:: Other figures, before and after
   :header-rows: 1

   * - Corner
     - vreg at 0 and 6 mA (V)
     - Dropout at 6 mA (mV)
     - Crossover and phase margin, tank load
     - Least phase margin, 0.3 to 6 mA
     - Supply current at 0 mA, and at 6 mA after (mA)
     - Worst PSRR at 0 mA (dB)
   * - tt
     - 0.980, 0.950 / 0.996, 0.950
     - 62 / 36
     - 41 MHz, 83 deg / 24 MHz, 86 deg
     - 68 / 79 deg
     - 0.254 / 0.177, 0.262
     - 28.3 / 34.9
   * - slow
     - 0.997, 0.949 / 1.012, 0.947
     - 83 / 50
     - 30 MHz, 87 deg / 20 MHz, 85 deg
     - 75 / 75 deg
     - 0.220 / 0.153, 0.235
     - 27.3 / 33.7
   * - fast
     - 0.967, 0.947 / 0.985, 0.953
     - 46 / 25
     - 55 MHz, 79 deg / 29 MHz, 87 deg
     - 62 / 82 deg
     - 0.302 / 0.215, 0.299
     - 29.2 / 36.2
   * - ss_cold_low
     - 0.962, 0.939 / 0.984, 0.949
     - 61 / 39
     - 49 MHz, 83 deg / 30 MHz, 87 deg
     - 65 / 78 deg
     - 0.201 / 0.140, 0.227
     - 30.5 / 38.2
   * - ff_hot_low
     - 1.013, 0.961 / 1.007, 0.950
     - 54 / 31
     - 32 MHz, 86 deg / 20 MHz, 84 deg
     - not run / 79 deg
     - 0.418 / 0.329, 0.374
     - 29.2 / 29.7
   * - ss_bcs_cold
     - 0.962, 0.939 / 0.984, 0.949
     - 61 / 39
     - 45 MHz, 78 deg / 28 MHz, 83 deg
     - not run / 75 deg
     - 0.205 / 0.144, 0.231
     - 30.6 / 38.1
   * - ff_wcs_hot
     - 1.010, 0.960 / 1.010, 0.951
     - 54 / 31
     - 34 MHz, 89 deg / 20 MHz, 88 deg
     - not run / 83 deg
     - 0.413 / 0.328, 0.372
     - 29.2 / 29.6

Each cell gives the figure before and after the change. The supply currents
include the 50 uA iref, and most of the rise at the ff crossings is gate
leakage of the output capacitor at 105 C, which both designs share. The
6 mA load steps of the bench settle without overshoot beyond the static
levels at every corner, and a 10 us supply ramp with a 158 ohm load brings
vreg up to its static value at every corner (build/ldo3/start-CORNER).

The 10 MHz figure at slow is the least robust. It moved from 46.2 to 44.6 dB
when the divider trim raised vreg by 5 mV, so it is the one to watch on the
extracted netlist.

The rejection at no load is 29.6 to 38.2 dB (27.3 to 30.6 dB before). It is
lower than at 6 mA because the replica branch carries almost no current
there and the amplifier is off balance. The row is stated at 6 mA and the
oscillator draws about 4.5 mA, so this is recorded only.

Attempts
--------

The earlier attempts on the first design are kept first. The later ones ran
on parametrized copies in build/ldo3. The runs e1 to e12 used exp.sp (its
states at e4, e7 and e11 kept as exp4.sp, exp7.sp and exp11.sp), and the
named runs (p-NAME and ll-NAME) each kept their netlist as v-NAME.sp.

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
   * - Supply feed into the divider tap (first fix)
     - 40.0
     - 34.7
     - 35.5
     - tuned at tt only, 33.6 dB at ff_hot_low
   * - Replica driver, XM5 degenerated by 1 to 4 kohm (e1 to e3)
     - 34.2
     -
     -
     - the degeneration limits the gate drive, and the cascode's body effect and an unbalanced amplifier spoil the tracking
   * - Own wells, balanced XM5, 10 ohm output resistor kept (e4)
     - 37.2
     - 39.7
     - 36.1
     - 44 to 51 dB at 0.1 MHz, but crossover 110 to 170 MHz and margin 22 to 46 degrees
   * - Output resistor removed, smaller amplifier (e5)
     - 44.3
     - 48.1
     - 42.4
     - 41.9 dB at ss_cold_low, margin 47 to 61 degrees
   * - 196 or 400 fF across XRT (e6)
     - 45.4
     -
     - 43.0
     - margin falls to 44 and 36 degrees at ss_cold_low
   * - Replica 1/60 with a 1:2 mirror (e7, and N60, A1, A2 later)
     - 37.6
     -
     - 38.3
     - the replica drain rises to 1.08 V and leaves it nearly linear, down to 25 dB and negative margin with the later sizes
   * - Amplifier tail 160 uA (e8)
     - 32.9
     -
     - 32.7
     - larger amplifier devices spoil the tracking at 10 MHz
   * - 37 fF across XRT (e9)
     - 43.6
     -
     -
     - margin 46 degrees at tt, 39 at ss_cold_low
   * - Amplifier loads and XM5 at l = 0.13u (e10)
     - 39.7
     -
     - 41.0
     - margin 63 to 67 degrees, the replica branch limits 0.1 MHz
   * - XMC, XMD and XMS at l = 1u (e11)
     - 45.7
     - 49.1
     - 44.6
     - 42.8 dB worst, margin 64 to 72 degrees with the tank
   * - Divider trimmed, vref 0.50 V (e12)
     - 47.6
     - 50.8
     - 45.3
     - 44.4 dB worst, but with a current-source load the margin at 6 mA is only 50 to 61 degrees (ll12)
   * - Cascode gate filtered from vreg, or 0.34 to 1 pF from it to vreg (R100, C15, C26)
     - 46.9
     -
     -
     - margin at 6 mA unchanged (48 to 50 degrees at ss_cold_low)
   * - XMCD at 2u or 1.5u (D2, D15)
     - 30.8 to 32.4
     -
     -
     - margin 64 to 67 degrees, but the replica errors no longer offset each other
   * - Amplifier inputs at 8u or 10u (W8, G1)
     - 43.2
     -
     -
     - margin at 6 mA 53 to 59 degrees at ss_cold_low, 0.1 MHz down by 2 to 4 dB there, 38.9 dB at 10 MHz at ff_hot_low
   * - 0.8 to 5 ohm in series with the output capacitor (E12, E8, E6, E1, E2, R1)
     - 47.6
     - 51.1
     - 45.6
     - 0.8 to 1.7 ohm give 72 to 76 degrees at 6 mA (ss_cold_low), 2.5 and 5 ohm give 58 and 23. 1 ohm kept (R1)
   * - XM3, XM4 and XM5 at l = 0.2u (L2)
     - 43.0
     -
     - 42.3
     - 55 to 69 dB at 0.1 MHz, but 10 MHz falls and the margin is 48 to 60 degrees
   * - XM5 alone at l = 0.2u (M8u, M10u)
     - 44.5 to 47.7
     -
     -
     - 41.7 to 43.4 dB at ss_cold_low
   * - XM5 at l = 0.16u, 5.5 to 7.5u wide (M16 and M16w)
     - 48.4 to 52.2
     - 42.6 to 46.2
     - 46.1 to 46.9
     - 46.1 dB worst at 5.5u, kept
   * - Divider trimmed for the new offset (after)
     - 50.0
     - 44.6
     - 47.0
     - 44.6 dB worst (slow at 10 MHz), the design above
