Divider modulus-control loop
============================

The prescaler samples mc in the FF2 master on the input edge that ends the high phase of Q1.
The counter answers each rising edge of out with a new mc from a flip-flop clocked on out, and the prescaler passes mc through its own inverters to mcb.
The new mc must reach mcb in a window between two sampling edges, and it must be the same window for the rising and the falling mc edge, or the divide-by-3 cycle is taken twice or not at all.

In the first cut out was NOT Q1, so out rose just after a sampling edge and the window was the next two input periods (617 ps at 3.24 GHz).
The path (FF1 slave, converter, mc flip-flop, mcb inverter) took 613 ps at the slow corner with the first sizes and 492 ps after the mc flip-flop, the mcb inverter and the converter were made stronger.
That left 125 ps before the FF2 setup time, and the scan in the hand divider testbench showed what it was worth: at the slow corner the divider gave 31 up to 3.44 GHz and 32 at 3.54 GHz, with mc caught twice.

out is now Q1, which rises one input period before the sampling edge.
A new mc then misses the first sampling edge by a wide margin and is taken at the second.
Two weak inverters (0.6u/0.3u, l = 0.2u) in front of the mcb inverter place mcb in the middle of that window over the corners.
The margins are measured in the slow and fast run folders at the worst frequency of each (a = 1, 0.45 V peak per side).

============  =========  ===========================  ===========================
Corner        Input      mcb after the missed sample  mcb before the taking sample
============  =========  ===========================  ===========================
slow          3.24 GHz   450 ps (mc rising)           168 ps (mc rising)
slow          3.24 GHz   486 ps (mc falling)          440 ps (mc falling)
fast          2.86 GHz   107 ps (mc rising)           593 ps (mc rising)
fast          2.86 GHz   125 ps (mc falling)          924 ps (mc falling)
============  =========  ===========================  ===========================

The tight sides are the setup at slow and 3.24 GHz (168 ps, less the FF2 master's setup time) and the hold at fast and 2.86 GHz (107 ps).
The testbench prints the setup side at 3.24 GHz for the corner it runs at.
