First pulsed rate step on transistors
=====================================

The first 3.0 to 3.1 GHz step of the whole transistor loop (``make step``, typical corner, schematic, run folder step-tt) switched a and the bank from band 5 to band 2 at a reference edge and fired a down pulse of 8 reference cycles, a gap of 1 and an up pulse of 3 at boost code 102. The code came from the step in lock voltage that the run's own held runs gave (-0.151 V) and the one-current form of the two-pulse condition (the note Pulse widths for one boost current). It was not trimmed.

The bank switch put the oscillator 42 MHz above the new target. The first pulse carried it through the target to 24 MHz below, and the second pulse brought it back. From 150 ns after the switch the frequency stayed within 1.5 MHz of 3.1 GHz. It did not reach the 100 kHz band within the 1.2 us of the run, where it ended 130 kHz high and still falling.

The residual is a phase error of about 150 ps left at the end of the second pulse. The loop takes it out through R1 and C1, which is the slow tail that the pulses are meant to avoid. Two things left it. The pump and PFD keep running through the step and add charge that the design equations do not count, and the boost DAC is not linear, so code 102 gave about 8% more than 1.6 uA a step (the first pulse moved ser by 263 mV against 242 mV). Both are what the sign-LMS trim of the boost code corrects, and the trim comes with the logic in release 0.2. The run took 56 minutes of wall time on one thread.
