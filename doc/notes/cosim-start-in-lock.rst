Starting the rate step in lock with the logic in the deck
=========================================================

The rate step with stophop_ctrl in the deck (``stophop/cosim.py``) has to reach the rate write in lock at 3.0 GHz, but with the real logic the deck no longer decides when the pump starts or what the filter holds before it does. Three things went wrong on the way to the first typical run (schematic, run folders ``build/cosim/tt`` and ``build/cosim/tt2``).

The first start used release 0.1's typical lock voltage (band 5 at 0.63 V). The oscillator has been revised since, and in the short start run band 5 ran at 3.009 GHz with ser at 0.62 V, so that preset would have started the loop about 9 MHz off. The step now takes its bands and lock voltage from the loop bench's calibration of the same netlist, which picked band 4 at 0.462 V for 3.0 GHz and band 2 at 0.520 V for 3.1 GHz.

The logic holds preset from reset until the warm start, 14 reference cycles later. vmid is a divider with about 20 kohm behind it, so C1 drags vmid along and ser relaxes towards vmid's own 0.545 V for 141 ns. From the calibrated 0.4615 V, ser reached 0.4738 V at the enable, 12 mV (about 2 MHz) above lock. The step run therefore starts from a filter voltage lowered by the miss divided by the share of the start that survives to the enable. As the preset switches open, vmid dips to 0.432 V before it settles at 0.545 V, so vmid is read 5 to 10 ns after the enable. The first tt run read it at the enable, clamped the correction and started 10 mV low instead of 14 mV, so ser came to the enable 3.8 mV above lock.

The pump starts one reference edge after the warm start, and the short run saw div 4.27 ns early at the first edge after it. The reference is moved so that this edge sees zero phase error. Moving the reference moves the logic with it, including the bank change from band 0 (3.185 GHz after reset) to band 4 at the sixth edge, so the move is scaled by the ratio of the two frequencies and the filter correction's own frequency change is added. At typical the reference delay went from 1.00 to 6.48 ns. In the step run that followed, the first edge after the enable saw -3.1 ps, and the rate write's edge -10.3 ps.
