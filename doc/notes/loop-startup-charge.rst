Oscillator start-up charge on the loop filter
=============================================

The first transistor loop run at typical settled to a phase error of +70 ps at 3.0 GHz and +100 ps at 3.1 GHz after 50 reference cycles, against a preset error of -100 ps, so settle_ratio read 0.69 and 0.85. The error was not a margin problem. It was a slow tail of the R1 C1 zero.

The cause is in the bench. Every run starts the tank at time zero, and while the swing builds up the varactors' mean channel charge changes. That charge comes out of vtune, so vtune and vcp rose by 8 to 10 mV over the first 30 ns while ser stayed at its preset. The held runs measured the tuning curve in that state, so the lock voltage they gave was about 10 mV too low for ser. C1 then had to take about 0.5 pC through the pump at a phase error of tens of ps, which takes microseconds.

The loop bench now takes the tuning curve against the mean vtune of each held run, and sets the preset so that ser, which holds the loop's frequency, sits at the lock voltage when the pump is enabled. The short lift of vcp decays into C1 through R1 in about 40 ns and leaves a fraction of a millivolt. With the first form of this fix (`loop` bench, typical, schematic) settle_ratio fell to 0.25 and 0.23 and the frequency error to 9 and 35 ppm.

A real part does not see this, because its oscillator runs long before the filter is preset.
