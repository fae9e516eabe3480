Bank tables for each direction
==============================

A bank switch does not move the oscillator straight to its new band.
The bit that turns off lets go at once, and the bit that turns on connects its capacitor over some nanoseconds, so for a while the tank runs above the new band and the loop is left with a phase kick.
The loop model adds this transient to the new band's curve as a table of frequency offset against time after the switch, measured by the bank-step bench (``stophop/bankstep.py``, the note Bank-step table out of phase in the switch cycle).
The two directions of the rate step switch different bits, so their transients differ.
From band 4 to band 2 (3.0 to 3.1 GHz at typical) b2 turns off and b1 turns on, and on the way back b2 is the bit that turns on, which is the largest and slowest.

Model
-----

``Params.bank_step`` holds either one table, which serves every band change as before, or a dict with one table under ``"up"`` (to a band of higher frequency) and one under ``"down"``.
``model.check`` refuses a dict with any other keys or a garbled table.
At each band change the loop reads the direction from the two bands' curves at the present vtune and applies that direction's table.
The loop bench still passes its single table of the step up, which now means that table for both directions, as it did before.

A cold start also begins with a band change.
The search leaves the bank at its last code, 7, and the sequencer loads the rate's own code in the same cycle as it releases preset, so ``Params.band_before`` gives a loop a band to change from at time zero.
The fit keeps the curves of the chosen bands only, so a change from a band without a curve takes its direction from the codes (a higher code is a lower band).
From code 7 every change is upward and only turns bits off, while the measured step up also turns one on, so the cold start takes the step up's table as the nearest measured one and not as that change's own transient.

Model bench
-----------

The model bench (``benches/model.py``) now runs both bank steps at its corner once the fit has given the bands and their lock voltages: the step up from the 3.0 GHz band to the 3.1 GHz band with the filter at the 3.0 GHz lock voltage, and the step back from the 3.1 GHz lock voltage.
The two decks run side by side beside the pushing decks, each in a folder of its own (``bank_up``, ``bank_down``) because the bench writes one data file name, and their decks are added to the run's deck record.
The bench prints each table's frequency before the switch, its settled frequency and vtune, and its largest offset, and gives both tables to the plain steps, the trim, the pulsed steps and the cold start.

Figures
-------

All figures below are from the model on each corner's own block benches (schematic), hand runs of ``make model CORNER=...``.
The runs with the bank cell of 6d760e4 are ``build/hand/model-tt-oldbank`` (commit 0dabffb).
The runs with the bank cell that pulls the switch nodes down (342e48c, merged) are ``build/hand/model-tt-newbank`` (commit 5d9d8b2) and ``build/hand/model-slow`` (commit fce00ae).
The run at fast with the new cell (``build/hand/model-fast``, commit fce00ae) was stopped during its bank steps, so it has no step, trim or cold start figures. Its fit gave bandwidth 0.889 to 1.073 MHz and phase margin 60.08 to 60.69° over the six points, bands 5 and 3.
The model bench was not run at slow and fast with the old bank cell.
At every corner the steps ran between band 4 (3.0 GHz) and band 2 (3.1 GHz).
The table phase is the table's integral divided by the settled frequency, the phase that the transient adds at the output; for the two tt runs it was computed afterwards from each run's own ``bankstep.dat``, because the bench printed it only from fce00ae on.

=====================================  ============  ============  ============
Figure                                 tt, old bank  tt, new bank  slow, new
=====================================  ============  ============  ============
bank step up, largest offset (MHz)     +82.8         −107.1        −118.2
bank step up, table phase (ps)         +78.6         −11.3         −16.8
bank step down, largest offset (MHz)   +187.5        +125.2        +272.6
bank step down, table phase (ps)       +606.4        +6.9          +16.3
settle_fallback up (µs)                1.950         2.050         1.070
settle_fallback down (µs)              1.630         2.050         1.040
trim codes up, down                    +31, −30      +41, −43      +5, −8
settle_pulsed up (µs)                  0.920         0.410         0.260
settle_pulsed down (µs)                1.360         0.470         0.280
phase after the pulses up (ps)         −62.6         −26.7         +6.5
phase after the pulses down (ps)       −288.0        +32.3         −17.0
cold_start, worst case (µs)            2.880         2.880         3.390
bandwidth at the lock voltages (MHz)   1.098, 1.080  1.101, 1.069  0.934, 0.929
phase_margin, lowest (deg)             60.39         60.33         58.76
=====================================  ============  ============  ============

With the new cell the largest offset is the jump itself, within the first 0.5 ns after the switch, and from 2 ns on the table stays within 3 MHz of the new band (1.2 to 2.6 MHz at tt and slow), so each table adds under 20 ps.
With the old cell the step back added about 0.6 ns, which the trim's one code cannot cancel together with the frequency step: at tt its pulsed step back settled in 1.36 µs and left −288 ps after the pulses.
No trim fell back in these runs, and every trim converged in both directions.
At slow both lock voltages sit near 0.65 V, so vtune moves by 8 mV in the step and the bank does almost all of it, which is why the codes are small there.
The specification's rows settle_pulsed (at most 2 µs), settle_fallback (at most 10 µs), bandwidth (0.75 to 1.25 MHz over the six points) and phase_margin (at least 50°) are met in every run above.
The stretch goal of 1 µs for settle_pulsed is missed by the step back at tt with the old cell (1.36 µs) and met in the runs with the new one.

``tests/test_model.py`` steps a loop each way with unequal tables in both orders, starts a loop with a change from a band with and without a curve, and refuses garbled tables.
``tests/test_trim.py`` checks that the plain rate step each way moves the switch cycle by its own table.
