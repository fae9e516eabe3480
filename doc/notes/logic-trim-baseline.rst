Trim baseline with a saturated sampler
======================================

The trim first took its residual exactly as planned: early minus late over the 32 cycles after the second pulse, less the same count over the 32 cycles before the rate write. In the loop model that rule did not trim at all. The model has no noise, so in lock the early sampler reads the same way every cycle, and the baseline is all late (or all early when the last transient died away from the other side). A step then reads all late in its window as well, the residual is zero, the dead band takes it as converged, and the codes stayed at the seed (logic bench, ``trim_converges``, run folder ``build/logic/run2``). With a 14 ps lock offset (down pulse 14 ps wider), the trim parked the down code at 94 against 98 without the offset (``static_offset``, ``build/logic/run3``, 4 LSB apart against a limit of 2). The subtraction moves the target to the first code whose window shows an early cycle, which is a sampler edge and not the step's optimum.

A sweep of the model alone shows where the optimum is. For the step to 3.0 GHz, the mean phase over the trim window crosses zero near code 96 (about 10 ps per LSB), while the window counts 0 early cycles at code 92 and 32 at code 100 (``build/logic/sweep.py``, model, typical case).

So a saturated baseline (0 or 32 early cycles) is now taken to hold no measure of the offset, and the residual is then the window's early count against half the window. An unsaturated baseline is still subtracted. With this rule the nominal loop trims from the seed (-99, 99) to (-95, 95) in 8 pairs of steps, and the loop with the 14 ps offset to (-94, 97), within 2 LSB in each direction (``build/logic/run5``, model against RTL). The interface's residual rule applies only where the sampler dithers, so a silicon sampler with noise behaves as planned.
