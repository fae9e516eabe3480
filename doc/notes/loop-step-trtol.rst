Rate-step decks ran at a tighter truncation tolerance
=====================================================

Every deck that holds stophop_ctrl through d_cosim also holds XSPICE
devices (the logic, its bridges and the register source), and ngspice then
cuts the transient's truncation-error tolerance trtol from its default 7 to 1
(it prints "Reducing trtol to 1 for xspice 'A' devices"). The held runs, the
ten-cycle checks, the settling runs and the bank-step bench hold no XSPICE
device and ran at 7. So the rate-step decks took smaller steps than every
deck that their model was fitted on.

The first whole transistor step from the calibrated preset at tt (hand run of
the loop bench, ``build/hand/loop-tt``, schematic) took 60,116 time points
for 252 ns, 4.2 ps a point, and 1168 s of CPU, where a ten-cycle check takes
6 ps a point. The smaller steps also move the tank: the trapezoidal rule's
frequency error grows with the step, and the transistor run's cycles before
the write read about 0.46 MHz higher than in the same deck at trtol 7, while
the model's tuning curves come from held runs at 7.

The preset step deck (``stophop.cosim.preset_deck``) now sets
``.option xtrtol=7``, which ngspice takes in place of the cut, so the step
keeps the truncation control of every other transistor deck. The same deck at
tt (``build/hand/loop-tt2``) took 42,543 points and 775 s of CPU, and its
rate_step_pct moved from 17.10% to 19.14%, with the largest difference now
in the bank switch's cycle (2.04 MHz of 10.66 MHz) instead of 110 ns after
the write (1.74 MHz of 10.18 MHz). The behavioural step goes through the same
deck and is bound by its 20 ps largest step either way (34,289 points for
551 ns).

The warm-started step of ``make loop-transistors`` (``stophop.cosim.rate_step``)
still runs at trtol 1, as its recorded figures did.
