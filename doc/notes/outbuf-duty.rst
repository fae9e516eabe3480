Output buffer duty cycle under mismatch
=======================================

The outbuf bench (benches/outbuf.py, make outbuf) measures the duty cycle of the clock that the output buffer hands to the ADC.
The buffer sits on the real tank, which runs at the 3.1 GHz lock voltage, and both of its outputs carry 200 fF for the ADC clock input.
The specification's duty_cycle row holds outbuf.duty_pct to 48 to 52 % over 8 mismatch samples at tt.

How the bench works
-------------------

The circuit is the fit's tuning deck: bias and regulator, the oscillator and coil, the prescaler and the buffer on the tank, the buffer's iref from the bias block and 200 fF on clkp and clkn.

1. The band is found as the search picks it, the band nearest 3.1 GHz with vtune at vmid, and the lock voltage comes from a point 0.1 V toward the target and then a pair 20 mV either side of the estimate, as in the spur bench.
2. The same deck then runs for 23.5 ns with 2 ps steps and writes the tank (outp − outn) and the clock (clkp − clkn).
3. duty_pct is the summed high time over the summed periods of 40 whole cycles of clkp − clkn from the first rising zero crossing after 10 ns.
   The measurement (stophop/duty.py) refuses a run with too few crossings or with a period more than 10% off the median one.
4. The bench fails when the window's frequency is more than 0.5% off 3.1 GHz or the clock's swing is under 0.2 V peak to peak.

The duty deck is the tuning deck's own text up to its control block.
The kit draws each device's mismatch in the order of the netlist, so the lock voltage and the duty are measured on the same sample.
Beside duty_pct the bench prints the single cycles' extremes, the tank's own duty, the frequency, the clock's swing and common mode, the band and vtune.

The window starts well after the buffer's input coupling has settled.
In sample 2 the duty over 7-cycle blocks moves by 0.004 points between blocks that start at 4 ns and at 19 ns.
Halving the step to 1 ps moves the same sample's duty by 0.0001 points (hand rerun of that sample's duty deck in build/hand/outbuf-step1ps).

Results
-------

The 8 samples come from ``signoff sim signoff/stophop.toml outbuf --corner tt --samples 8 -j 1`` at commit 64f1322 (schematic, build/signoff/outbuf).
Every sample locks in band 2.

======  ========  =========  ========  ==========  =========
Sample  Duty (%)  Tank (%)   vtune     Swing       CPU
                             (V)       (V pp)      (s)
======  ========  =========  ========  ==========  =========
1       50.121    50.007     0.598     1.561       96
2       49.521    50.003     0.558     1.533       90
3       49.798    49.999     0.502     1.522       92
4       50.074    50.008     0.601     1.565       102
5       49.957    50.004     0.582     1.541       79
6       49.880    50.011     0.527     1.541       67
7       49.949    50.003     0.517     1.508       73
8       49.829    49.999     0.524     1.526       72
======  ========  =========  ========  ==========  =========

The duty lies between 49.52 and 50.12 %, with a sigma of 0.19 points, so every sample meets the row with at least 1.5 points to spare.
The tank's own duty stays within 0.011 points of 50 %, so the spread comes from the buffer's offsets and not from the oscillator.
The window runs at 3.1013 to 3.1015 GHz while the lock voltage spreads over 0.1 V (about 18 MHz of tuning), which shows that the lock decks and the duty deck draw the same sample.
Without mismatch the duty is 50.000 % (``--samples 0``, build/signoff/outbuf0, and a hand run at tt, build/hand/outbuf-tt, both with the bench of commit 64f1322).

Each sample takes 67 to 102 s of ngspice CPU, of which the duty deck is 33 to 47 s and the lock search the rest.
Mismatch was run at tt only.
Hand runs without mismatch at slow and fast (build/hand/outbuf-slow and build/hand/outbuf-fast, commit bdc84f6, schematic) lock in band 2 at 0.654 V and band 3 at 0.680 V, read 50.000 % at both, with swings of 1.23 and 1.72 V pp, and take 81 and 91 s of CPU.
