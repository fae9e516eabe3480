Block benches at the crossings of the ranges
============================================

The signoff corners move process, supply, temperature and passives together.
Slow is ss at 1.14 V and 105 C with wcs passives, and fast is ff at 1.26 V
and -40 C with bcs passives. The specification's ranges (1.14 to 1.26 V,
-40 to 105 C, tt, ss or ff with typ, wcs or bcs passives) also allow
combinations that pull a block further than either corner. We ran the
shortest bench of each block once at four of them, on the schematic with
wire estimates.

===========  =======  ======  ======  ========
Crossing     Process  vdd     Temp    Passives
===========  =======  ======  ======  ========
ss_cold_low  ss       1.14 V  -40 C   wcs
ff_hot_low   ff       1.14 V  105 C   bcs
ss_bcs_cold  ss       1.14 V  -40 C   bcs
ff_wcs_hot   ff       1.26 V  105 C   wcs
===========  =======  ======  ======  ========

The first two keep the passives with the process, as the signoff corners do,
and swap the temperature. ss_cold_low has the highest thresholds and the least
headroom, and ff_hot_low has fast devices that are slowed again by heat and a
low supply. The last two set the process against the passives at the
temperature that moves the tank the same way. ss with bcs MIM and cold gives
the highest tank, ff with wcs MIM and hot the lowest. The supply barely moves
the oscillator bench, because the bench holds vreg at 0.95 V (the note on the
VCO range at the corner crossings shows under 1 MHz between 1.14 and 1.26 V),
so we put the two opposing crossings at the supply end of their process.

Each hand bench ran in its own folder under build/crossings with a header of
the same lines that stophop.corners writes (the kit's cornerMOSlv.lib,
cornerRES.lib and cornerCAP.lib sections, .temp and .param vdd). The command
benches ran through signoff sim with a configuration of their own that holds
the same four corners.

Results
-------

The table gives each block's result against its row at the four crossings.
Where one crossing sets the worst figure it is named. The netlist is the
first twelve hex digits of the sha256 of the block's file in spice/, as it
stood when the runs started. Every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Netlist
     - Row
     - Result at the crossings
     - Status
   * - Oscillator
     - vco.py
     - vco 3e169641c800, coil a0de493d3731
     - range_low at most 2.98 GHz
     - 2.967 GHz at ss_bcs_cold, 2.744 to 2.895 GHz elsewhere
     - met, kept as a row
   * - Oscillator
     - vco.py
     - same
     - range_high at least 3.12 GHz
     - 3.134 GHz at ff_wcs_hot, 3.227 to 3.358 GHz elsewhere
     - met, kept as a row
   * - Oscillator
     - vco.py
     - same
     - band_overlap at least 20 MHz
     - 29.1 MHz at ss_cold_low, 31.8 to 40.0 MHz elsewhere
     - met, kept as a row
   * - Oscillator
     - crossing_drift.py
     - same
     - held-code lock voltage inside 0.30 to 0.80 V
     - 0.404 to 0.672 V
     - met, kept as a row
   * - Divider
     - hand divider.sp
     - prescaler 3924080c56b6, counter d07049920604
     - divides by 30 and 31 at 3.0 and 3.1 GHz with margin
     - exact at every crossing, divides by 31 up to 3.64 GHz at ss_bcs_cold
     - met
   * - Output buffer
     - hand outbuf.sp
     - outbuf 697368312934
     - duty cycle 48 to 52 % (stretch row, systematic part only)
     - 49.96 to 49.98 %
     - met
   * - Pump
     - pump.py
     - chargepump 52d7d63db812, bias e688f1f9fdce
     - pump_match at most 5 % over 0.30 to 0.80 V, every code
     - 1.87 % at ff_hot_low (code 3, 0.80 V)
     - met
   * - LDO
     - hand ldo.sp
     - ldo 3fa5deeaaab3
     - dropout at most 100 mV at 6 mA
     - 31 to 39 mV
     - met
   * - LDO
     - hand ldo.sp
     - same
     - PSRR at least 40 dB, 0.1 to 10 MHz, 1.13 V, 6 mA
     - 47.2 dB at ss_cold_low (10 MHz), 48.8 to 51.0 dB elsewhere
     - met
   * - PFD
     - pfd.py
     - pfd 623babaf2234
     - pfd_reset_delay at least 150 ps, early_offset at most 5 ps
     - reset delay 197 ps at ff_wcs_hot (231 to 358 ps elsewhere), early offset 1.43 ps at ss_cold_low and ss_bcs_cold (0.26 ps elsewhere)
     - met
   * - Bias
     - hand bias.sp
     - bias f98400cdbba8
     - plan targets: vref near 0.50 V, vvar rejection at least 40 dB at 0.7 MHz, references within their corner spread
     - vref 0.499 to 0.507 V, vvar 0.880 to 0.889 V, iref_vco 46 to 57 uA, vvar rejection at least 50.3 dB
     - met

Divider
~~~~~~~

The ratio is exact (within 0.0002 input periods) for a = 0 and 1 at 3.0 and
3.1 GHz at every crossing, crossed cases included. Every crossing divides
further than the slow corner did in release 0.1 (3.44 GHz), and the mc loop
margin at 3.24 GHz stays above the slow corner's 168 ps.

===========  ==========================  ===================  =========  =======
Crossing     Highest input dividing      mc margin at         Prescaler  Counter
             by 31 (0.1 GHz steps)       3.24 GHz             current    current
===========  ==========================  ===================  =========  =======
ss_cold_low  3.84 GHz                    226 ps               2.21 mA    0.18 mA
ff_hot_low   3.94 GHz                    343 ps               2.70 mA    0.20 mA
ss_bcs_cold  3.64 GHz                    204 ps               2.26 mA    0.18 mA
ff_wcs_hot   above 4.44 GHz (scan end)   438 ps               2.83 mA    0.23 mA
===========  ==========================  ===================  =========  =======

Output buffer
~~~~~~~~~~~~~

===========  ===========================  ==============  ==============
Crossing     Swing at 3.0 and 3.1 GHz     Duty at 3.1 GHz Supply current
===========  ===========================  ==============  ==============
ss_cold_low  1.53, 1.52 V pp              49.96 %         6.1 mA
ff_hot_low   1.27, 1.26 V pp              49.98 %         6.5 mA
ss_bcs_cold  1.39, 1.38 V pp              49.98 %         6.4 mA
ff_wcs_hot   1.54, 1.52 V pp              49.96 %         6.9 mA
===========  ===========================  ==============  ==============

The swing at ff_hot_low is lower than at the slow corner (1.29 V pp). With
bcs passives the 150 ohm loads are at their lowest, and the bench feeds the
buffer a fixed 50 uA reference. No row sets a swing, so this is recorded
only.

Pump
~~~~

These runs used the first bias cell, and the pump bench has not been run at the crossings with the bandgap bias cell.

===========  ================  ==================  ===================  =========
Crossing     Worst mismatch    Where               Match within 5 %     Settling
===========  ================  ==================  ===================  =========
ss_cold_low  -0.58 %           code 3, 0.80 V      0.20 to 0.90 V       73 ns
ff_hot_low   -1.87 %           code 3, 0.80 V      0.23 to 0.84 V       49 ns
ss_bcs_cold  -1.52 %           code 3, 0.80 V      0.20 to 0.86 V       57 ns
ff_wcs_hot   +0.75 %           code 3, 0.30 V      0.22 to 0.95 V       51 ns
===========  ================  ==================  ===================  =========

LDO
~~~

The bench holds vref at 0.50 V, so vreg shows the regulator alone.

===========  ===============  ========  ===============================  =============
Crossing     vreg at 0 and    Dropout   PSRR at 0.1, 1 and 10 MHz        Phase margin
             6 mA             (6 mA)    (1.13 V, 6 mA)                   (tank load)
===========  ===============  ========  ===============================  =============
ss_cold_low  0.984, 0.949 V   39 mV     50.9, 50.9, 47.2 dB              87 deg
ff_hot_low   1.007, 0.950 V   31 mV     48.9, 49.0, 50.0 dB              84 deg
ss_bcs_cold  0.984, 0.949 V   39 mV     51.0, 51.0, 55.5 dB              83 deg
ff_wcs_hot   1.010, 0.951 V   31 mV     48.8, 48.9, 56.7 dB              88 deg
===========  ===============  ========  ===============================  =============

The regulator drives its pass gate through a replica of the pass device, so
its rejection no longer rests on a feed that was tuned at typical (the note
on LDO supply rejection at the crossings). Release 0.2's first regulator
missed 40 dB at 10 MHz at both ff crossings and at ss_cold_low (33.6 dB
worst).

Held bank codes
---------------

The search stores one bank code per rate at whatever temperature the part
starts, and the code is then held while the die warms or cools. The note on
lock voltage drift checked this at typical only. benches/crossing_drift.py
repeats it at a corner's process and passives. It runs the oscillator
bench's band decks at -40 C and at 105 C, picks for each rate the band whose
frequency at vmid (0.55 V scaled with the supply) is nearest the target, as
the search does, and reads the lock voltage of that band at both temperatures
from its tuning curve. A lock outside the curve is extrapolated, not clipped,
so a code that runs out of range shows as a voltage outside the window.

The lock voltages below are in volts, for a code found at one temperature
and held at the other, from the clean-clone CI run of the crossings
configuration (schematic).

===========  ======================  ======================  ======================  ======================
Crossing     3.0 GHz, found cold     3.0 GHz, found hot      3.1 GHz, found cold     3.1 GHz, found hot
===========  ======================  ======================  ======================  ======================
ss_cold_low  band 4, 0.660 / 0.672   band 4, 0.660 / 0.672   band 2, 0.655 / 0.668   band 2, 0.655 / 0.668
ff_hot_low   band 5, 0.509 / 0.529   band 5, 0.509 / 0.529   band 3, 0.618 / 0.638   band 2, 0.404 / 0.413
ss_bcs_cold  band 7, 0.476 / 0.495   band 7, 0.476 / 0.495   band 5, 0.592 / 0.615   band 5, 0.592 / 0.615
ff_wcs_hot   band 2, 0.585 / 0.599   band 2, 0.585 / 0.599   band 0, 0.588 / 0.599   band 0, 0.588 / 0.599
===========  ======================  ======================  ======================  ======================

Each cell gives the band and the lock voltage at -40 C and at 105 C. Every
lock stays inside 0.30 to 0.80 V, from 0.404 to 0.672 V, and the lock
voltage moves by 9 to 23 mV over the 145 C span. At ff_hot_low the search
for 3.1 GHz picks band 3 when cold and band 2 when hot, since the two bands
overlap there, and either code holds. Two cases use an end band. 3.0 GHz at
ss with bcs passives needs band 7 (0.48 V) and 3.1 GHz at ff with wcs
passives needs band 0 (0.59 V), so a further shift of the tank in the same
direction has no band to move to. These are the same ends of the bank that
set range_low and range_high at these crossings.

Bias
~~~~

The first bias cell stopped working at the crossings. Its reference was a
stack of two PMOS diodes, which moves with process and temperature together,
so vref ran from 0.345 to 0.627 V and the vvar follower lost its headroom at
ss and -40 C. The cell is now a current-mode bandgap on the kit's HBT, and
the hand bias bench gives vref 0.499 to 0.507 V, vvar 0.880 to 0.889 V and
at least 50.3 dB of vvar rejection at 0.7 MHz at every crossing
(``build/bias3/after-CROSSING``, schematic). The note on bias references at
the crossings has the table.

What is kept
------------

signoff/crossings.toml holds the four crossings as its corners and runs the
drift bench at each, with the rows range_low, range_high and band_overlap (the
limits of the specification) and two rows that keep every held-code lock
voltage inside the tuning window. These are the rows that release 0.1 missed
or came closest to, and all of them hold. Each crossing's own temperature is
one end of the range, so the drift bench's eight bands there are the
oscillator bench's decks, and it prints the range rows too. At ss_cold_low it
gave the oscillator bench's range figures (2.8054 and 3.2189 GHz, 31.49 MHz)
and the drift bench's lock voltages (0.4014 to 0.4105 V) to the printed digit
(hand runs of both benches at commit 575bf12 and of the drift bench after the
change, schematic).

The regulator and the bias cell have no command bench yet, so their crossing
figures are recorded here and not kept as rows. When they get one, vref,
vvar, the reference currents and the regulator's supply rejection at these
crossings belong in the same configuration.

The PFD bench ran at ss_bcs_cold through a configuration of the same four
corners with the pfd bench (``build/divider3/pfd-ss_bcs_cold``): reset delay
358 ps and early offset 1.43 ps, the same as at ss_cold_low.
