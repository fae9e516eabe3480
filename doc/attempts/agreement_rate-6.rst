Rate-step agreement, attempt 6: the whole transistor step from the preset, and a phase-exact bank table
=======================================================================================================

After attempt 5 the row read the behavioural step alone in CI (13.8, 28.1 and 14.6% at tt, slow and fast, clean-clone CI of 6c704ab), and the whole transistor step ran only in ``make loop-transistors`` (18.2, 24.2 and 14.1%).

Change
------

* CI's loop bench runs a whole transistor step from the calibrated 3.0 GHz preset over the 200 ns after the write, with no start run, and the behavioural step starts the same way (the note Model against the whole transistor loop, What CI runs). rate_step_pct prints the worse of the two.
* The bank-step table that the model takes is chosen so that its integral keeps the tank's own cycles (the note Bank-step table out of phase in the switch cycle).

Runs
----

Loop bench by hand, schematic, with two or three benches sharing the machine.

======  ==========  ==============================  ===================================  ========================================
Corner  Codes       Behavioural step, 500 ns        Whole transistor step, 200 ns        Run
======  ==========  ==============================  ===================================  ========================================
tt      +31, -33    15.56% (1.03 of 6.64 MHz)       19.14% (2.04 of 10.66 MHz)           ``build/hand/loop-tt2``, old bank table
slow    -9, +6      33.21% (0.36 of 1.09 MHz)       56.39% (2.44 of 4.32 MHz)            ``build/hand/loop-slow``, old bank table
fast    +68, -68    15.96% (2.45 of 15.34 MHz)      11.54% (2.19 of 18.96 MHz)           ``build/hand/loop-fast``, old bank table
tt      +31, -33    15.56%                          13.05% (1.39 of 10.66 MHz)           ``build/hand/loop-tt-table``
slow    -9, +6      33.21%                          28.48% (1.23 of 4.32 MHz)            ``build/hand/loop-slow-table``
======  ==========  ==============================  ===================================  ========================================

Each cell gives rate_step_pct, the largest difference and the deck's deviation from 3.1 GHz after the switch.

Outcome
-------

Both steps now start in lock, within 6 ps of zero phase error at the enable and at the write.
The phase-exact bank table took the whole transistor step from 19.14 to 13.05% at tt and from 56.39 to 28.48% at slow. At slow the largest difference still falls in the switch's own cycle, 1.23 MHz where the tank runs 63 MHz over the target, and the table alone accounts for 0.12 MHz of it there, so the rest comes from the loop around the switch (the first boost pulse and vtune's state), which the bank-step bench does not hold.
The behavioural step at slow moved from 28.1% to 33.2% with the start in lock. Its largest difference is 0.36 MHz, the smallest of the three corners, but the deck's own deviation after the switch is only 1.09 MHz, because at slow the new band lands within 1 MHz of 3.1 GHz.
The row stays missed at slow on both steps. The next steps are to take the first boost pulse and the filter's state at the switch into the bank-step bench, so that its table is measured as the loop switches, and to find why the model's gap between the pulses parts from the behavioural deck's at slow (attempt 5).
