Prescaler latch levels and the single-ended gate inputs
=======================================================

Three levels are stacked in each CML latch (tail, clock pair, data pair) on 1.14 to 1.26 V, and the gates of the divide-by-2/3 are folded into the two master latches.
Each gate input is a single device against a reference device on vref, which sits half a latch swing below vdd.
FF1 has Q1 and Q2 in parallel for the NOR, and FF2 has Q1 (inverted) and mcb in parallel for the AND.

Two things failed in the first cuts, both in prescaler-only runs, first at typical and then at the slow corner.

The reference device first had the width of one input device.
When both inputs are low, two devices 0.17 V below vref then share the current with the reference almost evenly.
The FF1 master reached only +0.07 V of its 0.35 V swing and the divider did not toggle even at 0.5 GHz.
The reference device is now twice the two inputs together (16u against 8u each), and the latch toggles cleanly.

The clock common mode first sat 0.25 V below the data common mode.
At the slow corner the latch tails were left with 0.15 V, the swing fell to about 0.25 V, and the prescaler stopped at 3 GHz.
The common load resistor of the input buffer is now 350 ohm, so the clock high level is about 0.95 V at typical.
The tails keep about 0.2 V at the slow corner, and the prescaler alone divides by 2 and by 3 up to 3.6 GHz there.
