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
     - vco 3f9f751a4ea6, coil a0de493d3731
     - range_low at most 2.98 GHz
     - 2.964 GHz at ss_bcs_cold, 2.745 to 2.884 GHz elsewhere
     - met, kept as a row
   * - Oscillator
     - vco.py
     - same
     - range_high at least 3.12 GHz
     - 3.134 GHz at ff_wcs_hot, 3.237 to 3.353 GHz elsewhere
     - met, kept as a row
   * - Oscillator
     - vco.py
     - same
     - band_overlap at least 20 MHz
     - 29.3 MHz at ss_cold_low, 32.6 to 40.6 MHz elsewhere
     - met, kept as a row
   * - Oscillator
     - crossing_drift.py
     - same
     - held-code lock voltage inside 0.30 to 0.80 V
     - 0.471 to 0.642 V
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
     - ldo d9492ad0fe0d
     - dropout at most 100 mV at 6 mA
     - 54 to 61 mV
     - met
   * - LDO
     - hand ldo.sp
     - same
     - PSRR at least 40 dB, 0.1 to 10 MHz, 1.13 V, 6 mA
     - 33.6 dB at ff_hot_low, 34.0 dB at ff_wcs_hot, 38.3 dB at ss_cold_low, 42.2 dB at ss_bcs_cold
     - missed at three crossings, listed
   * - PFD
     - pfd.py
     - pfd 623babaf2234
     - pfd_reset_delay at least 150 ps, early_offset at most 5 ps
     - reset delay 197 ps at ff_wcs_hot (231 to 358 ps elsewhere), early offset 1.43 ps at ss_cold_low and ss_bcs_cold (0.26 ps elsewhere)
     - met
   * - Bias
     - hand bias.sp
     - bias e688f1f9fdce
     - plan targets: vref near 0.50 V, vvar rejection at least 40 dB at 0.7 MHz, references within their corner spread
     - vref 0.345 to 0.627 V, iref_vco 36 to 74 uA, vvar rejection 1.5 dB at ss_bcs_cold and 6.7 dB at ss_cold_low
     - fails at every crossing, listed (see the note on bias references at the crossings)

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

The bench holds vref at 0.5015 V, so vreg shows the regulator alone.

===========  ===============  ========  ===============================  =============
Crossing     vreg at 0 and    Dropout   PSRR at 0.1, 1 and 10 MHz        Phase margin
             6 mA             (6 mA)    (1.13 V, 6 mA)                   (tank load)
===========  ===============  ========  ===============================  =============
ss_cold_low  0.962, 0.939 V   61 mV     42.2, 42.4, 38.3 dB              82 deg
ff_hot_low   1.013, 0.961 V   54 mV     52.3, 51.2, 33.6 dB              85 deg
ss_bcs_cold  0.962, 0.939 V   61 mV     42.2, 42.4, 46.4 dB              78 deg
ff_wcs_hot   1.010, 0.960 V   54 mV     52.5, 53.4, 34.0 dB              88 deg
===========  ===============  ========  ===============================  =============

The PSRR misses 40 dB at 10 MHz at both ff crossings and at ss_cold_low,
and holds at 0.1 and 1 MHz everywhere. The note on LDO supply rejection at
the crossings gives the cause and the fix, which is still to come. vreg moves
by 11 mV either side of 0.95 V at 6 mA, which shifts the tank by under 1 MHz.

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
and held at the other. The same band was found at -40 C and at 105 C in
every case, so each line covers both search temperatures.

===========  ============  =======  =======  ============  =======  =======
Crossing     3.0 GHz band  -40 C    105 C    3.1 GHz band  -40 C    105 C
===========  ============  =======  =======  ============  =======  =======
ss_cold_low  4             0.606    0.621    2             0.603    0.617
ff_hot_low   5             0.575    0.589    2             0.471    0.479
ss_bcs_cold  7             0.496    0.513    5             0.625    0.642
ff_wcs_hot   2             0.584    0.593    0             0.588    0.594
===========  ============  =======  =======  ============  =======  =======

Every lock stays inside 0.30 to 0.80 V. At both temperatures the search
picks the same band, and the lock voltage moves by 5 to 17 mV over the
145 C span, less than the 29 to 33 mV that release 0.1 showed at typical.
The voltages sit well inside the window, but two cases use an end band.
3.0 GHz at ss with bcs passives needs band 7 (0.50 V) and 3.1 GHz at ff with
wcs passives needs band 0 (0.59 V), so a further shift of the tank in the
same direction has no band to move to. These are the same ends of the bank
that set range_low and range_high at these crossings.

Bias
~~~~

The bias cell is the one block that stops working at the crossings. Its
reference stack moves with process and temperature together, which the
signoff corners cancel and the crossings add. vref runs from 0.345 to
0.627 V against 0.50 V, the reference currents from 36 to 74 uA against
50 uA, and at ss and -40 C the vvar follower runs out of headroom and rejects
only 1.5 to 6.7 dB of supply at 0.7 MHz. The other hand benches hold these
references ideal, so their results above do not include it. The note on bias
references at the crossings has the figures and the fix that is needed.

What is kept
------------

signoff/crossings.toml holds the four crossings as its corners and runs the
oscillator bench and the drift bench at each, with the rows range_low,
range_high and band_overlap (the limits of the specification) and two rows
that keep every held-code lock voltage inside the tuning window. These are the
rows that release 0.1 missed or came closest to, and all of them hold now.

Two misses are listed rather than kept as rows, because neither block has a
command bench yet: the regulator's supply rejection at 10 MHz at three
crossings and the bias references at all four. When the bias cell is mended,
its vref, vvar and reference currents at these crossings belong in the same
configuration as rows of their own.

The PFD bench ran at ss_bcs_cold later, through a configuration of the same
four corners with the pfd bench (``build/divider3/pfd-ss_bcs_cold``, the note
PFD at ss with bcs passives and -40 C): reset delay 358 ps and early offset 1.43 ps, the
same as at ss_cold_low, so both rows hold at every crossing.

Oscillator rows with the released netlist
-----------------------------------------

The oscillator figures above are those of the fixed capacitance that was withdrawn from release 0.2 (VCO fixed capacitance on vvar, withdrawn). With release 0.1's fixed capacitance and the tail gate filter, the crossings configuration gives range_low 3.000 GHz at ss, bcs passives and -40 C, which misses 2.98 GHz and stands in ``signoff/pending``, and meets every other oscillator row: range_high 3.1265 GHz and an overlap of 34.4 MHz at ff, wcs passives and 105 C, and the held-code lock voltages stay within 0.300 to 0.700 V (``signoff sim`` of the vco and drift benches into ``build/integ/cross``, schematic). The lowest held-code voltage, 0.3002 V at ss, bcs passives and -40 C, meets its row by less than a millivolt.
