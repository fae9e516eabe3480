Model against the whole transistor loop
=======================================

CI judges the loop on the specification's two runs: settling runs whose oscillator and divider are behavioural, and ten reference cycles of the whole transistor loop at each rate. The model is compared with both. This note records how the model starts from a whole-transistor run, what the bank switch does to the rate step, and how far the model follows the whole transistor loop at each corner.

The model's start in the first cycles
-------------------------------------

The model used to start one reference period before the first compared edge, from the transistor run's own filter state there, on the grounds that the pump is idle until the first PFD edge after the enable. On the ten whole-transistor cycles at tt it then ran about 1.2 MHz fast, and phase_step_pct against them came out at 24.9% and 28.0% for the two rates, where the settling runs gave 6.7%.

The cause is the first enabled cycle. The tank's start-up leaves vcp about 6.6 mV above ser at tt (the note Oscillator start-up charge on the loop filter). In the first cycle with the pump on, vcp drops by about 17 mV in the transistor run, more than that cycle's phase error gives, and the start-up offset goes with it. The model took the offset as charge on the shunt capacitance and kept it, so it ran fast from the first cycle on.

The model now starts 1 ns after the first compared edge, past that cycle's pump pulses, from the run's own vcp, ser and vtune there, and its first edge is the run's second. Against the same ten cycles at tt this gave 5.9% and 10.9% (offline, on the waveforms of a hand run). The settling runs start from a filter at the lock voltage with no start-up charge, and take the same start so that both comparisons are made alike.

=======  ==========================  ==========================  =================================
Corner   Against the settling runs   Against the ten cycles      Run
=======  ==========================  ==========================  =================================
tt       9.3%, 7.2%                   5.9%, 10.9%                    hand run of the loop bench, ``loop-tt``
slow     12.4%, 12.4%                 15.3%, 16.9%                  hand run of the loop bench, ``loop-slow``
fast     13.0%, 5.8%                 3.0%, 1.2%                  hand run of the loop bench, ``loop-fast``
=======  ==========================  ==========================  =================================

Each cell gives phase_step_pct for 3.0 and 3.1 GHz. The loop bench prints both comparisons and the worse of them as phase_step_pct.

The rate step on whole transistors
----------------------------------

At the rate write the bank moves to the new band, and the tank overshoots it before it settles. The bank-step bench (``stophop/bankstep.py``, the oscillator with its supply, bias, loads and a free loop filter) measures the offset from the settled frequency against time after the switch. At the step's bands and lock voltage it gave a largest offset of 78.1 MHz at tt (band 4 to 2 at 0.447 V), 100.6 MHz at slow (band 4 to 2 at 0.622 V) and 49.4 MHz at fast (band 5 to 3 at 0.518 V). The whole transistor rate step gives this table to the model.

The step of ``make loop-transistors`` on commit 4b827b9 ran with stophop_ctrl in the deck through d_cosim, warm-started, after a short run to the enable that set the filter start and the reference phase. It now starts from the calibrated preset as CI's step does (below, The step back to 3.0 GHz). A first try of the step from the calibrated preset alone, without that run, let the logic's reset band 0 drive the bank for the first 60 ns, where the held runs had the calibrated band, and at tt the loop reached the enable with a phase error of 1.9 ns. It then pumped vcp down to 0.08 V before the write, outside the model's tuning curves. CI's step from the preset (below, What CI runs) keeps the calibrated band on the bank from the start.

The hand runs of ``make loop-transistors`` on commit 4b827b9 compared each step over the 500 ns after the write (schematic, run folders ``loop-transistors-tt-en``, ``loop-transistors-slow-en`` and ``loop-transistors-fast-en``, the three corners sharing the machine). The behavioural step is CI's, from the clean-clone CI of 6c704ab.

=======  ========  =================  =====================  =========================================
Corner   Codes     Behavioural step   Whole transistor step  Whole transistor step in detail
=======  ========  =================  =====================  =========================================
tt       +31, -33  13.8%               18.2%                  1.65 MHz of 9.04 MHz, 110 ns after the write
slow     -9, +6    28.1%               24.2%                  1.37 MHz of 5.67 MHz, in the switch's cycle
fast     +68, -68  14.6%               14.1%                  2.50 MHz of 17.75 MHz, 110 ns after the write
=======  ========  =================  =====================  =========================================

Every whole transistor step now starts in lock, with the phase at +31, -104 and +31 ps at the enable and +26, -94 and +21 ps at the write. Before the PFD was held off by the pump enable, the steps at tt and fast lost lock at the enable and read 113.7% and 117.1% (the note PFD edge carried into the pump enable). At slow the largest difference falls in the bank switch's own cycle, where the tank overshoots the new band by up to 100.6 MHz and the model's table of that transient is coarser than the cycle. At tt and fast it falls in the second pulse.


The transient's cause lies in the bank switch (the note Rate-step agreement missed at the bank switch). A bit that turns on finds its switch's source and drain at vreg, held there through about 40 kohm while it was off, and the switch conducts only as those nodes discharge through that resistor, a time constant of about 10 ns. The trim's one code per direction can cancel the kick's frequency or its phase but not both. A small pull-down on each switch node, gated by the bit, would take those nodes to ground within a nanosecond at the cost of a little junction capacitance on the bank. That change to the oscillator moves every calibration and is not made yet.

make loop-transistors at three corners
--------------------------------------

``make loop-transistors`` on commit 4b827b9, with the PFD enable (the run folders above, 5259, 4441 and 5583 s of wall time and 8400, 7433 and 9038 s of CPU at tt, slow and fast with the three corners sharing the machine), gave the figures below. Each pair is for 3.0 and 3.1 GHz, and CI's figures beside them come from the clean-clone CI of 6c704ab.

=============================  ================  ================  ================  ==========================
Figure                         tt                slow              fast              CI (tt, slow, fast)
=============================  ================  ================  ================  ==========================
settle_ratio                   0.070, 0.106      0.050, 0.090      0.053, 0.126      0.060, 0.037 / 0.057, 0.047 / 0.029, 0.047
frequency error (ppm)          +16.0, +15.1      -10.6, -2.4       -9.7, -24.7       -8.1, -20.1 / -23.9, -20.7 / -18.0, -34.0
static offset (ps)             +7.4, +11.0       +4.8, +9.0        +5.1, +12.0       -6.1, -4.1 / +5.1, +4.1 / -3.3, +4.0
phase_step_pct, settling run   7.8%, 15.1%       16.3%, 17.9%      3.2%, 3.9%        9.0, 7.1 / 13.0, 13.1 / 13.0, 5.8
phase_step_pct, ten cycles     6.0%, 10.9%       15.9%, 17.2%      3.1%, 1.4%        the same decks
rate_step_pct                  18.2%             24.2%             14.1%             13.8, 28.1, 14.6% (behavioural step)
=============================  ================  ================  ================  ==========================

The lock rows hold on the whole transistor loop at every corner, with static offsets of +4.8 to +12.0 ps. The phase step agrees within 17.9% at every corner, against both the whole transistor settling run and the ten cycles. The rate step agrees within 20% at tt and fast and misses at slow with 24.2%, where, as in the behavioural step, the deck's own deviation after the switch is small (5.67 MHz against 9.04 and 17.75 MHz).

The step back to 3.0 GHz
------------------------

The step back from 3.1 to 3.0 GHz turns b1 off and b2 on at the bands that the loop bench calibrates (band 2 to 4 at tt and slow and 3 to 5 at fast before the bank cell's pull-downs, and 2 to 4 at tt with them). b2 is the largest bit and the slowest to connect. With the bank cell before its pull-downs, the design review's bank-switch runs (section Review at the acquisition and evidence repairs) gave the step back 561, 1007 and 332 ps of added output phase at tt, slow and fast, against 109, 239 and 42 ps for the step up. ``make loop-transistors`` runs both steps, each from its first rate's calibrated preset with the burst start of CI's step (below, What CI runs), and compares each over the 500 ns after its write.

=========================  ====================================  ====================================
                           Step up                               Step back
=========================  ====================================  ====================================
Deck starts from           3.0 GHz calibration's held run        3.1 GHz calibration's held run
Register writes            BANK30, BANK31, settings, CTRL 0x12   BANK30 (3.1 GHz band), BANK31, CTRL 0x13, BANK30, settings
Rate write                 CTRL 0x03                             CTRL 0x02
Code fired                 BOOST_UP                              BOOST_DN
Switch                     a rises                               a falls
Model's bank table         bank switch at the 3.0 GHz vlock      bank switch at the 3.1 GHz vlock
Boost turn-on              first pulses at the 3.0 GHz vlock     first pulses at the 3.1 GHz vlock
Deviation taken from       3.1 GHz                               3.0 GHz
Printed as                 rate_step_transistors_pct             rate_step_back_transistors_pct
=========================  ====================================  ====================================

Before its warm start the logic drives BANK30 onto the bank, whatever the rate, so the step back writes the 3.1 GHz band into BANK30 first and gives BANK30 its own band only once the warm start has selected 3.1 GHz. The settings are the boost codes, the pump current and the three pulse widths, as in the step up. The logic also keeps a low until its warm start is out, about 4 ns into the run, while the divider makes its first swallow within 4 ns of the start. The bench therefore holds a high until then, as it holds the bank pins until the first write is out. Both holds are checked in ngspice with the logic and its drivers (``tests/test_cosim.py``).

The bench prints rate_step_pct as the worse of the two steps. It also prints the model's own settling within 100 kHz after each step (model_settle_up_us and model_settle_back_us): the model locked at the first rate and stepped at the trimmed code, with that direction's bank table and boost turn-on, as the model bench runs settle_pulsed.

Both steps start from the preset because a 500 ns step from the preset runs about 560 ns of deck at ngspice's default truncation tolerance. The step with its start run took 4361 s of CPU at tt on commit 4b827b9, and the 200 ns steps below took about 1000 s each, so the two 500 ns steps from the preset should cost about 4000 s together. That is an estimate, because no 500 ns step from the preset has run to its end yet. The start run is no longer used and is gone from ``stophop.cosim``.

Steps with the bank cell's pull-downs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bank cell with pull-downs on its switch nodes came in at commit 342e48c. With it, ``make loop-transistors`` at tt on commit 3e91f9a (schematic, run folder ``loop-transistors-tt``) was stopped once its calibrations and block runs were done, because with the machine shared by several other benches its two 500 ns steps could not end in the time there was. Both steps then ran from those calibrations and block runs over the 200 ns after the write, as CI's step does, with each direction's bank table and each boost pulse at the code's DC current (a hand run of ``stophop.cosim.preset_step`` in the same folder, the two steps side by side). The calibration gave band 4 at 0.4615 V for 3.0 GHz and band 2 at 0.5253 V for 3.1 GHz, and the trim gave codes +42 and -43.

======================  ==============================  ==============================
Figure                  Step up                         Step back
======================  ==============================  ==============================
Bank switch (bench)     band 4 to 2 at 0.4615 V         band 2 to 4 at 0.5253 V
Largest table offset    108.3 MHz                       134.7 MHz
rate_step_pct, 200 ns   16.29%                          20.02%
Largest difference      1.52 of 9.34 MHz, 120 ns        1.92 of 9.57 MHz, 120 ns
Phase at the enable     -0.6 ps                         -0.7 ps
Phase at the write      +4.4 ps                         +3.5 ps
Model's own settling    0.420 us                        0.460 us
Deck CPU                998 s                           1021 s
======================  ==============================  ==============================

At slow the same was done on commit 70037fb (schematic, run folder ``loop-transistors-slow``, the bench's code as in 3e91f9a). The calibration gave band 4 at 0.6412 V and band 2 at 0.6506 V, and the trim gave codes +6 and -10.

======================  ==============================  ==============================
Figure                  Step up                         Step back
======================  ==============================  ==============================
Largest table offset    111.8 MHz                       246.9 MHz
rate_step_pct, 200 ns   62.59%                          70.07%
Largest difference      1.22 of 1.96 MHz, 10 ns         1.62 of 2.31 MHz, 10 ns
Phase at the enable     -0.7 ps                         -0.6 ps
Phase at the write      +6.1 ps                         +6.1 ps
Model's own settling    0.230 us                        0.280 us
Deck CPU                786 s                           801 s
======================  ==============================  ==============================

At slow both steps miss agreement_rate by far. The largest difference falls in the switch's own cycle, 10 ns after the write, where the bank table holds the transient, and the deck's own deviation after the switch is only about 2 MHz, because the small codes leave the frequency close to the target. The step back's bank table reaches 246.9 MHz against 111.8 MHz for the step up. A first try at slow over 100 ns failed in both directions, because the run ends before the second boost pulse and the pulse check refuses such a run.

Both steps start in lock at tt and slow, so the a and bank holds do their job. The step back misses the 20% of agreement_rate by 0.02 points. In both directions the largest difference falls 120 ns after the write, in the second boost pulse, as the step up's did at tt with the bank cell before its pull-downs, and not in the switch's own cycle. Its cause has not been looked into further. The model's settling is its own figure, the model locked at the first rate and stepped at the trimmed code with that direction's bank table and, in this hand run, each pulse at the code's DC current. No transistor run is long enough to check it. The table offset is the bank-switch bench's largest offset from the settled frequency after the switch.

CI's loop bench still runs the step up alone. A step back from the preset over 200 ns would add about 950 to 1150 s of CPU a corner (1021 and 801 s for the step and 131 and 146 s for its bank-switch deck at tt and slow above), to a bench whose decks took about 5100 s a corner in the clean-clone CI of 0912059 (the note Decks of the clean-clone CI, as it stood for commit 0912059).

What CI runs
------------

The whole transistor step of ``make loop-transistors`` repeats its start run's 190 ns before the 500 ns that it compares, and with the start run it took 4361, 3502 and 4522 s of CPU at tt, slow and fast on commit 4b827b9 while the three corners shared the machine, about an hour a corner in CI.

CI's loop bench runs a shorter whole transistor step instead, from the calibrated 3.0 GHz preset with no run before it (``stophop.cosim.preset_step``):

* The deck starts as the calibration's last held run did: the same filter state, band, tank kick and held divider, the pump enable from the bench at 30 ns and the preset off. The reference phase is the one that puts the first reference edge after the enable onto the divided edge of that held run.
* The logic needs 14 clock edges from reset to its warm start, 140 ns of the reference. Before the first reference edge the deck gives it 16 edges 0.4 ns apart on the reference pin, while the pump and the PFD are held off, so the warm start is done 6 ns into the run. The logic then drives the rate, bank, pump current and boost pins through the bench's drivers. Its bank reads 0 until its BANK30 write is out, about 3 ns into the run, and until then the bank pins take the same band from the bench.
* The rate write is sampled at the third reference edge after the enable, and the model is compared over the 200 ns from it, with the bank-step bench's transient (run beside the step) and each boost pulse at the code's DC current. The deck keeps ngspice's default truncation tolerance (the note Rate-step decks ran at a tighter truncation tolerance).

The 500 ns behavioural step starts the same way, with the reference phase from a held run of its own behavioural top, in place of the start run it had. That run had left the step 45 ps off at the enable at tt, and the preset start puts it within 5 ps there. rate_step_pct prints the worse of the two steps.

Hand runs of the loop bench as in commit 1a233f1 (before the bank table of the note Bank-step table out of phase in the switch cycle) started every step in lock:

=======  ========  ===========================  =============================  =====================================
Corner   Codes     Behavioural step, 500 ns     Whole transistor step, 200 ns  Phase at the enable and at the write
=======  ========  ===========================  =============================  =====================================
tt       +31, -33  15.56% (1.03 of 6.64 MHz)    19.14% (2.04 of 10.66 MHz)     -0.7 and +4.3 ps
slow     -9, +6    33.21% (0.36 of 1.09 MHz)    56.39% (2.44 of 4.32 MHz)      -0.7 and +6.0 ps
fast     +68, -68  15.96% (2.45 of 15.34 MHz)   11.54% (2.19 of 18.96 MHz)     -0.9 and -0.8 ps
=======  ========  ===========================  =============================  =====================================

Each cell gives rate_step_pct with the largest difference and the deck's deviation after the switch (run folders ``loop-tt2``, ``loop-slow`` and ``loop-fast``, schematic, with two or three benches sharing the machine). The phase column is the whole transistor step's. The whole transistor step took 775, 995 and 1059 s of CPU.

With the bank table of the note Bank-step table out of phase in the switch cycle, the whole transistor step read 13.05% at tt and 28.48% at slow (hand runs ``loop-tt-table`` and ``loop-slow-table``, schematic, the two sharing the machine), and the behavioural step was unchanged. At slow both steps still miss, the behavioural one because the deck's own deviation after the switch is only 1.09 MHz, and the whole transistor one in the switch's own cycle (the attempt record Rate-step agreement, attempt 6).

The clean-clone CI of 0912059 gave the hand runs' figures to the printed digit at tt and slow, and 11.43% at fast where the hand run had the old table: the whole transistor step 13.05, 28.48 and 11.43% at tt, slow and fast (1.39 of 10.66 MHz, 1.23 of 4.32 MHz and 2.17 of 18.96 MHz), and the behavioural step 15.56, 33.21 and 15.96%, with every step within 6 ps of zero phase error at the enable and at the write. The whole transistor step took 1741, 1730 and 1430 s of CPU there, with the machine fully loaded (the note CPU time of the transistor loop).
