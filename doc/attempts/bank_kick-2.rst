Bank kick, attempt 2: a driver on vdd for the bank bits
=======================================================

Row: bank_kick.
Change: a bank driver (spice/bankdrv.sp) is placed in the top level between the pins b0 to b2 and the oscillator. Each bit gets two inverters on vdd scaled to its own gate load (output stages of 4u, 8u and 16u NMOS with twice that of PMOS, first stages a quarter of those), so the three switch gates move together about 0.1 ns after the pins. The bank bench and the bank-step deck pass the bits through it as the top level does. The cell is that of attempt 1, and the note VCO bank switch that connects slowly gives the sizes and the hand runs that chose them.
Runs: bank bench, schematic, hand runs in build/hand/bank2-tt, build/hand/bank2-slow and build/hand/bank2-fast.
Result:

======  ===========  =============  =======
Corner  kick up/ps   kick down/ps   kick_ps
======  ===========  =============  =======
tt      −6.23        +5.10          6.23
slow    −8.65        +6.39          8.65
fast    −3.34        +2.48          3.34
======  ===========  =============  =======

The row holds at every corner. The bench through signoff sim at tt (build/signoff/bank2-tt) gave the same figures. The loop and model benches, which also simulate the top level, were not rerun with the driver.
Kept.
