# stophop

stophop is a 3.0/3.1 GHz integer-N PLL in SG13G2 1.2 V CMOS that clocks an RF-sampling ADC from a 100 MHz reference. The ADC switches between the two sample rates to move its aliases, so the loop has to step by 100 MHz quickly while its bandwidth stays at 1 MHz for low spurs and low supply pickup. We do this with two-pulse loop-filter charge control. At a rate change the divider and the oscillator bank switch, and two timed boost pulses from the charge pump charge the series capacitor C1 and the shunt capacitance at vcp to the new rate's voltages together, so the slow pole-zero tail of the narrow loop never starts. With the pulses off the loop steps as a plain PLL. The control logic stophop_ctrl finds each rate's bank code, detects lock and trims the pulses' charge by sign-LMS from the PFD's early sampler.

```
                 early ─────────────────────────────┐
 ref ──►┌─────┐ up/dn ┌────────────┐ vcp ┌────────────┐ vtune ┌─────┐ outp/n ┌────────┐
        │ pfd ├──────►│ chargepump ├────►│ loopfilter ├──────►│ vco ├───┬───►│ outbuf ├──► ADC clock
 div ──►└─────┘       └─▲───▲──────┘ ser └─────▲──────┘       └─▲─▲─┘   │    └────────┘
  ▲                     │   └─ boost ─► ser    │ preset         │ │     │
  │  ┌─────────┐ clk ┌──┴────────┐             │         bank ──┘ └── vreg ◄─ ldo ◄─ bias
  └──┤ counter │◄────┤ prescaler │◄────────────┼──────────────────────────┘
     └──▲──┬───┘ mc  └───────────┘             │
        a  └────────────── div, early ──► control logic (search, lock, registers, pulses, trim)
```

## Results

Release 0.2 adds the control logic, the edge-by-edge loop model fitted at each corner, the model's rows, the rate step with the real logic in the deck, and the crossings of the specification's ranges. Its blocks were then mended where the crossings and the model found them short: a bandgap bias cell, a regulator whose pass gate is driven through a replica, the oscillator's fixed capacitance off vreg, and a current-steering boost DAC. Every figure below comes from the schematic (kit devices, junction areas from the kit, estimated wire loads), from the model fitted to it, or from a loop deck whose oscillator and divider are behavioural, as the Run column says. The charge pump is drawn (release 0.3, below), and the rows marked extracted come from its extraction; everything else is schematic. Rows that are not met, and every part not built yet, are listed in `signoff/pending` and printed by CI.

The review of release 0.2 found that the loop could not be trusted to acquire. The PFD bench now slips div against ref over the whole period. Release 0.2's edge flop pumped against the frequency offset over most of it, and the PFD's edge flops now hold their output until reset, so no cycle of the slips pumps the wrong way (the note PFD sign over the whole period). The loop decks take their start from a transient's initial solution, where the flops start in reset (the note PFD operating point half set). The model's detector holds until reset, and the model bench runs a cold start from the search's worst residual on either side. The logic now gives up on a lock after 16 windows and searches again, and waits 4096 cycles for the bias before the search. The PFD is held in reset with no edge kept while the pump is off, and the logic raises the pump enable just after the reference's falling edge, so the first reference edge after the enable pairs with the nearest div edge and a phase within half a period is read the near way (the notes PFD edge carried into the pump enable and Pump enable on the reference's falling edge). Every whole transistor rate step starts in lock.

The review of the acquisition repairs found that every rate change kicked the tank far past its new band. A bank bit that turned on waited about 10 ns for its switch's source and drain to fall from vreg, so the tank ran near band 0 meanwhile, worst on the step back to 3.0 GHz. Each switch node now has a pull-down gated by its bit and a pull-up from vreg, and a bank driver (`spice/bankdrv.sp`) buffers the three bits on vdd so that they switch together (the note VCO bank switch that connects slowly). The bank bench switches the bank between each corner's step bands in both directions and gives the output phase that the switch adds within 20 ns. The model holds one bank table for each direction, and the pump table and band curves it runs on reach from near ground to near vdd. The pump's segments no longer follow the enable, because at the ss, bcs, -40 C crossing their parked gates gave the first events after the enable about three times their charge (the note Pump segments across the enable). The PFD bench releases the enable at every corner.

Release 0.3 draws the charge pump in Magic (`layout/chargepump.tcl`, `make layout`). Every finger is a kit device of its own, the DAC's unit fingers and the up and down sources are interleaved with dummies at the row ends, and the wiring runs through one channel track a net. The pump's own configuration (`signoff/chargepump.toml`) holds it to zero DRC errors in the kit's deck and an LVS match, and runs the spur bench on its extraction, with parallel fingers merged back into the schematic's devices (the notes Charge pump layout and Simulating the drawn pump). The spur bench runs the pump and filter in lock with the PFD's measured pulses and the oscillator's measured gain. The models configuration now simulates the drawn pump too: every bench that lists the pump takes its merged extraction with the couplings under 1% of both nets' capacitance grounded, and the pump and spur decks run on the default solver, because KLU stalled on the extraction (the note Simulating the drawn pump). On the extraction the model's rate step agrees less well with the transistors, because the drawn boost sink's vcp leg started the wrong way and took about 4 ns to reach its current, which the model's one turn-on table for both legs cannot carry. The leg's cascodes now sit beside its switches (the note Boost vcp leg on the drawn pump), which brought agreement_rate on the drawn pump from 26.81, 56.64 and 25.02% to 21.54, 55.96 and 24.79% at tt, slow and fast.

Release 0.4 adds the logic's placement and routing by the stock OpenROAD flow (`flow/run.sh`, `make flow`), the random jitter estimate in the model bench, the output buffer's duty-cycle bench and the datasheet, [doc/datasheet.rst](doc/datasheet.rst). The flow met setup at its slow library corner only after the search's seed was taken a cycle later (the note Control logic through the OpenROAD flow). The jitter is an estimate from the tank's impulse sensitivity, measured with 20 small charge kicks in one transient, and from .noise of each block at bias points, shaped by the fitted loop (the note Random jitter estimate). The PFD's and the divider's stages each give their edge's timing noise from .noise at the bias points of that edge. The reference is taken as noiseless. The jitter figures below come from the clean-clone CI of 1d6cddc, the other release 0.4 figures from that of 34ecbfe, which CI 1d6cddc repeated.

The figures were taken at the corners tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 105 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives) by `signoff run signoff/stophop.toml` inside clean-clone `.ci/run`s, except where the Run column names another run. The whole transistor steps up and back are hand runs of the step decks with the calibrations of `make loop-transistors` on the bank cell of commit 342e48c, without the bank driver (the note Model against the whole transistor loop).

Where a bench prints a row once for each rate, direction or range end, the worst value is given. The supply jitter's divider path is measured from a running divider held at one of its states through each supply level, and two states 13 tank cycles apart give the same figure within 0.01% at every corner (the note Divider pushing deck from a running divider). At fast those decks find no operating point of their own and run on the bias stand-in.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives these rows with the ports, registers, operating conditions, rate steps, supply ripple and jitter budget.

Each row gives the worst value at each corner. The Run column names the pump's netlist: "schematic pump" is CI 4382648 (clean-clone `.ci/run` of commit 4382648, which passed), and "drawn pump" is CI 34ecbfe, the clean-clone `.ci/run` of commit 34ecbfe, in which every bench that lists the pump simulated its merged extraction, on the drawing with the vcp legs' cascodes beside their switches. Every other block is its schematic. A row with one line only has the same figures in both runs, or was run in CI 34ecbfe alone. CI 1d6cddc, the clean-clone `.ci/run` of commit 1d6cddc on the same drawing, gave every figure of CI 34ecbfe again, and the rows that name it changed (jitter, pfd_model) or are new (pfd_race_state, spur_balance).

| Row | Limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 2.98 | 2.849 | 2.808 | 2.891 | vco, schematic, both runs | met |
| range_high (GHz) | at least 3.12 | 3.236 | 3.219 | 3.254 | vco, schematic, both runs | met |
| band_overlap (MHz) | at least 20 | 39.1 | 30.9 | 47.3 | vco, schematic, both runs | met |
| bank_kick (ps, own row) | at most 10 | 6.23 | 8.65 | 3.34 | bank, the worse direction, both runs | met |
| bandwidth, open-loop crossover (MHz) | 0.75 to 1.25 | 0.874 to 1.111 | 0.897 to 1.109 | 0.889 to 1.073 | model, schematic pump CI 4382648 and drawn pump CI 34ecbfe | met |
| phase_margin (deg) | at least 50 | 60.3 | 58.8 | 60.1 | model, both runs | met |
| fit_margin (deg, own row, typical only) | at least 50 | 60.3 | | | margin bench, the model bench's fit and crossover alone, drawn pump, CI 34ecbfe | met |
| settle_pulsed (us) | at most 2 | 0.47 | 0.22 | 1.05 | model, both runs | met |
| settle_fallback (us) | at most 10 | 2.05 | 1.09 | 1.93 | model, both runs | met |
| cold_start (us, own row) | at most 10 | 2.91 | 3.39 | 2.45 | model, both runs | met |
| cold_start_tables, search_wait (own rows) | 0 | 0, 0 | 0, 0 | 0, 0 | model, both runs | met |
| supply_jitter (ps pp) | at most 5 | 19.6 | 34.4 | 15.1 | model, estimate, schematic pump, CI 4382648 | missed, listed, three attempts |
| | | 19.3 | 33.9 | 15.0 | model, estimate, drawn pump, CI 34ecbfe | missed, listed |
| jitter (ps rms, 10 kHz to 50 MHz) | at most 1.5 | 1.019 | 1.133 | 1.005 | model, estimate from the tank's impulse sensitivity and .noise of every block, the PFD's and divider's stages included, reference noiseless, drawn pump, CI 1d6cddc | met |
| pump_match (%, own row) | at most 5 | 0.19 | 2.66 | 0.09 | pump, both runs | met |
| boost_turn_on (ns, own row) | at most 3 | 0.44 | 0.60 | 0.35 | pump, schematic pump, CI 4382648 | met |
| | | 1.15 | 1.67 | 0.85 | pump, drawn pump, CI 34ecbfe | met |
| spur (dBc) | at most -45 | -96.40 | -108.13 | -95.63 | spur, schematic pump, CI 4382648 | met |
| | | -97.98 | -102.04 | -97.52 | spur, drawn pump, CI 34ecbfe (the pump's own configuration in the same run gave the same figures) | met |
| spur_mismatch (dBc, 8 samples at tt) | at most -45 | -95.65 to -100.24 | | | spur, schematic pump, CI 4382648 | met |
| | | -95.58 to -108.55 | | | spur, drawn pump, CI 34ecbfe | met |
| spur_balance (own row) | at least 1 | 1 | 1 | 1 | spur, drawn pump, a static offset within the 9 ns reach balances the pump at both rates, CI 1d6cddc | met |
| DRC, LVS of the drawn pump | 0 errors, match | 0, match | | | signoff/chargepump.toml, CI 34ecbfe | met |
| pfd_reset_delay (ps, own row) | at least 150 | 435 | 621 | 305 | pfd, schematic, both runs | met |
| early_offset (ps, own row) | at most 5 | 0.03 | 0.03 | 0.26 | pfd, schematic, both runs | met |
| pfd_wrong_sign, pfd_slip_sign (own rows) | 0 | 0, 0 | 0, 0 | 0, 0 | pfd, schematic, both runs | met |
| pfd_enable (ps, own row) | at most 20 | 7.8 | 8.2 | 6.5 | pfd, en just after ref's falling edge, div ahead of the released ref edge, schematic, hand runs build/signoff/pfd-tt-fall, -slow-fall and -fast-fall on commit db505ec | met |
| pfd_enable_lag (ps, own row) | at most 20 | 2.2 | 3.6 | 1.9 | pfd, div behind the released ref edge, the same runs | met |
| pfd_model (cycles, own row) | 0 | 0 | 0 | 0 | pfd, the model's detector with the race and the held edge's delay from the wrap's state, against the schematic, CI 1d6cddc | met |
| pfd_race_state (own row) | at least 1 | 1 | 1 | 1 | pfd, race runs in the wrap's state, schematic, CI 1d6cddc | met |
| logic_bench, logic_reset (failures, unknown bits) | 0 | 0, 0 | | | logic, RTL against the model, both runs | met |
| power (mW) | at most 36 | 19.07 | | | loop, ten transistor cycles at 3.1 GHz, both runs | met (judged at tt) |
| divide_count (own row) | 0 | 0 | 0 | 0 | loop, ten transistor cycles, both runs | met |
| correction (own row) | at most 0.9 | 0.668 | 0.719 | 0.701 | loop, ten transistor cycles, schematic pump, CI 4382648 | met |
| | | 0.690 | 0.733 | 0.712 | loop, drawn pump, CI 34ecbfe | met |
| lock_typical, lock_corners | at most 0.5 | 0.050 | 0.086 | 0.069 | loop, settling run with behavioural oscillator and divider, schematic pump, CI 4382648 | met |
| | | 0.077 | 0.088 | 0.044 | loop, settling run, drawn pump, CI 34ecbfe | met |
| lock_freq_typical, lock_freq_corners (ppm) | at most 300 | 14.2 | 36.1 | 42.5 | loop, settling run, schematic pump, CI 4382648 | met |
| | | 20.6 | 42.9 | 45.5 | loop, settling run, drawn pump, CI 34ecbfe | met |
| static_offset (ps, own row) | -60 to 60 | -5.2 | +7.8 | +5.9 | loop, settling run, schematic pump, CI 4382648 | met |
| | | -8.1 | +7.8 | -5.0 | loop, settling run, drawn pump, CI 34ecbfe | met |
| agreement_phase (%) | at most 20 | 10.4 | 12.1 | 12.6 | loop, model against the settling run and the ten transistor cycles, schematic pump, CI 4382648 | met |
| | | 9.95 | 12.65 | 12.7 | loop, drawn pump, CI 34ecbfe | met |
| agreement_rate (%) | at most 20 | 16.23 | 59.37 | 20.54 | loop, model against both rate steps, schematic pump, CI 4382648 | missed at slow and fast, listed |
| | | 21.54 | 55.96 | 24.79 | loop, drawn pump, CI 34ecbfe | missed, listed, seven attempts |
| agreement_rate, whole transistor steps up and back, 200 ns (%) | at most 20 | 16.29, 20.02 | 62.59, 70.07 | | make loop-transistors' calibrations, steps by hand on the bank cell of 342e48c without its driver (build/hand/loop-transistors-tt and -slow) | missed, not in CI |
| agreement_rate, ss, bcs, -40 C, 1.14 V crossing (%) | at most 20 | 28.13 (blocks), 27.92 (preset) | | | loop bench at the crossing, hand run on 39ea7fe (build/signoff/loop-ssbcs) | missed, listed |
| flow_setup, flow_hold (ns) | at least 0 | 1.144, 0.071 | | | flow, worst of the slow and fast library corners with a 5% derate, routed layout, hand run build/hand/flow-fall on commit db505ec | met |
| flow_routing (violations) | 0 | 0 | | | flow, the same run | met |
| settle_pulsed_stretch (stretch, at most 1 us) | | 0.47 | 0.22 | 1.05 | model, as settle_pulsed | missed at fast (stretch) |
| duty_cycle (stretch, 48 to 52%, 8 samples at tt) | | 49.52 to 50.12 | | | outbuf, schematic, CI 34ecbfe | met |

The pump's schematic lost its estimated wire loads when it was drawn. In the clean-clone CI of commit 72675e0 (CI 72675e0), with the spur bench added, the model, pump, PFD and oscillator figures above did not move, and the loop's moved slightly: settle_ratio 0.050, 0.086 and 0.069, static_offset -5.2, +7.8 and +5.9 ps, agreement_phase up to 12.6%, and agreement_rate 16.23, 59.37 and 20.54% at tt, slow and fast (still missed at slow and fast, listed). The spur bench gave spur_dbc -96.40, -108.13 and -95.63 dBc at tt, slow and fast and -95.65 to -100.24 dBc over the 8 mismatch samples at tt (schematic), so spur and spur_mismatch hold.

The clean-clone `.ci/run` of commit 8951d80 passed in 98 min 9 s at landing. A second clean-clone run of it, with hand runs loading the machine, failed after 111 min 51 s, because the crossings' drift bench at ss_cold_low ran past its 90 minutes at nice 10, while every row of the main configuration printed and all three planted faults were caught. The clean-clone run of 72675e0, with the spur bench and the pump's own configuration, took 118 min 28 s alone and failed, because the pump's spur bench at nice 5 ran past its time-out at slow and fast (now at normal priority) and the planted fault replica_swap was not caught (listed). The clean-clone run of 4382648 (CI 4382648), with the spur search reaching 9 ns, passed in 113 min 35 s alone: all four planted faults were caught, replica_swap with spur_dbc from -43.97 to -41.74 dBc over the three corners, the pump's configuration passed, and the main rows gave the figures of CI 72675e0. The clean-clone run of e84e6f1 (CI e84e6f1), the first with the drawn pump in the loop and model benches, failed after 128 minutes of main rows: the model bench at fast, at nice 5, ran past its 90 minutes while the loop bench, which signoff queues behind the sampled benches, started 42 minutes in. The pump's configuration and the crossings passed in it. The landing CI of 575bf12, with the release 0.4 benches, ran past its two hours. Every ngspice run now waits for one of nine slots on the machine, so the cores are not shared five ways, and the loop bench's longest path keeps two of them and the callers' priority while the other decks run at nice 5 (`stophop/bench.py`). The main run takes 30 jobs, the planted fault zero_resistor reruns the margin bench at typical in place of the model bench at every corner, and the divider, spur and crossing benches lost repeated decks at the same figures. The clean-clone run of 34ecbfe (CI 34ecbfe) then took 94 min 15 s, with the main rows done after 86 minutes, and every figure of the main rows and the crossings as listed above. It failed on one planted fault, replica_swap, which now runs in the pump's own configuration: on the drawn pump with the replica's inputs swapped no offset within the 9 ns that the spur bench searches balances the pump at fast, so the bench ends in an error there, which signoff counts as no catch (listed). The clean-clone run of 09f83d5, with the PFD's race decks and the noise stages queued for slots together, took 90 min 3 s and failed on the planted fault pfd_release: release 0.2's flop never reached the state that the race runs start from, so its PFD bench ended in an error before it printed a row. The bench now prints the slips' rows in any case and fails the own row pfd_race_state there (the note Model's PFD against the transistors over the whole period). The clean-clone run of 1d6cddc (CI 1d6cddc) then passed in 92 min 38 s: main rows 5062 s, its three planted faults caught in 473 s, the crossings SIGNOFF PASS and the pump's configuration SIGNOFF PASS with both of its faults caught, and pytest 841 passed beside them. The loop benches take about 5,000 to 6,100 s of CPU a corner, so the specification's aim of 30 minutes is not held (listed in `signoff/pending`). The CI times and the CPU of the decks are in the note CPU time of the transistor loop.

The whole transistor loop at every corner would take 20 to 40 minutes a run, so the loop bench follows the specification's two runs. The settling runs at 3.0 and 3.1 GHz start from a 100 ps phase error (div early) at the lock voltage and run 50 reference cycles with the behavioural oscillator and 30/31 divider of `stophop/behave.py`, whose band curves and divider delay are the corner's own transistor calibration, while the bias, PFD, charge pump and loop filter are transistors. The rate step runs the same way with stophop_ctrl in the deck through d_cosim, warm-started with the bank codes and the model's trimmed boost codes, and compares the model over the 500 ns after the write. A second rate step runs on the whole transistor loop from the calibrated preset and compares the model over the 200 ns after the write, with the bank switch's transient from the bank-step bench; before the first reference edge a burst of clock edges on the reference pin warm-starts the logic, so no run to the enable comes first. rate_step_pct is the worse of the two. Ten reference cycles of the whole transistor loop at each rate, started in lock from the calibrated preset with the same 100 ps error, count 30 or 31 oscillator cycles in every divided period, bring the error down to at most 0.59 of its start, and give the supply power. The lock rows give the worse of the two rates. The model is compared with the settling runs and with the ten whole-transistor cycles, each started from that run's own filter state once the first compared cycle's up and dn pulses have ended, as measured in the run, and phase_step_pct is the worse of the two. `make loop-transistors` runs the settling runs on the whole transistor loop instead, and two 500 ns whole transistor steps, 3.0 to 3.1 GHz from the calibrated 3.0 GHz preset and back from the 3.1 GHz one, each with its own bank switch's transient and the boost's turn-on in the model. It is not part of CI, because the two steps take about an hour a corner (the note Model against the whole transistor loop). The model takes the pump's measured charge at coincident edges as its PFD widths (the attempt records in doc/attempts). The boost DAC steers standing leg currents between the filter and a dump, so a pulse reaches 90% of its current within 0.6 ns, and the model's measured turn-on tables stay within 1.2% of flat after their first nanosecond.

The model bench measures the blocks on the same corner's netlist: every band's frequency at vmid for the search, the chosen bands' tuning curves and the pump's currents from 50 mV over ground to 50 mV under vdd with the real bias and LDO, the boost currents, the PFD's widths and the pump's charge at coincident edges, the divider delay, R1, C1, C2, R3 and C3 from the loop filter's netlist, and the bank switch's transient for the step up and for the step back. It picks the bands as the search does and trims the boost codes with the logic's rule before it times the steps. The trim, settle_pulsed, settle_fallback and cold_start include each direction's bank transient, and the cold start's lowest and highest vcp and vtune must lie inside the measured tables (own row cold_start_tables). Supply jitter is the model's response to a 10 mV sine on the whole vdd from 0.1 to 10 MHz, through quasi-static pushing gains and .ac transfers measured at the corner, and it is an estimate.

The crossings configuration (`signoff/crossings.toml`) runs the held-code drift bench (`benches/crossing_drift.py`), whose eight bands at -40 C and 105 C also give the range rows at each crossing's own temperature, at ss with -40 C and 1.14 V, ff with 105 C and 1.14 V, ss with bcs passives at -40 C and ff with wcs passives at 105 C. In the clean-clone CI of commit fa0d360, with the bank cell's pull-downs and pull-ups, it gave SIGNOFF PASS: range_low 2.9665 GHz at worst (ss, bcs passives, -40 C), range_high 3.1265 GHz at worst (ff, wcs passives, 105 C, 6.5 MHz inside the row against 13.5 MHz before), band_overlap at least 31.49 MHz and held-code lock voltages from 0.401 to 0.641 V (schematic). The other blocks' benches were run at the same crossings by hand (the note Block benches at the crossings of the ranges). The bias cell holds vref within 0.499 to 0.507 V and the regulator rejects at least 47.2 dB of supply from 0.1 to 10 MHz at all four, and the PFD holds its rows.

The release 0.1 lock transient of the whole transistor loop at typical (schematic). The datasheet's plots are drawn from run folders by `tools/plots.py`, and the layout picture by `tools/layout_png.py` (`make layout-png`).

![lock transient](doc/lock.png)

The drawn charge pump (`make layout`, picture by KLayout), with the capacitors at the top, the amplifier and bias rows below them, and the DAC and pump array, whose switch rows sit in the middle:

![charge pump layout](doc/chargepump_layout.png)

### Devices and area

The area below is an estimate from the schematic's devices and not from a layout. Only the charge pump is drawn so far, in a box of 141.6 x 519.6 um (73,575 um2, `make layout`), about six times its estimate, because every finger is a device of its own with the row dummies, tap strips, guard rings and channel tracks around it. `tools/area.py` generates the table from the block netlists in `spice/`, and `tests/test_area.py` fails when the table no longer matches them. It walks each block's subcircuits, counts a device with m=k as k devices, and takes a transistor whose drain and source meet as a MOS capacitor. A transistor is estimated as its gate W x L and the kit's diffusion times 3, a MOS capacitor the same times 1.1, a MIM capacitor as its drawn w x l with the Metal5 enclosure times 1.1, an rppd resistor as its strip and contact heads times 2.2, and an npn13G2 as the kit's cell of 47.6 um2. The regulator's output capacitor is 0.16 mm2 of thin-oxide gate, 0.19 mm2 in the estimate and about half of the total. The coil's netlist is an ideal model with no geometry, so its footprint is not estimated and comes on top of the total. The 97 ideal R, L and C elements (wire estimates and the coil's model) are not counted.

| Block | MOS | MOS caps | Resistors | MIM caps | HBTs | Area (mm2) | MOS caps' area (mm2) |
|---|---|---|---|---|---|---|---|
| bias | 41 | 0 | 14 | 10 | 9 | 0.0555 |  |
| ldo | 14 | 1 | 3 | 1 | 0 | 0.1952 | 0.1928 |
| coil | 0 | 0 | 0 | 0 | 0 | not estimated |  |
| bankdrv | 12 | 0 | 0 | 0 | 0 | 0.0002 |  |
| vco | 25 | 8 | 16 | 18 | 0 | 0.0605 | 0.0009 |
| prescaler | 57 | 0 | 15 | 4 | 0 | 0.0017 |  |
| counter | 95 | 0 | 0 | 0 | 0 | 0.0004 |  |
| pfd | 129 | 0 | 0 | 0 | 0 | 0.0004 |  |
| chargepump | 391 | 0 | 1 | 2 | 0 | 0.0116 |  |
| loopfilter | 2 | 0 | 2 | 11 | 0 | 0.0437 |  |
| outbuf | 7 | 0 | 8 | 3 | 0 | 0.0035 |  |
| total | 773 | 9 | 59 | 49 | 9 | 0.3728 | 0.1936 |

## Registers

stophop_ctrl (`rtl/stophop_ctrl.sv`) runs on the reference clock and holds its registers behind a synchronous port (addr[3:0], wdata[8:0], we, rdata[8:0]). rdata is registered, so it is valid one clock after addr.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 rate (0: 3.0 GHz, 1: 3.1 GHz), 1 pulses_en, 2 trim_en, 3 start, 4 warm_start | 0x006 |
| 1 | STATUS | 0 locked, 1 search_done, 2 search_fail, 3 fallback, 4 trim_converged, 5 lost, 6 timeout (lost and timeout are sticky, cleared by any write to STATUS); read only otherwise | 0 |
| 2 | ICP | 1:0 pump current (50, 100, 150 or 200 uA) | 1 |
| 3 | BANK30 | 2:0 bank code for 3.0 GHz, written by the search | 0 |
| 4 | BANK31 | 2:0 bank code for 3.1 GHz, written by the search | 0 |
| 5 | PULSE1 | 8:0 first pulse in reference cycles | 8 |
| 6 | GAP | 8:0 gap in reference cycles | 2 |
| 7 | PULSE2 | 8:0 second pulse in reference cycles | 3 |
| 8 | BOOST_UP | 8 sign (1: negative), 7:0 magnitude, code of the step to 3.1 GHz | 0 |
| 9 | BOOST_DN | 8 sign, 7:0 magnitude, code of the step to 3.0 GHz | 0 |
| 10 | SEED | 8:0 boost LSBs per search count, 4 fractional bits | 198 (12.375) |
| 11 to 15 | none | read 0 | |

start and warm_start are commands and read back 0. After reset the logic holds preset high and the pump off until one of them is written. start runs the search: 4096 cycles of wait for the bias cell's filter, then 1024 cycles of divided-edge count for each bank code and rate, then it stores both bank codes, seeds BOOST_UP and BOOST_DN from the two counts times SEED, loads the current rate's code, releases preset and enables the pump. warm_start loads the codes already in the registers (a restored calibration) and releases the loop at the next reference edge with no search. preset falls and pump_en rises on the falling edge that follows the releasing edge, half a period later, because the PFD drops the reference edge before its enable.

Once released, the loop must lock within 16 windows of 1024 cycles (163.84 us). Otherwise the logic sets timeout and starts the search again, as after a loss of lock. A failed search still releases the loop on its best codes, so a rate out of reach shows as timeout and search_fail (which each search clears as it begins counting) while the search repeats about every 370 us.

A positive boost code fires bup (source) for PULSE1 cycles, waits GAP cycles and fires bdn for PULSE2 cycles, and a negative code does the reverse. A rate write waits for search_done and for the end of any pulse or trim window. With trim_en set the logic counts early minus late edges of the PFD's sampler for 32 cycles before the rate write and 32 cycles after the second pulse, and moves that direction's code one LSB against the sign of the difference. A baseline that reads one way throughout holds no measure of the lock's static offset, so the window after the pulses is then counted against half the window. A difference within two counts is taken as converged. Each direction keeps its own sign, reversal and step counts, and trim_converged needs four reversals in both. A code at either end, or 64 steps of one direction without convergence, sets fallback, and later steps run without pulses. A step taken while unlocked fires its pulses but does not move the code.

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

```
make loop     # the loop bench at typical: calibration and ten cycles on transistors, settling runs and rate step with the behavioural oscillator (about 25 minutes)
make test     # pytest beside signoff on every configuration, then the open items
```

`make vco`, `make bank`, `make pfd`, `make pfd-lock`, `make pump`, `make model`, `make logic`, `make step` and `make loop-transistors` run the other benches by hand (`CORNER=slow` or `fast` picks a corner). `make pushing-sweep` runs the transient supply sweep from 0.1 to 10 MHz, which takes hours at one corner and stays outside CI (the note Transient pushing sweep). `make divider-split` splits the divider's delay slope against vdd by block, holding one block at a time on a fixed supply (the note Divider delay against the supply). The hand decks in `benches/hand/` run in a folder prepared by `python3 -m stophop.corners CORNER FOLDER`, which writes the corner's header and a `.spiceinit` that finds `spice/` from there. The plots in `doc/` are made from bench run folders by `tools/plots.py`, `spice/counter.sp` is written by `tools/counter_netlist.py`, and `tests/cases/model_typical.json` by `python3 -m stophop.model`.

The project needs these tools on PATH: ngspice 45 with the kit's OSDI models and its XSPICE code models (the rate step runs stophop_ctrl inside ngspice through d_cosim and Icarus's ivlng library), Icarus Verilog 13 (iverilog and vvp), Python 3.11 (numpy, scipy, matplotlib, pytest and cocotb are installed into `build/venv` from `requirements.txt`), GNU make, and `signoff`, the sign-off command installed on the machine. `signoff run` on each configuration in `signoff/` runs every bench at its corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN. The kit is SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `stophop.sp`, the top level that joins them |
| `rtl/` | stophop_ctrl, the control logic |
| `benches/` | command benches run by signoff (`vco.py`, `bank.py`, `pfd.py`, `pump.py`, `model.py`, `margin.py`, `loop.py`, `spur.py`, `outbuf.py`, `logic.py`, `flow.py`, `crossing_drift.py`), the step bench, the whole transistor loop bench, the static offset of PFD, pump and filter (`pfd_lock.py`) and the pushing sweep |
| `benches/hand/` | block benches in plain ngspice, run by hand |
| `benches/standins/` | behavioural stand-ins, used only in benches |
| `stophop/` | corners, bench helpers, the measurements, the loop model and its trim, the fit, pushing, the behavioural oscillator and divider, and the d_cosim rate step, with tests in `tests/` |
| `tests/logic/` | the cocotb bench of stophop_ctrl against the model, and the Icarus reset test |
| `tests/faults/` | planted faults for signoff |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | design review, design notes and attempts |
