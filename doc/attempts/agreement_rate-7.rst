Rate-step agreement, attempt 7: the boost's turn-on on the drawn pump
=====================================================================

With the models configuration on the drawn pump's extraction, the loop bench at tt (``signoff sim signoff/stophop.toml loop --corner tt`` on commit e84e6f1, extracted pump, folder ``build/ref/loop-extracted/spec/loop/tt``) gave rate_step_blocks_pct 23.32% and rate_step_preset_pct 26.81%.
On the pump's schematic the clean-clone CI of 4382648 had given 14.01% and 16.23% at tt (folder ``build/ref/loop-schematic-tt``).
Both runs trimmed to the same codes (+42, -44) and bands (4 and 2), and the model's trace is almost the same in both.
The transistor trace with the extracted pump runs up to 1.04 MHz higher than on the schematic from the boost gap to the end of the second pulse, so the largest difference of the 200 ns step grows from 1.44 to 2.44 MHz, 120 ns after the write.

CI's steps run the model's boost pulses at the code's DC current.
On the extraction the boost reaches 90% in 1.40 ns against 0.44 ns on the schematic (the note Simulating the drawn pump), so the turn-on was the first suspect.

Change
------

None in the project.
We replayed both saved folders with the loop bench's own functions (``block_measurements``, ``calibrate``, ``step_setup``, ``bank_switch`` and ``stophop.cosim.preset_step``), reading each saved deck's output and data instead of running it.
Both replays gave the saved figures to the printed digit.
The boost's turn-on was then measured as ``step_model`` measures it, with ``stophop.bankstep.measure_rise`` at code 42 on each folder's own netlist, the first pulses held at 0.4611 V and the second at 0.5249 V, and both steps' models took it.
As in CI, only the preset step's model takes the bank-switch table.

Runs
----

All at tt. The transistor traces are the saved ones, and the model is the replay's (hand runs in ``build/turnon/ext`` on the extracted pump and ``build/turnon/sch`` on the schematic, with the code of commit e84e6f1).
Each cell gives rate_step_pct with the largest difference and its time after the write.

=============================================  ===================================  ===================================
Model                                          Preset step, 200 ns                  Behavioural step, 500 ns
=============================================  ===================================  ===================================
schematic pump, DC boost (CI 4382648)          16.23% (1.44 of 8.85 MHz, 120 ns)    14.01% (1.26 of 8.97 MHz, 100 ns)
schematic pump, measured turn-on               15.88% (1.41 MHz, 120 ns)            14.44% (1.29 MHz, 100 ns)
extracted pump, DC boost (saved run)           26.81% (2.44 of 9.11 MHz, 120 ns)    23.32% (2.16 of 9.27 MHz, 120 ns)
extracted pump, measured turn-on               25.97% (2.37 MHz, 120 ns)            22.49% (2.09 MHz, 120 ns)
extracted pump, turn-on of each leg (scratch)  18.62% (1.70 MHz, 120 ns)            18.09% (1.68 MHz, 100 ns)
schematic pump, turn-on of each leg (scratch)  15.24% (1.35 MHz, 120 ns)            14.43% (1.29 MHz, 100 ns)
=============================================  ===================================  ===================================

The four turn-on decks took 283 s of ngspice analysis time on the extracted pump and 455 s on the schematic, with the machine loaded about seven times over.

The vcp leg of the sink
-----------------------

The turn-on decks record the ser leg and the whole current into vcp, so the vcp leg is their difference.
The model scales both legs with one share, which ``measure_rise`` takes from the ser leg.
The table gives the charge that each leg loses against its DC current over the pulse, for the step's two pulses (extracted pump in ``build/turnon/ext``, schematic in ``build/turnon/sch``).

===================================  ===============  ===============  ===============  ===============
Pulse                                ser, extracted   ser, schematic   vcp, extracted   vcp, schematic
===================================  ===============  ===============  ===============  ===============
bup from idle, 0.4611 V, 80 ns       63.5 fC          21.7 fC          5.2 fC           1.8 fC
bdn after bup, 0.5249 V, 30 ns       55.6 fC          19.9 fC          19.4 fC          2.6 fC
===================================  ===============  ===============  ===============  ===============

On the extraction the sink's ser leg starts about 1 ns late and then overshoots to 1.17 of its DC current, so it loses about 0.9 ns of current, and the model takes that.
The sink's vcp leg, 4.03 uA at DC, first runs the wrong way, up to 4 uA into vcp in its second nanosecond, and passes 0.9 of its DC current only after 4 ns.
It loses 19.4 fC, 4.8 ns of its current, where the model's ser-leg table gives it about 1 ns.
The source's vcp leg sags to 0.94 of its DC current over its first 10 ns as well, but loses only 5.2 fC.
Which node of the drawn DAC holds the vcp leg back was not probed.

The saved loop traces show the same thing.
With the charge into each filter node taken from the filter's own equations, the extracted pump's first cycle of the second pulse (110 ns after the write) takes 11.4 fC out of vcp against 28.4 fC on the schematic, and the next two cycles 5.4 and 3.3 fC less.
At 120 ns after the write vcp then stands 6.2 mV higher and vtune 6.0 mV higher on the extraction, while ser is within 0.2 mV of the schematic's.
At the band's 174 MHz/V near that voltage (held runs of the saved calibration) that vtune is worth 1.0 MHz, the extra overshoot.

With a table of its own for the vcp leg, from the same decks, the model on the extraction comes to 18.62% and 18.09% (``build/turnon/vcp_experiment.py``, a scratch copy of the model's boost currents, not kept).

What remains
------------

With both legs' turn-on in the model, the extracted step still differs by 0.35 MHz more than the schematic's.
That difference builds up over the first pulse and the gap, from 40 to 100 ns after the write, where the extracted transistor trace climbs 0.4 MHz against the schematic's and the model's does not move.
From 50 ns after the write on, at the same phase error (within 1.1 ps), the extracted pump's PFD events put 0.2 to 3.8 fC more into vcp than the schematic's, mostly growing from cycle to cycle, for example 20.3 fC against 18.6 fC at 76 ps, 90 ns after the write.
About 0.2 uA more on average holds vcp about 2.5 mV further above ser through R1, and the traces show 2.5 mV more at 100 ns after the write, worth about 0.4 MHz.
With both legs' turn-on and 2 fC more at every event (the up width 20.6 ps wider), the extracted figures come to 15.33% and 14.99%.
A constant excess of that size would also shift the static offset by about 20 ps, while the settling runs moved by 3 to 4 ps (-8.26 against -5.17 ps at 3.0 GHz and -6.36 against -2.71 ps at 3.1 GHz), so the excess is not constant and its cause was not found.
The model's charge widths come from the fit's PFD deck at coincident edges, with the filter preset at vmid and the boost idle, where the two netlists differ by 0.3 fC an event.

The boost's turn-off tail is larger on the extraction (13.3 fC into ser in the 15 ns after the source pulse, against 8.2 fC), but 13 fC on C1 is worth about 0.05 MHz.

Outcome
-------

The turn-on that ``step_model`` measures moves the extracted figures by less than a point (26.81 to 25.97% and 23.32 to 22.49%), so CI's loop bench still runs its steps' model at the code's DC current.
The extra overshoot comes mostly from the sink's vcp leg.
On the drawn pump that leg starts the wrong way and takes about 4 ns to reach its current, which the one table shared by both legs cannot carry.
The row stays missed at tt on the extraction, at 26.81%.
The next steps are to give the model one turn-on table per leg, from the decks that ``measure_rise`` already runs, with those decks back in CI's loop bench, and to measure the drawn pump's event charge away from coincident edges and with the boost on.
