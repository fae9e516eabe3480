Reference spur of the pump in lock
==================================

The spur bench (benches/spur.py, make spur) runs the charge pump and the loop filter in lock at each rate, with the PFD's own pulses, and turns the settled ripple on vtune into the reference spur by narrow-band FM.
It prints spur_dbc, the worse of the two rates, which the specification's rows spur and spur_mismatch hold to -45 dBc.
The pump and filter come through the netlist that the bench is given. In the pump's own configuration that is the merged extraction of the drawn pump, and the bench takes the other blocks from their schematics (``--other-blocks-from-schematic``).

How the bench works
-------------------

Everything is measured in the same command at the bench's corner.

1. The oscillator, with the chip's bias and regulator and the prescaler and clock buffer on the tank (the fit's tuning deck), is run at vmid in the bands around each rate's target, and the band nearest the target is kept, as the band search picks it.
   A second point 0.1 V toward the target gives a first lock voltage, and a pair of points 20 mV either side of it gives Kvco and the lock voltage.
   A small-signal run gives the varactors' capacitance on vtune at the lock voltage, which loads the filter.
2. The PFD alone, with the pump's switch gates as its load and ref and div through the drivers, runs three cycles at the phase offset of the moment.
   The bench takes the times of both edges of up, upb, dn and dnb after the last ref edge.
3. Each of the pump's four switch inputs gets those edges every cycle from a source through 100 ohm and the loop decks' two-inverter driver.
   The drivers' own delays (61 to 66 ps at tt, by pin and edge) are measured first and taken out, so the switch gates see the PFD's widths within 0.9 ps.
   The pump runs at code 1 with the boost idle, and every other input comes through a driver too.
   The filter starts at the lock voltage and the run holds 20 reference cycles.
4. The net charge a cycle into the filter over the last 8 cycles is read through 0 V ammeters between pump and filter.
   A secant search on the phase offset repeats steps 2 and 3 until the next step would be shorter than 0.2 ps, and it reaches up to 9 ns either side (below).
5. The 100 MHz component of vtune over the same 8 cycles, and its second and third harmonics, are fitted together with a straight line for the drift that is left.
   Each gives a sideband of 20 log10(Kvco V / (2 k fref)).
   The bench prints all three, and spur_dbc is the largest.

The slope of vcp's cycle means over the same 8 cycles is printed beside the charge (drift30_uv, drift31_uv).
In a balanced pump both reach zero together, within 0.3 uV a cycle and 0.02 fC a cycle at every corner.
We search on the charge and not on vcp's drift because vcp still carries the filter's slow mode (vcp against ser through R1, about 30 ns) from the start at the lock voltage.
That mode is small when the pulses nearly cancel, but in a run under the planted fault below vcp's drift was flat with 0.8 fC a cycle still going into the filter.

Results
-------

Hand runs (schematic) of make spur at commit acecd1e, in build/hand/spur-CORNER.

=======  ====  ======  ==========  =======  =======  ==========  =========
Corner   Rate  Band    Lock (V)    Kvco     Offset   Ripple      Spur
                                   (MHz/V)  (ps)     (uV)        (dBc)
=======  ====  ======  ==========  =======  =======  ==========  =========
tt       3.0   4       0.471       183.3    +15.2    15.5        -96.96
tt       3.1   2       0.534       182.5    +16.3    14.1        -97.78
slow     3.0   4       0.646       156.4    +26.6    7.3         -104.87
slow     3.1   2       0.654       160.8    +27.1    7.6         -104.25
fast     3.0   5       0.536       164.8    +13.9    18.9        -96.17
fast     3.1   3       0.680       150.3    +14.1    13.4        -99.93
=======  ====  ======  ==========  =======  =======  ==========  =========

spur_dbc is -96.96, -104.25 and -96.17 dBc at tt, slow and fast.
The second and third harmonics' sidebands lie 10 to 18 dB below the fundamental's.

The offset of 14 to 27 ps (div late) is the phase where the PFD's measured pulses give the pump zero net charge.
It is the phase that cancels the net up charge that the pump gives with aligned inputs (+11.3 ps of width at tt in the note Skew between up and dn in the release decks), and it lies well inside the 60 ps that the static_offset row allows the loop.
With no mismatch the ripple at 100 MHz is 7 to 19 uV, and the reference spur lies about 50 dB under the row.
The mismatch row takes the same bench with the kit's mismatch models and 8 fixed seeds.
Only samples 1 and 2 have been run (signoff sim at tt, schematic, build/signoff/spur-mm, bench as of commit cf1d2d1, whose later edits change no figure): spur_dbc reads -97.92 and -96.37 dBc, with offsets of 11.4 to 15.7 ps.
Under mismatch the driver deck draws its own sample, so the switch gates miss the PFD's edges by up to 3.8 ps there, against 0.9 ps without mismatch.

CPU time
--------

=======  ============  ==================
Corner   ngspice CPU   Pump runs a rate
=======  ============  ==================
tt       221 s         2
slow     381 s         4
fast     341 s         3
=======  ============  ==================

Each pump run takes 28 to 38 s, and the oscillator's points about 7 s each, on a machine shared with other runs.
The net charge is close to linear in the offset (0.09 to 0.12 fC/ps), so the search settles in two to four runs.
The 100 ps largest step (with KLU) reads the ripple within 0.03 dB of a 20 ps step and takes a third of its CPU time.

The two rates now run side by side on threads, with the driver deck beside the bias deck, and a band at vmid that both walks ask for is run once.
In signoff sim at tt (drawn pump extracted, other blocks from their schematics, one extraction for both runs) the nominal run took 388 s of wall time with the present bench against 652 s at 575bf12, for 318 and 333 s of ngspice CPU, and the whole command with its 8 mismatch samples took 580 s against 1020 s.
Every printed figure of the nominal run and of the samples stayed the same to its last digit.

Hazards met
-----------

At ngspice's default trtol of 7 the switch edges in the pump run moved by up to 3 ps from one run to the next with the same sources.
Near balance the net charge is the small difference of two pulses, so at slow it changed by 0.02 fC for 2.3 ps of offset where 0.23 fC was due, the search jumped to 50 ps, and the ripple read 10.6 uV where tighter runs give 6.3 uV.
The pump runs now use trtol=1, which holds the edges within 0.2 ps at about the same CPU time.

The pwl sources first wrote their times with six digits after the point.
Past 100 ns that rounds to 0.1 ps, and the pulse widths at the switches stepped by 0.8 to 1.3 ps at the 10th cycle, which moved the net charge by 0.2 fC a cycle.
The filter's slow mode (vcp against ser through R1, about 30 ns) then carried that step into the window, where vcp's drift read -8 uV a cycle while the charge read +0.2 fC a cycle, and the search did not settle in five runs.
The times now carry nine digits, and the widths repeat to 0.01 ps from cycle to cycle.

Under the planted fault below, with its 5 to 6 ns offset, the net charge changed by up to 0.27 fC between runs 0.3 ps apart, which is worth 18 ps of offset for that weak up current.
The search never took a step under 0.2 ps and gave up after eight runs.
It now also stops once the charge left would move the 100 MHz ripple by under 2%, through at most 250 ohm from pump to vtune.
In a balanced pump that bound is under 0.01 fC and the 0.2 ps step stops the search first, so the corner runs above are the same with either rule.

Planted fault
-------------

The fault replica_swap swaps vcp and rep on both input pairs of the replica amplifier, so the replica loop feeds back with the wrong sign.
The pump then takes 93 fC a cycle more out of the filter than it gives at zero offset, and the up current that the offset adds is only about 15 uA near the lock point.
The bench finds lock at +5.04 ns (3.0 GHz) and +6.11 ns (3.1 GHz), with 5.3 and 7.0 mV of ripple at 100 MHz.

============  ==============  ==============
Rate          Spur (dBc)      Second (dBc)
============  ==============  ==============
3.0 GHz       -46.24          -64.86
3.1 GHz       -43.88          -64.23
============  ==============  ==============

spur_dbc reads -43.88 dBc, which fails the row by 1.1 dB, so the fault is listed with fails = "spec:spur".
The catch rests on the 3.1 GHz rate alone and is narrow.
The run took 432 s of ngspice CPU at tt (hand run in a patched copy of commit cf1d2d1, build/fault-replica/build/hand/spur-tt), and slow and fast were not run under the fault.

In the clean-clone CI of 72675e0 the fault was not caught.
At tt and slow the bench read -43.97 and -43.79 dBc, but at fast it stopped with an error: its charge a cycle at 0, 1.24, 3.24, 5.24 and 7.24 ns of offset was -124, -92, -65, -39 and -14 fC, so the zero lay near 8.35 ns, past the search's reach of 8 ns, and a run that stops with an error is no catch.
The reach was set by the room for the pulses before the next reference edge, which at 8 ns was larger than it needs to be.
The reset delay is at most 621 ps (slow, CI 4382648), so at 9 ns of offset the pulses end by 9.62 ns, 0.38 ns before the next reference edge; at fast, where the fault needs the most offset, it is 305 ps.
The search now reaches 9 ns either side, and the pump deck's first reference edge moved from 9 to 10 ns to leave room for 9 ns of pulse ahead of it.

Under the fault at fast (``signoff sim signoff/stophop.toml spur --corner fast --samples 0`` in a patched copy of 93862f4 with the new reach, schematic pump, build/signoff/stophop.sim.spur) the bench finds lock at +6.53 ns (3.0 GHz) and +8.35 ns (3.1 GHz) and reads -43.83 and -41.74 dBc, so spur_dbc fails the row at fast too.

In the clean-clone CI of 4382648 the fault was caught at every corner: spur_dbc read from -43.97 to -41.74 dBc over tt, slow and fast, and the unfaulted figures did not move with the later first edge (-96.40, -108.13 and -95.63 dBc, schematic).
