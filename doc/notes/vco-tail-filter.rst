VCO tail gate filter
====================

The tail of the oscillator mirrors the 50 uA from the bias block 88 times. In
release 0.1 the tail gate sat directly on the diode, so every bit of noise on
iref, from the bias core and its output mirror as well as the diode itself,
came out 88 times larger in the tail current and was up-converted to phase
noise.

The tail gate now sits behind an RC low-pass of 80 kohm (rppd) and 20 pF
(cap_cmim). With about 1.3 pF of tail gate the corner is near 90 kHz, well
inside the 1 MHz loop bandwidth. Below the corner the resistor adds its own
thermal noise, but the loop takes out that part of the VCO's phase noise. The
diode and the filter carry no DC current, so the mirror ratio is unchanged.
The time constant is 1.7 us, so after power-up the tail settles to within 1%
in about 8 us, inside the 1024 reference cycles (10 us) that the sequencer
waits for the bias. A tail 1% off moves the tank by about 0.5 MHz, under one
search count.

Noise of the tail current
-------------------------

``benches/hand/vco_tune.sp`` feeds the vco from the real bias block and reads
the current that the vco draws from vreg through a noiseless probe. Below the
tank resonance this is the tail current. The runs use .noise with the default
(sparse) solver, schematic, band 3 and vtune 0.55 V. Release 0.1 is the same
deck on release 0.1's netlist.

======  =========  =======  ========  =====  ======  ================
Corner  Netlist    10 kHz   100 kHz   1 MHz  10 MHz  1 to 50 MHz, rms
======  =========  =======  ========  =====  ======  ================
tt      0.1        8.79     3.34      1.28   0.359   2.32 uA
tt      0.2        9.66     2.63      0.187  0.029   0.22 uA
slow    0.1        8.97     3.39      1.24   0.352   2.23 uA
slow    0.2        9.69     2.31      0.148  0.028   0.20 uA
fast    0.1        8.24     3.15      1.26   0.345   2.26 uA
fast    0.2        9.10     2.76      0.221  0.029   0.24 uA
======  =========  =======  ========  =====  ======  ================

Spot values are in nA/sqrt(Hz). Above the loop bandwidth the tail noise falls
by a factor of 7 at 1 MHz and 12 at 10 MHz, and what remains at 10 MHz is the
tail device's own channel noise. At 10 kHz the new tail is about 10% noisier,
because it is 10% larger (see below) and the resistor adds a little, and the
loop suppresses that region.

Start-up
--------

The noise figures above and the margins below were measured with the
withdrawn fixed capacitance (VCO fixed capacitance on vvar, withdrawn) and a
tail of 97 units. The oscillator now has 88 units with this filter and its
gate capacitance biased from vfix, and its start-up margins (2.81, 2.65 and
2.88 in band 3 at tt, slow and fast) are given in the note VCO pushing. The
noise at the present netlist has not been rerun.

The margins of the withdrawn netlist, for reference:

======  ============  ============  ============  =============
Corner  Tail at rest  Margin b3     Margin b7     Swing b3 / b7
======  ============  ============  ============  =============
tt      4.55 mA       2.98 (3.00)   2.71 (2.73)   0.99 / 0.90 V
slow    5.01 mA       2.81 (2.80)   2.52 (2.51)   1.06 / 0.95 V
fast    4.21 mA       3.05 (3.11)   2.81 (2.86)   0.93 / 0.86 V
======  ============  ============  ============  =============

Release 0.1's figures on the same deck are in parentheses. The bias block
gives more current at slow than the ideal 50 uA that release 0.1's start-up
table used, so the tail currents here are higher than in that table.
