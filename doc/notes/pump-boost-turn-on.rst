Boost DAC turn-on delay
=======================

The boost legs do not deliver their DC current from the start of a pulse.
A pulse bench of the charge pump at typical (schematic, vcp and ser held at 0.49 V, code 39, run folder ``build/rateagree/rise-tt``) shows that a bup pulse from an idle DAC passes nothing for about 20 ns and reaches half its DC current after 30 ns.
A bdn pulse from idle waits about 37 ns and reaches half after 43 ns.
Over an 80 ns first pulse that is 60% of the charge for bup and 45% for bdn, while a second pulse, 20 ns after the first, gets 65 to 73% over its 30 ns.
The typical rate step with stophop_ctrl in the deck shows the same delay in the current into C1.

The bit switches pass the unit currents only while bst carries the code, so the DAC's masters sit idle between pulses and have to bring the gates of the wide leg mirrors back into conduction at every pulse, with only the code's own current (7.8 uA at code 39).
The delay should therefore grow as the code falls (not yet measured), and the first pulse of a step to 3.0 GHz, which is a bdn pulse, loses the most.

The trim absorbs the lost charge into a larger code, but the share lost changes with the code, the gap and the corner.
The two pulses also lose different shares (0.60 against 0.65 at code 39 in the step to 3.1 GHz), so the charge ratio that the two-pulse condition sets is off whatever the code.
Keeping the masters running between pulses would remove it, for example by presenting bst some cycles before the first pulse with the legs steered to their dumps, or by a small standing current in each master.
Until then the loop model carries the measured turn-on as the ``boost_rise`` tables of ``stophop/bankstep.py``.
