Divider
=======

The divider takes the tank sine straight from the VCO and gives the PFD one rising edge every N = 30 (a = 0) or 31 (a = 1) input cycles.
A CML divide-by-2/3 prescaler runs at the VCO rate and hands a CMOS clock to a TSPC pulse-swallow counter with M = 15.
With a high the counter asks for one divide-by-3 cycle in every 15 prescaler cycles, so N = 2M + a.

=========  ====================================  =====================================
Cell       Port                                  Use
=========  ====================================  =====================================
prescaler  inp, inn                              tank, through 19 fF per side
prescaler  mc                                    CMOS, high divides by 3
prescaler  iref                                  50 uA sunk in its own diode
prescaler  out                                   CMOS clock to the counter (Q1)
counter    clk                                   prescaler out
counter    a                                     static CMOS, swallow count 0 or 1
counter    mc                                    to the prescaler
counter    div                                   to the PFD and its sampler
=========  ====================================  =====================================

Prescaler
---------

The input pair of a 0.6 mA CML buffer sees the tank through 19 fF MIM capacitors, and its gates are biased at about 0.9 V (typical) through 20 kohm from an rppd divider of its own.
The buffer drives the clock pairs of four CML latches, which form two master-slave flip-flops.
FF1 takes NOR(Q1, Q2) and FF2 takes Q1 AND mc, so (Q1, Q2) runs 10, 01, 00 with mc high and 10, 00 with mc low.
The gates are folded into the master latches as single devices against a reference device on vref, half a latch swing below vdd (see the note on prescaler latch levels).
A common 350 ohm load on the buffer puts the clock high level about 0.25 V below the data levels, which leaves the latch tails about 0.2 V at 1.14 V.

The CML-to-CMOS converter takes Q1 through two NMOS followers into a PMOS pair with an NMOS mirror load and two inverters.
An NMOS pair on the CML levels directly cannot pull its output below about 0.7 V, which is why the followers are there.

===============================  ============================  ===========
Part                             Devices                       Current
===============================  ============================  ===========
input buffer                     pair 8u/0.13u, loads 600 ohm  0.6 mA
latch (each of four)             clock 10u, data 8u, ref 16u,  0.3 mA
                                 hold 8u, loads 1.2 kohm
vref and vcm                     rppd at 50 uA each            0.1 mA
converter followers              4u/0.13u                      0.3 mA
converter pair and mirror        PMOS 8u/0.13u, NMOS 3u        0.4 mA
===============================  ============================  ===========

The iref diode and every tail are 4u/0.26u units at 50 uA. The diode's own 50 uA comes in through iref and is not counted above.

Counter
-------

The counter is built from seven positive-edge TSPC flip-flops (nine transistors and an output inverter each) and a few static gates.
A three-stage ring with NOR feedback on clk divides by 5 (states 000, 100, 110, 011, 001 of s1 to s3).
Its s1 clocks a two-stage ring that divides by 3, so the program counter divides by 15 without a reset, and unused states fall into the main cycle within two clocks.
The swallow request is NOR(s1, s3, NAND(a, t1)), true for one clk cycle in 15 when a is high.
The mc flip-flop registers it on clk, and the div flip-flop retimes t1 on clk.
div is therefore high for five clk cycles (3.3 ns at 3.0 GHz in).

TSPC stage 3 discharges for a moment at the clock edge while stage 2 is still evaluating.
Stage 2 is made stronger than stage 3 so that this dip stays above the output inverter's threshold (qb of the div flip-flop falls to 0.85 V at typical, and div stays below 20 mV).

Modulus timing
--------------

The prescaler samples mc on the input edge that ends the high phase of Q1, one input period after the edge that starts the rising edge of out.
The mc that the counter launches on that edge of out misses this sample and is taken at the next one, two input periods later (three after a divide-by-3 cycle).
Two weak inverters in front of the mcb inverter centre mcb between the two samples.
The margins are in the note on the modulus-control loop.

Results
-------

The figures come from the hand divider testbench on the schematic with wire estimates, except the input load and the mc hold margin, which come from separate runs of the same circuit.
It drives 0.45 V peak per side around 0.95 V through 50 ohm and loads div with 10 fF and a 0.74u/1.12u inverter.
An AC run of the prescaler inputs gives 9.1 to 9.2 fF per side from 2.9 to 3.2 GHz at typical.
The ratio is the div period over the input period for two successive div periods.

The two rows of each corner below are the cases with a 10.000 ns div period.
The crossed cases (a = 0 at 3.1 GHz and a = 1 at 3.0 GHz) also gave exactly 30 and 31 at every corner.

========  ===  =======  =====  =========  ========  =========  =======
Corner    a    Input    Ratio  div high   Period    Prescaler  Counter
========  ===  =======  =====  =========  ========  =========  =======
tt        0    3.0 GHz  30     3.37 ns    10.000    2.53 mA    0.19 mA
tt        1    3.1 GHz  31     3.27 ns    10.000    2.53 mA    0.20 mA
slow      0    3.0 GHz  30     3.38 ns    10.000    2.33 mA    0.18 mA
slow      1    3.1 GHz  31     3.27 ns    10.000    2.33 mA    0.18 mA
fast      0    3.0 GHz  30     3.36 ns    10.000    2.73 mA    0.21 mA
fast      1    3.1 GHz  31     3.25 ns    10.000    2.73 mA    0.22 mA
========  ===  =======  =====  =========  ========  =========  =======

The period is in ns and the ratio agrees with 30 or 31 to within 0.0001 input periods.
The supply currents do not include the 50 uA that iref brings in.

==========  =====================================  ================================
Corner      Highest input dividing by 31 (a = 1)   mc setup margin at 3.24 GHz
==========  =====================================  ================================
tt          above 4.44 GHz (end of the scan)       348 ps
slow        3.44 GHz (3.54 GHz gives 33)           168 ps
fast        not found, see below                   468 ps
==========  =====================================  ================================

The fast scan stopped at its first point, 3.24 GHz, where the first measured period read 30.975 and the second 31. That run measured from the second div edge, which still carried the start-up drift, and the scan now starts at the third edge. It has not been repeated at the fast corner.
The hold side of the mc window is 107 ps at the fast corner and 2.86 GHz (see the note on the modulus-control loop).

At the slow corner the prescaler alone (mc held high or low) still divides at 3.6 GHz, so the 3.54 GHz failure lies in the counter or the mc path and was not traced further.
