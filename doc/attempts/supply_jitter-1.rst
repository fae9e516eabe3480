Supply jitter, attempt 1: regulator feed, tail gate filter and fixed capacitance off vreg
=========================================================================================

The first model estimate of release 0.2 put the supply jitter for a 10 mV sine on vdd far over the 5 ps row, with the regulator's path leading.

Change
------

Three changes went in together.
The regulator gained a supply feed into its divider tap and a gate-oxide output capacitor, for 40.0 dB of rejection at typical.
The oscillator's tail mirror gained an RC low-pass on its gate near 90 kHz.
The gate-oxide fixed capacitance of the tank was AC-coupled and biased from vvar, which took the pushing against vreg from about -75 to -10 MHz/V.

Runs
----

Model figures from schematic pushing runs of band 5 at 0.63 V with the typical loop (``build/supply/push-CORNER``, the note Supply jitter by path).

=======  ==========  =========  =========
Path     tt (ps)     slow (ps)  fast (ps)
=======  ==========  =========  =========
ldo      0.09        0.07       0.17
divider  15.46       25.65      8.36
total    23.5        34.4       17.5
=======  ==========  =========  =========

Outcome
-------

The regulator's path fell below 0.2 ps, and the divider and PFD delay on the raw vdd was left as the largest path by far.
The fixed capacitance on vvar was withdrawn later because it moved vvar at start-up (the note VCO fixed capacitance on vvar, withdrawn), and release 0.2's CI then gave 22.5, 32.3 and 14.7 ps at tt, slow and fast (clean-clone run of commit 5d19284).
