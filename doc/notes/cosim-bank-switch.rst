Rate-step agreement missed at the bank switch
=============================================

The first 3.0 to 3.1 GHz step with stophop_ctrl in the deck (typical, schematic, run folder ``build/cosim/tt2``) gave rate_step_pct = 229% against the 20% row. The model ran from the transistor run's own state one cycle before the rate write, with the pump, boost, PFD and filter values from block runs of the same netlist and the band curves of the same run's calibration. With the plan's pump, boost and filter values instead it gave 224%. The bands were 4 and 2, and the model's trim gave BOOST_UP = +39, so the step fired bup for 8 cycles and bdn for 3.

The worst cycle is the one that holds the switch. Over it the transistors average 3117.9 MHz and the model 3086.7 MHz, while the largest deviation from 3.1 GHz after the switch is 13.6 MHz. Taken over 1 ns windows, the oscillator runs at 3160 MHz for the first 3 ns after the bank bits change, 3098 MHz after 6 ns and 3087 MHz from 9 ns on. The model switches its band curve at once, so it misses this settling and the 0.3 VCO cycles (about 100 ps) of phase that it leaves, which the loop then takes out by pumping down. Outside the switch cycle the two still differ by up to 8.1 MHz, 50 ns after the write, so the figure would be 59% even without it.

The cause is the bank's switch bias. An oscillator-only run of the same bank step with vtune held at 0.466 V (``build/cosim/bank``, typical, schematic) shows 3162 to 3169 MHz for 1 to 3 ns and 3088 MHz after 8 ns. A bit that turns on finds its switch's source and drain at vreg, held there through 40 kohm while it was off, and the switch conducts only as the 40 kohm pulls those nodes down through the bank capacitor and the wide switch. Their mean falls from 0.93 V to 0.63 V in 6 ns and 0.49 V in 9 ns. The bit that turns off has its nodes kicked to -0.2 V, and they climb back to vreg over more than 30 ns, which adds a further 1 MHz tail.

Two fixes are open. The oscillator can settle faster, for example with a device that pulls the switch nodes down while the bit is set, and the model can switch its band with the settling that a bank-step run of the oscillator measures. Both lie outside the rate step itself. The comparison is unchanged, so the step at every corner shows whichever lands.
