Bank-step table out of phase in the switch cycle
================================================

The whole transistor rate step from the calibrated preset (loop bench, hand
runs ``build/hand/loop-tt2``, ``loop-slow`` and ``loop-fast``, schematic)
read rate_step_pct 19.14, 56.39 and 11.54% at tt, slow and fast. At tt and
slow the largest difference fell in the reference cycle that holds the bank
switch: the model read 3165.93 MHz where the transistors read 3163.50 MHz at
slow, 2.44 MHz in a cycle where the tank runs 63 MHz over the target.

The model takes the oscillator's transient after the switch as a table from
the bank-step bench (``stophop/bankstep.py``), and integrates it as a line
between the points, holding the first point's value from the switch to it.
The table held 1 ns window means of the tank's frequency at their centres,
the first at 0.5 ns. Over the first nanosecond the tank moves from the old
band to about 60 to 100 MHz over the new one, and a window mean held from the
switch and then ramped counts that interval's cycles wrongly. Taken alone, on
each corner's own bank-step run and a 10 ns cycle that opens 0.1 to 0.6 ns
before the switch, the table gave the cycle 1.06 to 1.09 MHz too much at
slow, 0.74 to 0.75 MHz at tt and 0.43 to 0.44 MHz at fast, about half of
the difference that the loop bench saw at tt and slow.

The table now holds points 0.5 ns apart from the switch on, chosen so that the
model's integral up to each point equals the tank's own excess cycles there:
each point follows from the cycles of its interval and the point before it,
starting from the frequency before the switch. An alternating sequence added
to the points leaves those integrals as they are, so the alternating part that
the points show from 2 ns on is taken out. On the same runs the switch cycle
then comes out within 0.03 to 0.14 MHz of the tank at every corner.
``tests/test_bankstep.py`` checks the integral against a known decay and the
mean of a cycle that opens before a switch.

With the new table the whole transistor step read 13.05% at tt (1.39 of
10.66 MHz, 120 ns after the write) and 28.48% at slow (1.23 of 4.32 MHz,
still in the switch's cycle), against 19.14 and 56.39% with the old one (hand
runs ``build/hand/loop-tt-table`` and ``loop-slow-table``, schematic). The rest
of the difference at slow is not in the table: the loop switches with the
first boost pulse on and the filter in its locked state, which the bank-step
bench does not hold.

The boost turn-on table of ``make loop-transistors`` (``bankstep.rise_table``)
is still made of window means at their centres, as its recorded figures were.
