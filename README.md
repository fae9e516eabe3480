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

Release 0.2 adds the control logic, the edge-by-edge loop model fitted at each corner, the model's rows, the rate step with the real logic in the deck, and the crossings of the specification's ranges. Its blocks were then mended where the crossings and the model found them short: a bandgap bias cell, a regulator whose pass gate is driven through a replica, the oscillator's fixed capacitance off vreg, and a current-steering boost DAC. Every figure below comes from the schematic (kit devices, junction areas from the kit, estimated wire loads), from the model fitted to it, or from a loop deck whose oscillator and divider are behavioural, as the Run column says. No layout has been drawn, so nothing here is extracted. Rows that are not met, and every part not built yet, are listed in `signoff/pending` and printed by CI.

The review of release 0.2 found that the loop could not be trusted to acquire. The PFD bench now slips div against ref over the whole period, and release 0.2's edge flop pumps against the frequency offset over most of it, so its rows stand open. A holding flop that keeps the sign at every corner has been designed, but the whole loop's operating point does not yet converge with it, so it is not in the product (the note PFD sign over the whole period). The model's detector holds until reset, and the model bench runs a cold start from the search's worst residual on either side. The logic now gives up on a lock after 16 windows and searches again, and waits 4096 cycles for the bias before the search.

The figures were taken at the corners tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 105 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives) by `signoff run signoff/stophop.toml` inside the clean-clone `.ci/run` of commit 9e31f0e (CI 9e31f0e below), on the blocks of commit c7aa979, except where the Run column names the clean-clone run of commit 017c820 (CI 017c820), which had the same blocks with release 0.2's boost DAC.

Where a bench prints a row once for each rate, direction or range end, the worst value is given. At fast the divider pushing deck finds no operating point of its own, and starts from its typical solution with the divider held (the note Divider pushing deck at fast: the stand-in never ran). At tt the supply jitter's divider path came out 13.6 ps in CI 017c820 and 4.1 ps in CI e294fe9 and CI 9e31f0e on the same divider, so that path's fit is not repeatable at tt yet, and the larger figure stands. With the holding flops of the attempts in the PFD it came out 70 and 18 ps at tt, because the counter's start state in the pushing deck moved with the flops' start.

| Row | Limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 2.98 | 2.849 | 2.808 | 2.891 | vco, schematic, CI 9e31f0e | met |
| range_high (GHz) | at least 3.12 | 3.244 | 3.227 | 3.261 | vco, schematic, CI 9e31f0e | met |
| band_overlap (MHz) | at least 20 | 36.9 | 28.6 | 45.9 | vco, schematic, CI 9e31f0e | met |
| bandwidth (MHz) | 0.75 to 1.25 | 0.866 to 1.098 | 0.881 to 1.096 | 0.889 to 1.062 | model, CI 9e31f0e | met |
| phase_margin (deg) | at least 50 | 60.4 | 58.9 | 60.1 | model, CI 9e31f0e | met |
| settle_pulsed (us) | at most 2 | 0.44 | 0.33 | 1.01 | model, CI 9e31f0e | met |
| settle_fallback (us) | at most 10 | 1.92 | 1.26 | 1.90 | model, CI 9e31f0e | met |
| supply_jitter (ps pp) | at most 5 | 8.7 (18.1 in CI 017c820) | 31.5 | 13.4 | model, estimate, CI 9e31f0e | missed, listed, three attempts |
| pump_match (%, own row) | at most 5 | 0.19 | 2.66 | 0.09 | pump, schematic, CI 9e31f0e | met |
| boost_turn_on (ns, own row) | at most 3 | 0.44 | 0.60 | 0.35 | pump, schematic, CI 9e31f0e | met |
| pfd_reset_delay (ps, own row) | at least 150 | 265 | 384 | 182 | pfd, schematic, CI 9e31f0e | met |
| early_offset (ps, own row) | at most 5 | 0.03 | 0.03 | 0.26 | pfd, schematic, CI 9e31f0e | met |
| pfd_wrong_sign (ns, own row) | 0 | 9.76 | 9.76 | 9.76 | pfd, schematic, CI 9e31f0e | missed, listed |
| pfd_slip_sign (slips, own row) | 0 | 2 | 2 | 2 | pfd, schematic, CI 9e31f0e | missed, listed |
| pfd_model (cycles, own row) | 0 | 157 | 158 | 156 | pfd, model's detector against the schematic, CI 9e31f0e | missed, listed |
| cold_start (us, own row) | at most 10 | 2.89 | 3.40 | 2.31 | model, CI 9e31f0e | met |
| search_wait (codes, own row) | 0 | 0 | 0 | 0 | model with a start-up deck, CI 9e31f0e | met |
| logic_bench, logic_reset (failures, unknown bits) | 0 | 0, 0 | | | logic, RTL against the model, CI 9e31f0e | met |
| power (mW) | at most 36 | 19.04 | (15.19) | (23.54) | loop, ten transistor cycles at 3.1 GHz, CI 9e31f0e | met (judged at tt) |
| divide_count (own row) | 0 | 0 | 0 | 0 | loop, ten transistor cycles, CI 9e31f0e | met |
| correction (own row) | at most 0.9 | 0.484 | 0.493 | 0.589 | loop, ten transistor cycles, CI 9e31f0e | met |
| lock_typical, lock_corners | at most 0.5 | 0.068 | 0.134 | 0.094 | loop, settling run with behavioural oscillator and divider, CI 9e31f0e | met |
| lock_freq_typical, lock_freq_corners (ppm) | at most 300 | 14.6 | 17.0 | 28.7 | loop, settling run, CI 9e31f0e | met |
| static_offset (ps, own row) | -60 to 60 | +6.5 | +13.0 | +8.8 | loop, settling run, CI 9e31f0e | met |
| agreement_phase (%) | at most 20 | 6.7 | 10.5 | 11.0 | loop, model against the settling run, CI 9e31f0e | met |
| agreement_rate (%) | at most 20 | 11.7 | 19.0 | 14.6 | loop, model against the rate step with the behavioural oscillator and divider, CI 9e31f0e | met |
| jitter, spur, spur_mismatch, flow_setup, flow_hold, flow_routing | | | | | | not built, listed |
| settle_pulsed_stretch (stretch, at most 1 us) | | 0.44 | 0.33 | 1.01 | model, as settle_pulsed | missed at fast (stretch) |
| duty_cycle (stretch) | | | | | outbuf | not built |

A whole `.ci/run` took 33 to 40 minutes on 8 cores with release 0.2's blocks. With the mended blocks every transistor deck runs on the default solver, and the steering DAC adds about 180 devices to the loop, so a held run of the whole loop at 3.0 GHz at fast takes 127 s of analysis time against 61 s before (free30_lock0, `signoff sim` runs on a shared machine). The clean-clone CI of commit 12211e1 took 61 minutes 15 s with 414 minutes of CPU: 337 s for the crossings configuration, 2797 s for the main configuration's rows and 469 s for its planted faults. The loop bench ran three to four ngspice runs a corner side by side and took 2640, 2606 and 2323 s at tt, slow and fast, with 3859 to 4291 s of CPU each. The crossings configuration now runs beside the main one, on the cores that the main one leaves idle, and the clean-clone CI of commit ce1cda5 took 58 minutes 40 s with 415 minutes of CPU (main configuration's rows 2951 s with the crossings beside them, planted faults 470 s), within the 60 minutes planned by 80 s. The run is bound by CPU, so that margin is thin (the note CPU time of the transistor loop). The clean-clone CI of commit 7d63102, which changed only documents and signoff/pending, took 81 minutes 43 s with 565 minutes of CPU and failed: on that run's loaded machine the divider pushing deck ran past its limit of 1200 s of wall time at tt and slow (the note Deck limits in seconds on a loaded machine). Every deck is now limited by a count of time points instead, and the clean-clone CI of commit e294fe9 passed in 82 minutes 23 s with 568 minutes of CPU (main configuration's rows 4003 s with the crossings beside them, planted faults 809 s), with the figures of the table. The hour is not held on every run, and stands in signoff/pending as ci-time. The clean-clone CI of commit 9e31f0e, with the PFD bench's slips and the model's cold start added, passed in 47 minutes 31 s (main configuration's rows 2295 s with the crossings beside them, planted faults 465 s).

The whole transistor loop at every corner would take 20 to 40 minutes a run, so the loop bench follows the specification's two runs. The settling runs at 3.0 and 3.1 GHz start from a 100 ps phase error (div early) at the lock voltage and run 50 reference cycles with the behavioural oscillator and 30/31 divider of `stophop/behave.py`, whose band curves and divider delay are the corner's own transistor calibration, while the bias, PFD, charge pump and loop filter are transistors. The rate step runs the same way with stophop_ctrl in the deck through d_cosim, warm-started with the bank codes and the model's trimmed boost codes. Ten reference cycles of the whole transistor loop at each rate, started in lock from the calibrated preset with the same 100 ps error, count 30 or 31 oscillator cycles in every divided period, bring the error down to at most 0.59 of its start, and give the supply power. The lock rows give the worse of the two rates. The bench took 39 to 44 minutes a corner inside CI 12211e1. `make loop-transistors` runs the settling runs and the rate step on the whole transistor loop instead, about an hour a corner, and is not part of CI. The model takes the pump's measured charge at coincident edges as its PFD widths (the attempt records in doc/attempts), and the rate step agrees within 11.7% at tt, 19.0% at slow and 14.6% at fast. The boost DAC steers standing leg currents between the filter and a dump, so a pulse reaches 90% of its current within 0.6 ns, and the model's measured turn-on tables stay within 1.2% of flat after their first nanosecond.

The model bench measures the blocks on the same corner's netlist (every band's frequency at vmid for the search and the chosen bands' tuning curves, with the real bias and LDO, pump and boost currents, the PFD's widths and the pump's charge at coincident edges, divider delay, and R1, C1, C2, R3 and C3 from the loop filter's netlist), picks the bands as the search does and trims the boost codes with the logic's rule before it times the steps. Supply jitter is the model's response to a 10 mV sine on the whole vdd from 0.1 to 10 MHz, through quasi-static pushing gains and .ac transfers measured at the corner, and it is an estimate.

The crossings configuration (`signoff/crossings.toml`) runs the vco bench and the held-code drift bench at ss with -40 C and 1.14 V, ff with 105 C and 1.14 V, ss with bcs passives at -40 C and ff with wcs passives at 105 C. In the clean-clone run of commit c7aa979 it gave SIGNOFF PASS: range_low 2.9666 GHz at worst (ss, bcs passives, -40 C), range_high 3.1335 GHz at worst (ff, wcs passives, 105 C), band_overlap at least 29.07 MHz and held-code lock voltages from 0.404 to 0.672 V (schematic). The other blocks' benches were run at the same crossings by hand (the note Block benches at the crossings of the ranges). The bias cell holds vref within 0.499 to 0.507 V and the regulator rejects at least 47.2 dB of supply from 0.1 to 10 MHz at all four, and the PFD holds its rows.

The plots in `doc/` are release 0.1's (lock transient of the whole transistor loop, tuning curves and the untrimmed pulsed step, typical, schematic).

![lock transient](doc/lock.png)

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

start and warm_start are commands and read back 0. After reset the logic holds preset high and the pump off until one of them is written. start runs the search: 4096 cycles of wait for the bias cell's filter, then 1024 cycles of divided-edge count for each bank code and rate, then it stores both bank codes, seeds BOOST_UP and BOOST_DN from the two counts times SEED, loads the current rate's code, releases preset and enables the pump. warm_start loads the codes already in the registers (a restored calibration) and releases the loop at the next reference edge with no search.

Once released, the loop must lock within 16 windows of 1024 cycles (163.84 us). Otherwise the logic sets timeout and starts the search again, as after a loss of lock. A failed search still releases the loop on its best codes, so a rate out of reach shows as timeout and search_fail (which each search clears as it begins counting) while the search repeats about every 370 us.

A positive boost code fires bup (source) for PULSE1 cycles, waits GAP cycles and fires bdn for PULSE2 cycles, and a negative code does the reverse. A rate write waits for search_done and for the end of any pulse or trim window. With trim_en set the logic counts early minus late edges of the PFD's sampler for 32 cycles before the rate write and 32 cycles after the second pulse, and moves that direction's code one LSB against the sign of the difference. A baseline that reads one way throughout holds no measure of the lock's static offset, so the window after the pulses is then counted against half the window. A difference within two counts is taken as converged. Each direction keeps its own sign, reversal and step counts, and trim_converged needs four reversals in both. A code at either end, or 64 steps of one direction without convergence, sets fallback, and later steps run without pulses. A step taken while unlocked fires its pulses but does not move the code.

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

```
make loop     # the loop bench at typical: calibration and ten cycles on transistors, settling runs and rate step with the behavioural oscillator (about 25 minutes)
make test     # pytest, then signoff on every configuration, then the open items
```

`make vco`, `make pfd`, `make pfd-lock`, `make pump`, `make model`, `make logic`, `make step` and `make loop-transistors` run the other benches by hand (`CORNER=slow` or `fast` picks a corner). `make pushing-sweep` runs the transient supply sweep from 0.1 to 10 MHz, which takes hours at one corner and stays outside CI (the note Transient pushing sweep). `make divider-split` splits the divider's delay slope against vdd by block, holding one block at a time on a fixed supply (the note Divider delay against the supply). The hand decks in `benches/hand/` run in a folder prepared by `python3 -m stophop.corners CORNER FOLDER`, which writes the corner's header and a `.spiceinit` that finds `spice/` from there. The plots in `doc/` are made from bench run folders by `tools/plots.py`, `spice/counter.sp` is written by `tools/counter_netlist.py`, and `tests/cases/model_typical.json` by `python3 -m stophop.model`.

The project needs these tools on PATH: ngspice 45 with the kit's OSDI models and its XSPICE code models (the rate step runs stophop_ctrl inside ngspice through d_cosim and Icarus's ivlng library), Icarus Verilog 13 (iverilog and vvp), Python 3.11 (numpy, scipy, matplotlib, pytest and cocotb are installed into `build/venv` from `requirements.txt`), GNU make, and `signoff`, the sign-off command installed on the machine. `signoff run` on each configuration in `signoff/` runs every bench at its corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN. The kit is SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `stophop.sp`, the top level that joins them |
| `rtl/` | stophop_ctrl, the control logic |
| `benches/` | command benches run by signoff (`vco.py`, `pfd.py`, `pump.py`, `model.py`, `loop.py`, `logic.py`, `crossing_drift.py`), the step bench, the whole transistor loop bench, the static offset of PFD, pump and filter (`pfd_lock.py`) and the pushing sweep |
| `benches/hand/` | block benches in plain ngspice, run by hand |
| `benches/standins/` | behavioural stand-ins, used only in benches |
| `stophop/` | corners, bench helpers, the measurements, the loop model and its trim, the fit, pushing, the behavioural oscillator and divider, and the d_cosim rate step, with tests in `tests/` |
| `tests/logic/` | the cocotb bench of stophop_ctrl against the model, and the Icarus reset test |
| `tests/faults/` | planted faults for signoff |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | design review, design notes and attempts |
