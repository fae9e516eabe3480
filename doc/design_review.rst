Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had only the specification and the plan, working concrete cases by hand. A second reading of the plan and the specification added cases 12 to 15, and the review of release 0.1's netlists and runs added cases 16 to 28. Case 29 was found while the logic was built, cases 30 to 33 when CI of release 0.2 ran past its time, case 34 when the divider's share of the supply jitter was split by block, cases 35 and 36 while the blocks were mended at the crossings, and case 37 when the rate step was compared with the model. The review of release 0.2 found cases 40 to 47, case 48 was found when the whole transistor rate step ran, and cases 49 and 50 when that step went into CI. Each row gives the failing case, its severity, what was changed and where it is tested. A test marked with a release is not built yet, and its part stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The two boost codes always have opposite signs. A rule that moves a code toward zero on a positive residual count makes a negative code that overshoots grow, run to its end and set fallback, so pulsed settling falls back to about 2.4 us.
     - serious
     - The trim moves a code by ``-sign(early - late)`` whatever the sign of the code.
     - Logic bench case ``negative_code_each_way``.
   * - 2
     - The 140 ns of pulses need up to a band step of charge at slow. A 7-bit DAC of 190 uA and a trim that climbs one LSB a step from zero cannot reach the code within 64 steps, so fallback is set.
     - serious
     - 8-bit boost DAC at 1.6 uA per LSB (408 uA). Each code is seeded from the difference of the two search counts times SEED, and the 64 steps count from the seed.
     - The pump bench measures the DAC (``benches/hand/pump.sp``). The model bench trims from the search's seed at every corner, and logic bench case ``seed_near_trim`` checks that the seed lands within 20% of the trimmed code.
   * - 3
     - Bands 45 MHz apart and 65 MHz wide overlap by 8 to 18 MHz at slow, below the 20 MHz of the specification.
     - serious
     - The 3-bit bank stays and the band width grows (160 MHz/V, 42 MHz steps, 80 MHz bands).
     - ``vco`` bench at every corner (range_low, range_high, band_overlap).
   * - 4
     - The shunt capacitance left out C3 and the varactor load, so phase margin fell to 49 to 50 degrees at slow and the bandwidth to 0.748 MHz.
     - serious
     - C1 = 54 pF, R1 = 12.5 kohm, C2 = 2.5 pF, R3 = 5 kohm, C3 = 0.3 pF. Icp follows 1/R of the rppd.
     - ``benches/hand/loop_ac.sp`` on the kit filter at each corner's passives. The model bench at every corner (bandwidth, phase_margin), and the margin bench, the same fit and loop gain alone, at every corner (own row fit_margin). Planted fault ``zero_resistor`` halves R1 and must fail fit_margin.
   * - 5
     - vreg = 1.0 V with 140 mV of dropout leaves no headroom at 1.14 V, so a 10 mV ripple drops the LDO out of regulation.
     - serious
     - vreg = 0.95 V, dropout at most 100 mV at ss, 105 C and 6 mA. PSRR is stated at 1.13 V.
     - ``benches/hand/ldo.sp`` at every corner (dropout 83 mV at ss, 105 C and 6 mA). The pushing gains of the model bench.
   * - 6
     - Above the corner of the varactor bias network, about 0.75 of the vreg ripple appears across the varactors. A DC pushing bench cannot see it.
     - serious
     - Varactor bias resistor about 15 kohm with a coupling corner above 10 MHz. The pushing bench is swept from 0.1 to 10 MHz.
     - Model bench (supply_jitter, varactor path), with the 10 MHz transient check and ``make pushing-sweep``.
   * - 7
     - vvar taken from a plain constant-gm core on vdd moves by 0.6 mV for 10 mV of supply, about 9.5 ps peak to peak of jitter.
     - serious
     - vvar comes from a vss-referenced branch through an RC low-pass below 100 kHz with at least 40 dB of rejection at 0.7 MHz. The ripple goes on the whole vdd.
     - ``benches/hand/bias.sp`` (vvar rejection). The model bench's pushing on the whole vdd gives 1.6 to 1.7 ps from the varactor bias path.
   * - 8
     - A rate write during the band search stores the 3.1 GHz code for 3.0 GHz, and the loop never locks. A write inside a trim window charges the new transient to the old code.
     - serious
     - A rate write waits for search_done and for the end of any pulse or trim window. Only the sequencer drives a and the bank during the search. Loss of lock restarts the search.
     - Logic bench cases ``rate_write_during_search``, ``rate_write_during_trim_window`` and ``rate_write_while_unlocked``.
   * - 9
     - A transistor loop started from vmid is up to 24 MHz off and has not locked after 50 reference cycles.
     - serious
     - The loop bench first picks the band nearest the target at vmid, as the search does, and reads the lock voltage from held runs of the same netlist at that corner. ser starts within 0.5 mV of it where three held runs allow, and always within 5 mV, and the run prints that offset (start_offset_mv). The oscillator's start-up charge on vtune is allowed for (the note Oscillator start-up charge on the loop filter).
     - ``loop`` bench at every corner (lock_typical, lock_corners, lock_freq_typical, lock_freq_corners).
   * - 10
     - Sampling div in the logic's clock tree shifts the trimmed code by one LSB for each 13 ps of skew.
     - minor
     - A sampling flip-flop at the PFD inputs gives early to the logic.
     - ``pfd`` bench, row early_offset (at most 5 ps).
   * - 11
     - The CPU time of the transistor runs was not budgeted, and a 2 us rate step on transistors would take 20 to 40 minutes a corner.
     - minor
     - The first loop run was timed before the others were planned. KLU cuts the transistor run by a third. Agreement runs will compare the first 1 us after each step.
     - CPU times in the note CPU time of the transistor loop.
   * - 12
     - A bank code stored at one end of the temperature range may leave too little of the tuning window for drift to the other end, so the loop leaves the range where Kvco and pump matching hold.
     - serious
     - Measured rather than fixed. At typical process the codes found at -40 C and at 105 C are the same, and the lock voltage moves by about 30 mV over the range, leaving at least 0.14 V of window (the note Lock voltage drift over temperature at a fixed bank code). No compensation was added.
     - Hand run of the vco decks at -40 C and 105 C. The process corners are not run yet and stand in ``signoff/pending``.
   * - 13
     - A VCO stuck 2.5 MHz off frequency reads 1023 or 1024 in every window, so loss of lock is never declared while the loop slips a cycle every 12 us.
     - serious
     - The lock detector keeps a running count difference across windows and declares loss when it moves by two from its value at lock.
     - Logic bench case ``loss_at_range_end``.
   * - 14
     - Dividing the rate-step error by the whole 100 MHz excursion lets a model with half the boost charge pass agreement_rate at about 11%.
     - serious
     - The rate-step error is divided by the transistor run's largest deviation from the new target after the bank has switched.
     - ``loop`` bench (agreement_rate), whose rate step is listed as unmet in ``signoff/pending``.
   * - 15
     - With one shared reversal counter, alternating up and down steps with a dead boost current look like four reversals and report convergence.
     - serious
     - Sign, reversal count and step count are kept for each direction, and trim_converged needs both.
     - Logic bench case ``boost_dead``.
   * - 16
     - The lock runs did not end at zero phase error (+13.8 ps at typical and 3.0 GHz, +40 ps and still falling at slow), so settle_ratio mixed a tail with an offset.
     - serious
     - A short bench of PFD, pump and filter in lock finds the phase of zero net charge: -3.5, -5.5 and -1.4 ps at tt, slow and fast, and charge accounting in the typical loop agrees within 3 ps. No offset of the size seen sits in the PFD or pump, so neither was changed for it. The end phase of a 50-cycle run is the tail of the zero. The loop bench prints static_offset_ps with its slope for each rate, held to 60 ps either way by the own row static_offset, which keeps the reference spur under the plan's -70 dBc.
     - ``pfd`` bench at every corner (static offset, the note Static phase offset of PFD and pump) and ``loop`` bench (static_offset).
   * - 17
     - The replica amplifier's PMOS pair ended near 0.6 V at slow, so the pump mismatch reached -7.8% at 0.80 V and 200 uA.
     - serious
     - Complementary input pair, and a replica of half the pump at every code gated by the code alone.
     - ``pump`` bench at every corner, own row pump_match (0.25, 2.58 and 0.09% at tt, slow and fast).
   * - 18
     - The VCO tail mirrored the bias block's noise 88 times.
     - serious
     - 80 kohm rppd and 20 pF MIM on the tail gate (about 90 kHz). The tail current noise above 1 MHz falls 7 to 12 times.
     - ``.noise`` of the tail current in ``benches/hand/vco_tune.sp`` before and after (the note VCO tail gate filter). The jitter estimate comes with release 0.4.
   * - 19
     - Pulse widths of 8, 1 and 3 cycles ignore the lag of R3 into C3, so the pulses leave phase that the trim cannot remove.
     - serious
     - With the pump held off the model confirms the condition with the lag: 8, 2, 3 leaves 5 and 27 ps and 8, 1, 3 leaves 48 and 70 ps. With the pump running through the pulses 8, 2, 3 shows no advantage at the trimmed codes. The release keeps 8, 2, 3.
     - the note Pulse widths checked on the loop model (nominal model). The model bench prints the phase left after the pulses at every corner.
   * - 20
     - A residual count of exactly 0 never reverses, so the trim runs to 64 steps and falls back.
     - serious
     - A count within two of zero is taken as converged for that direction and stops its step counter.
     - Logic bench case ``dead_band``.
   * - 21
     - The early sampler reads the lock's static offset every cycle, so the trim parks the code 2 to 3 LSB off.
     - serious
     - The trim subtracts a 32-cycle baseline taken just before the rate write. See case 29 for a saturated baseline.
     - Logic bench case ``static_offset`` and the model bench's settle_pulsed at every corner.
   * - 22
     - A transistor rate step that starts the logic from reset needs 174 us of search.
     - serious
     - warm_start in CTRL loads the bank and boost codes from the registers, sets search_done, releases preset and enables the pump half a period after the next edge.
     - Logic bench case ``warm_start``, the reset test, and the transistor rate step of the ``loop`` bench, which warm-starts the real logic through d_cosim.
   * - 23
     - A transient pushing sweep from 0.1 to 10 MHz would take hours a point and push CI past 120 minutes.
     - serious
     - Pushing is taken as quasi-static gains times the .ac transfer from vdd to each node. One 10 MHz sine on transistors checks it (measured over predicted 0.80, 0.69 and 1.09 at tt, slow and fast). The full sweep is ``make pushing-sweep``.
     - Model bench (supply_jitter). ``make pushing-sweep`` at tt: 0.83, 0.91 and 1.07 of the prediction at 10, 3.16 and 1 MHz, the lower points not run (the note Transient pushing sweep).
   * - 24
     - The gain spread fills the bandwidth window if a rate locks near 0.75 V.
     - minor
     - The model bench reports bandwidth and phase margin at each rate's lock voltage and at the ends of the lock range that the search allows.
     - Model bench at every corner (bandwidth, phase_margin).
   * - 25
     - A model started at its own lock voltage can miss agreement_phase whatever its quality.
     - minor
     - The model starts from the transistor run's own vcp, ser and vtune at the enable and its first measured phase error.
     - ``loop`` bench (agreement_phase).
   * - 26
     - vvar alone was estimated at 1.8 ps of the 2 ps supply budget.
     - minor
     - Each path is reported. The largest is the divider and PFD delay on the raw vdd (8 to 26 ps), not vvar (1.6 to 1.7 ps).
     - Model bench (supply_jitter by path). The row is not met and stands in ``signoff/pending``.
   * - 27
     - The bank's span missed range_low at ss, bcs, -40 C (2.9955 GHz) and came within 6.5 MHz of range_high at ff, wcs, 105 C.
     - serious
     - Most of the fixed capacitance is gate oxide, AC-coupled to the tank and biased from a node of its own (vfix, vvar through 40 kohm with 40 pF to vss), so the gates' charge at start-up comes from the local capacitor and vvar stays still. The bank's steps are about 44 MHz. range_low is 2.967 GHz at ss, bcs, -40 C and range_high 3.134 GHz at ff, wcs, 105 C, with at least 28.6 MHz of overlap at every corner and crossing (vco bench, schematic). A first version biased the gates from vvar directly and was withdrawn (the note VCO fixed capacitance on vvar, withdrawn).
     - ``vco`` bench at every corner and the crossings configuration ``signoff/crossings.toml``. A held start-up run at slow drifts by 1.07 MHz, against 2.05 MHz with release 0.1's capacitance.
   * - 28
     - The LDO's PSRR (27 to 30 dB at slow) and the tank's pushing against vreg (-70 to -76 MHz/V) left about 3.5 ps of supply jitter from that path alone.
     - serious
     - The LDO drives its pass gate through a cascoded replica of the pass device, so the gate follows vdd by (1 + gds/gm) of that device at every corner. The worst rejection from 0.1 to 10 MHz is 44.6 dB (slow, 10 MHz) and at least 47.0 dB at tt, fast and the four crossings, with at most 50 mV of dropout and at least 75 degrees of margin. The gate-oxide fixed capacitance no longer sits at vreg (case 27), so the tank pushes at -6.7 MHz/V against vreg at tt (-5.9 at slow, -8.3 at fast).
     - ``benches/hand/ldo.sp`` at every corner and crossing, and the model bench's supply_jitter by path.
   * - 29
     - In a noiseless loop the early sampler reads the same way every cycle, so a saturated baseline minus a saturated window gives 0 and the trim stops at the seed, up to 1.4 us from the best settling.
     - serious
     - A baseline of all early or all late holds no measure of the offset, so the window after the pulses then counts on its own against half the window. The logic and the model's trim share the rule.
     - Logic bench cases ``trim_converges`` and ``static_offset``, and ``tests/test_trim.py``.
   * - 30
     - The whole CI ran past its two hours. The loop bench ran the whole transistor loop for its settling runs and its rate step (55 minutes a corner at tt, the rate step alone 40), and the model bench ran six times at about 23 minutes.
     - serious
     - The specification's two runs replace the closed transistor loop: settling runs and the rate step with the behavioural oscillator and divider fitted to the corner's transistor calibration, and ten reference cycles of the whole transistor loop started in lock. The model bench keeps its figures at a third of its CPU time. The whole transistor loop stays as ``make loop-transistors``.
     - ``loop`` bench at every corner, with the own rows divide_count and correction on the ten transistor cycles. CI time in the README.
   * - 31
     - A behavioural div edge made by a source between time points reached the PFD up to 0.33 ps late at a 20 ps step.
     - minor
     - A train of breakpoints is laid over each div edge.
     - ``tests/test_behave.py::test_edges_hold_at_a_coarse_time_step``.
   * - 32
     - The count's end held on an analog latch drifted by 3e-6 cycles a count under trap integration.
     - minor
     - The count's end is kept in event-driven real nodes, which add 30 or 31 exactly.
     - ``tests/test_behave.py::test_period_is_n_over_f``.
   * - 33
     - The model drove its pump for the PFD's logic widths, 263 ps up and 360 ps down at tt, so it settled about 130 ps from the transistors, whose switches give nearly equal charges.
     - serious
     - The fit reads the pump's charge a cycle at coincident edges and gives the model widths that deliver it.
     - ``loop`` bench (agreement_phase) and ``tests/test_fit.py`` (cycle_charge, charge_widths).
   * - 34
     - The divider's feedback edge, less the PFD's reference path, moves by -641 ps/V at typical (-1055 at slow), three quarters of it in the prescaler's CMOS stages, and gives most of the supply jitter.
     - serious
     - Not fixed. A replica of eight CMOS stages in the PFD's reference path cancels the slope at every corner (+52, -55 and +108 ps/V) but moves the lock point at the pins by 0.34 to 0.68 ns, so it was not kept. A regulated 1.04 V rail for the prescaler and counter cut the slope to +59, +84 and +45 ps/V, but rejects only 24 dB at 10 MHz at slow, and the oscillator's own vdd path still gives 6.6 ps at slow, so it is not in the top level (the attempt records for supply_jitter).
     - ``make divider-split`` and the model bench's supply_jitter by path. The row stands in ``signoff/pending``.
   * - 35
     - At the crossings the bias cell's diode-stack references ran from 0.345 to 0.627 V (vref) and the vvar follower lost its headroom at ss and -40 C (1.5 dB of rejection). Icp times R1 moved by 86% per volt of vdd, which pushed the bandwidth at fast over its row.
     - serious
     - A current-mode bandgap on the kit's HBT sets vref, the vvar target and the pump reference. vref holds 0.499 to 0.507 V and vvar 0.879 to 0.889 V at every corner and crossing, and Icp times R1 moves by 0.35% per volt.
     - ``benches/hand/bias.sp`` at every corner and crossing, and the model bench (bandwidth).
   * - 36
     - With the bandgap bias, the replica-driven regulator and the AC-coupled fixed capacitance, the loop decks found no operating point: at typical the tank kick held vreg 6 mV below the regulator's level, and at fast no hint set reached the divider's solution.
     - serious
     - The tank kick is a swing either side of vreg of the typical operating point, and every transistor deck holds the prescaler's and counter's nodes at that operating point until its first time step (the notes Tank kick off the regulator's level and Operating point of the whole loop at the fast corner).
     - ``loop`` bench at every corner, ``tests/test_cosim.py`` (operating_start, kick_terms, initial_lines).
   * - 37
     - The boost DAC passed no current for 20 to 37 ns after a pulse started from idle at code 39, and nothing within 80 ns at code 8, because its masters had to recharge the wide leg gates from the code's own current. The two pulses lost different shares, so the two-pulse charge ratio was off whatever the code.
     - serious
     - A current-steering DAC whose legs run all the time and switch between the filter and a dump. It holds 90% of its DC current from 0.35 to 0.60 ns after the pulse's edge at tt, slow and fast, for about 1 mA more standing current. The model's boost table is summed from each bit alone, checked at codes 85, 170 and 255 (the note Boost DAC turn-on).
     - ``pump`` bench (own row boost_turn_on) and ``tests/test_fit.py`` (boost_currents).
   * - 38
     - With the steering DAC in the pump, the divider pushing deck found no operating point at fast, and the model bench stopped there instead of taking its bias stand-in, because ngspice exits 0 after a failed transient operating point inside a .control block and the bench named the failure by its log line.
     - serious
     - A failed transient operating point is named so at either exit code, and the divider deck tries its own operating point, then its typical solution with the divider held, then the stand-in (the note Divider pushing deck at fast: the stand-in never ran).
     - ``model`` bench at fast, ``tests/test_bench.py`` (failure, operating_voltages) and ``tests/test_pushing.py`` (the divider starts).
   * - 39
     - Every ngspice run of the benches had a limit in seconds of wall time. On a loaded machine the model bench's divider pushing deck ran past its 1200 s at tt and slow, and the model rows and the planted fault zero_resistor got no value, in a CI run whose benches had passed before.
     - serious
     - Every analysis of a deck stops after a count of accepted points, ten times what its longest transient takes at its largest step and at least 10,000, and a run stopped so fails by name (the note Deck limits in seconds on a loaded machine).
     - ``model`` bench at tt, ``tests/test_bench.py`` (point_limit, limited, failure, a real ngspice run that meets its limit).
   * - 40
     - The PFD's edge flop gave y = NAND(x, clk), so an output fell with its input. div is high for 3.3 ns and ref for 5 ns, so beyond those phase errors the detector pumped the wrong way, and over a slip the mean was up whichever way the frequency was off. A VCO left fast by the search beyond the lock-in range was pushed further up. Every loop deck started within 100 ps of lock and the model's PFD was ideal, so no row saw it.
     - serious
     - An edge flop whose output holds until reset, the fourth of the holding flops tried (the attempt records PFD holding flop 1 to 4). Reset only pulls the output up, so an edge arriving during reset waits and sets it as reset ends, and an edge on a set output is dropped when the other side is idle and held when the other edge is in (the note PFD sign over the whole period). Each flop starts in reset, and the loop decks take their operating start from a transient's initial solution, where that start acts (the note PFD operating point half set). The reset delay stays above 150 ps at every corner. The model's detector follows the same rules, with the race between the two decisions measured by the PFD bench (the note Model's PFD against the transistors over the whole period).
     - ``pfd`` bench at every corner, own rows pfd_wrong_sign, pfd_slip_sign, pfd_model and pfd_race_state (div slipping 1 and 3.2 MHz fast and slow, the model's detector on the same edges, with the race and the held edge's set delay measured from the wrap's state). Loop bench (the ten whole-transistor cycles at 3.1 GHz start with dn set). Planted fault ``pfd_release`` puts release 0.2's flop back and must fail pfd_wrong_sign. The model bench's cold start at every corner (own row cold_start). ``tests/test_slip.py``, ``tests/test_pfd_bench.py`` (the rows printed when the race runs miss the wrap's state), ``tests/test_model.py`` (detector_net_times) and ``tests/test_bench.py`` (initial_solution).
   * - 41
     - In RUN the logic waited for lock with no time-out, and a failed search also went to RUN, so a loop that never acquired sat unlocked with the pump on and only locked = 0 to show it.
     - serious
     - After 16 windows in RUN without lock the logic sets the sticky STATUS bit timeout and searches again, as after a loss of lock. A failed search is flagged in search_fail, runs on its best code and is caught by the same time-out.
     - Logic bench cases ``lock_timeout_out_of_reach`` (a plant no band reaches), ``worst_residual_fast_3000`` and ``worst_residual_slow_3100`` (cold starts from each side of the search's worst residual), and the Icarus reset test through a time-out.
   * - 42
     - agreement_rate compared the model with a deck whose oscillator and divider are the model's own fitted curves, so a wrong fit, the bank switch's transient or pushing could not show, and the whole transistor loop had not been run on the mended blocks.
     - serious
     - phase_step_pct reads the worse of the model against the settling run and against the ten whole-transistor cycles of each rate. rate_step_pct reads the worse of the 500 ns step on the settling-run blocks and a 200 ns whole transistor step from the calibrated preset, both started in lock with no run to the enable before them: a burst of clock edges on the reference pin warm-starts the logic before the first reference edge, and the bank pins hold the calibrated band until the logic's own is out (the note Model against the whole transistor loop, What CI runs). The model takes the bank-step bench's transient, run beside the step. ``make loop-transistors`` runs 500 ns whole transistor steps up and back from the calibrated presets. In the clean-clone CI of 0912059 the lock rows and the phase step hold at every corner, and rate_step_pct reads 15.56, 33.21 and 15.96% (whole transistor step 13.05, 28.48 and 11.43%), so agreement_rate misses at slow and stays in the pending list with six attempts.
     - Loop bench at every corner (phase_step_settle_pct and phase_step_check_pct for each rate, rate_step_blocks_pct and rate_step_preset_pct), ``tests/test_lock.py`` (model_phase), ``tests/test_cosim.py`` (the burst's edges, its register table, the held bank pins, the preset deck, and the logic warm-started by the burst in ngspice). ``make loop-transistors`` at tt, slow and fast (the note Model against the whole transistor loop).
   * - 43
     - supply_jitter moved with the divider's start state in the pushing deck, because each level started the prescaler and counter from their own metastable operating point.
     - serious
     - Every level starts from one state of the running divider, written at nominal vdd after a whole number of tank cycles and held with .ic through the level's operating point, with ref's first edge on div's first edge and the PFD in reset. The model bench runs two starts, 60 and 73 tank cycles, both from one short run, and prints both figures and their spread (the note Divider pushing deck from a running divider). The design causes of the large figure are recorded there. The row stays in the pending list.
     - Model bench at tt, slow and fast (supply_jitter from both starts, within 0.01% of each other in hand runs), ``tests/test_pushing.py`` (slope from both starts and both signs, worse_start in both orders, a garbled or short snapshot, an unpaired div edge, a first edge too early).
   * - 44
     - The bias cell's vvar follower filter has a time constant of 4.8 us, and the sequencer waited 1024 cycles (10.24 us) before the search, so the search counted on a bias still about 12% of its step from its final value.
     - minor
     - The wait is 4096 cycles (40.96 us), over five time constants at every corner.
     - Model bench (own row search_wait): a start-up deck of bias, regulator and oscillator bias at the corner, and the search's counts from it through the pushing gains, at the wait and at twice it.
   * - 45
     - CI took 54 to 82 minutes on the same work, before release 0.3 puts an extraction into every loop deck and release 0.4 adds the flow and the jitter runs.
     - minor
     - KLU was tried on the whole loop with the .ic kept to nodes it accepts. Only the prescaler's bias node is refused, and with the divider held the saving is about 1%, so the decks stay on the default solver (the note CPU time of the transistor loop). CI's rate steps leave the boost turn-on to the pump bench, and neither has a start run now. The model bench runs both rates' pushing decks beside its divider decks, one deck a divider level, and starts at the stand-in at fast. pytest runs beside the sign-off. Every deck records its simulated time, accepted points and CPU, and ``tools/deck_table.py`` lists them for a sign-off run. The clean-clone CI of 6c704ab took 58 minutes 25 s and that of 09c003d 60 minutes 38 s. With the whole transistor rate step in the loop bench, that of 0912059 took 81 minutes 28 s and that of c764313, with the benches reordered, 75 minutes 3 s, and the decks took more CPU than 8 cores give in an hour at that load, so ci-time stays in the pending list.
     - Clean-clone CI time, recorded in the note CPU time of the transistor loop, with the note Decks of the clean-clone CI, as it stood for commit 0912059. ``tests/test_bench.py`` and ``tests/test_deck_table.py`` (deck records in either order, known totals, a missing or garbled record), ``tests/test_pushing.py`` (the divider's levels in decks of their own, prefixed pushing decks that wait for the delays, the stand-in first at fast).
   * - 46
     - The README gave the boost DAC as about 180 devices, and no document stated the area, of which the regulator's 0.16 mm² of thin-oxide MOS capacitance is a large share.
     - minor
     - ``tools/area.py`` counts every block's devices through its subcircuits and estimates each block's area from its devices (gate and the kit's diffusion for a transistor, drawn w x l and enclosure for a MIM capacitor, strip and heads for an rppd resistor). The README's table comes from it. The charge pump holds 407 MOS devices, 243 of them added by the steering DAC, and the whole IP about 0.37 mm², of which the regulator's capacitor is 0.19 mm². The coil is an ideal model and is not estimated.
     - ``tests/test_area.py`` (known counts and areas of a small netlist, m on a device, a garbled netlist and m on a subcircuit instance refused), and the README's table as printed by ``tools/area.py``.
   * - 47
     - On the whole transistor loop the model lagged the transistors' first cycles, and missed the bank switch's transient, which moves the tank 50 to 100 MHz over its new band for about 10 ns.
     - serious
     - The lag came from the first enabled cycle. The transistor pump moves vcp in it by more than its phase error gives and takes the tank start-up's charge on vcp with it, which the model kept. The model now starts 1 ns after the first compared edge from that run's own state. The model takes the bank-step bench's transient in the whole transistor rate step, as a table that keeps the tank's own cycles (case 50). The transient comes from the bank switches' source and drain held at vreg through about 40 kohm while off (the note Rate-step agreement missed at the bank switch), and a pull-down on those nodes driven by the bit would shorten it. That change to the oscillator is not made yet.
     - Loop bench (phase_step_check_pct at every corner), ``make loop-transistors`` (rate step with the bank transient), the note Model against the whole transistor loop.
   * - 48
     - The PFD ran while the logic held the pump off, and its holding flops kept the pairing that the divider's first edge left. In the whole transistor rate step at tt and fast, dn was on for 9.56 ns of every 10 ns at the pump enable, and the loop lost lock there.
     - serious
     - The PFD has an en input from the pump enable. While it is low both flops are held in reset and each flop's dynamic node is drained, so no edge waits for the release (the note PFD edge carried into the pump enable). The reset delay rose from 413 to 435 ps at tt.
     - ``tests/test_pfd_enable.py`` (release with both inputs, ref alone and div alone high, the transistor PFD at tt, and the first pair after the release), ``pfd`` bench at every corner, ``make loop-transistors`` at tt, slow and fast (every rate step in lock at the write).
   * - 49
     - A deck that holds stophop_ctrl through d_cosim holds XSPICE devices, and ngspice then cuts its truncation tolerance trtol from 7 to 1. The rate-step decks took smaller steps than every deck that their model was fitted on, and the whole transistor step from the preset took 60,116 points and 1168 s of CPU for 252 ns at tt, where its cycles before the write read about 0.46 MHz higher than at 7.
     - minor
     - The preset step deck sets ``.option xtrtol=7``, so it keeps the truncation control of the held runs and checks: 42,543 points and 775 s of CPU at tt (the note Rate-step decks ran at a tighter truncation tolerance).
     - ``tests/test_cosim.py`` (the preset deck's options), loop bench at every corner.
   * - 50
     - The model integrated the bank-step table of 1 ns window means as a line held from the switch, which gave the switch's own reference cycle 1.06 to 1.09 MHz too much at slow, 0.74 at tt and 0.43 at fast, and the whole transistor step from the preset read 56.39% at slow.
     - serious
     - The table's points are chosen so that the model's integral up to each equals the tank's own excess cycles there, with the alternating part taken out. The switch cycle then comes out within 0.03 to 0.14 MHz of the tank, and the step read 28.48% at slow and 13.05% at tt (the note Bank-step table out of phase in the switch cycle).
     - ``tests/test_bankstep.py`` (the integral against a known decay, a cycle that opens before the switch), loop bench at every corner.
   * - 51
     - A bank bit that turned on found its switch's source and drain at vreg through about 40 kohm, so it connected its capacitor over about 10 ns while the bit that turned off went at once. The tank ran near band 0 meanwhile, and the step back to 3.0 GHz added 561, 1007 and 332 ps of output phase at tt, slow and fast. No bench stepped the bank from 3.1 to 3.0 GHz.
     - serious
     - Each switch node has an NMOS pull-down gated by its bit and an NMOS pull-up from vreg gated by the bias inverter, and the bias resistors scale with the bit (the note VCO bank switch that connects slowly). That cell alone left 12.2 and 18.5 ps at tt and slow, because the pins drove the switch gates with unequal, slow edges. A bank driver (``spice/bankdrv.sp``) now buffers each bit on vdd, sized to its own switch, so the three bits switch together. The bank bench gives 6.23, 8.65 and 3.34 ps at tt, slow and fast, the worse direction (schematic, clean-clone CI of fa0d360 and hand runs alike, attempt records Bank kick 1 and 2).
     - bank bench at every corner, both directions (own row bank_kick, at most 10 ps), ``tests/test_bank.py`` (the kick of a known frequency step, the worse direction in either order, missing and garbled tables), vco bench at every corner and the crossings configuration.
   * - 52
     - The model bench never got the bank switch's transient, and the model held one table for every band change, so settle_pulsed, settle_fallback, cold_start and the trim missed the step back's kick.
     - serious
     - The model holds one bank table per direction, read from the two bands' curves at each change. The model bench measures the step up and the step back at its corner in the same command and gives both to the trim, both settling rows and the cold start, which starts with the search's change from band 7 and takes the step-up table for it (the note Bank tables for each direction). ``make loop-transistors`` runs the step back from the calibrated 3.1 GHz preset beside the step up.
     - model bench at every corner, ``tests/test_model.py`` and ``tests/test_trim.py`` (unequal tables in both orders, a garbled table), ``make loop-transistors`` at tt (the note Model against the whole transistor loop).
   * - 53
     - Every whole transistor deck repeats the tank's 30 ns start-up, and the clean-clone CI took 75 to 81 minutes.
     - serious
     - A snapshot of the running loop at each corner was built and run at tt. It cut the transistor decks' points by 11% but moved phase_step_check_pct from 6.0 and 10.9% to 18.2 and 24.6% and rate_step_preset_pct from 13.1 to 19.9%, so the decks keep the kicked start (the note CPU time of the transistor loop, section Snapshot of the running loop). The clean-clone CI of fa0d360 was stopped after 83 minutes with the model bench at fast waiting on a divider deck that stalled in ngspice's transient operating point, which now starts from the held typical solution. Its loop benches took about 72 minutes each, so ci-time stays listed.
     - Loop bench at tt with both starts (hand runs), clean-clone CI time with its deck table.
   * - 54
     - The PFD's enable was exercised only at tt by a unit test, and the supply current with en low was never measured.
     - minor
     - The PFD bench releases en once at every corner with div high and with div low at the release, and prints the first pair's error against the later pairs and the supply current with en low and high. With en low the PFD draws 105.6 to 221.0 uA against 89.5 to 137.5 uA enabled (schematic, CI fa0d360), which is printed and not judged. The first pair after the release reads within 0.7 to 3.4 ps of the later pairs.
     - pfd bench at every corner (own row pfd_enable, at most 20 ps), ``tests/test_release.py`` and ``tests/test_pfd_enable.py``.
   * - 55
     - The model's pump table and band curves stopped at 0.3 to 0.8 V, while a large phase error and the cold start drive vcp and vtune to near ground, where the model extrapolated.
     - serious
     - The pump table and the chosen bands' curves run from 50 mV over ground to 50 mV under vdd, with the window's points unchanged. The cold start records the lowest and highest vcp and vtune it reaches, and the model bench prints how far they lie outside the tables (the note Model tables from rail to rail). With the old tables the cold start reached 2 to 7 mV over ground, 293 to 323 mV outside them.
     - model bench at every corner (own row cold_start_tables, 0 mV outside), ``tests/test_fit.py`` and ``tests/test_coldstart.py``.
   * - 56
     - At ss transistors with bcs passives, -40 C and 1.14 V the second PFD event after the pump enable carried about three times the charge of its phase error, and the model started inside its pulses, so phase_step_pct read 38.1%.
     - serious
     - The pump's main segments were gated by en as well as the code, and at the enable their parked gates dumped charge on vbp, which left the up sources short for the first events at that corner. The segments now follow the code alone and steer into the dump node while en is low. The first five vcp dips are 5.8 to 6.0 mV against 22.7 mV before. The model starts once the first compared cycle's up and dn pulses have ended, measured in each run (the note Pump segments across the enable). At the crossing the loop bench gives phase_step_pct 3.95 to 6.13%, and rate_step_pct 28.13% and 27.92%, which stays listed under agreement_rate.
     - pump bench at every corner (enable_charge_ratio), loop bench at the crossing (hand run, build/signoff/loop-ssbcs on commit 39ea7fe), ``tests/test_loop_start.py`` and ``tests/test_pump.py``.
   * - 57
     - The logic raised en just after a ref edge, which the PFD drops, so a div lag of 0.2 ns read as a 9.8 ns lead.
     - minor
     - preset and pump_en change on ref's falling edge.
     - pfd bench (pfd_enable_lag), ``tests/test_cosim.py`` glue test.
