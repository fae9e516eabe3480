# stophop

stophop is a 3.0/3.1 GHz integer-N PLL in SG13G2 1.2 V CMOS that clocks an RF-sampling ADC from a 100 MHz reference. The ADC switches between the two sample rates to move its aliases, so the loop has to step by 100 MHz quickly while its bandwidth stays at 1 MHz for low spurs and low supply pickup. We do this with two-pulse loop-filter charge control. At a rate change the divider and the oscillator bank switch, and two timed boost pulses from the charge pump charge the series capacitor C1 and the shunt capacitance at vcp to the new rate's voltages together, so the slow pole-zero tail of the narrow loop never starts. With the pulses off the loop steps as a plain PLL.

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

Release 0.1 closes the whole loop on transistors. Every figure below comes from the schematic (kit devices, junction areas from the kit, estimated wire loads), from the named bench at the named corner. No layout has been drawn, so nothing here is extracted. Rows that are not met, and every part not built yet, are listed in `signoff/pending` and printed by CI.

Figures from the `signoff run signoff/stophop.toml` inside one `.ci/run` of a clean clone of the committed sources, schematic, at the corners tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 105 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives).

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 2.98 | 2.869 | 2.812 | 2.923 | vco | met |
| range_high (GHz) | at least 3.12 | 3.245 | 3.203 | 3.282 | vco | met |
| band_overlap (MHz) | at least 20 | 38.4 | 30.5 | 47.6 | vco | met |
| power at 3.1 GHz (mW) | at most 36 | 17.8 | | | loop | met |
| lock_typical, lock_corners (settle_ratio) | at most 0.5 | 0.161 | 0.396 | 0.118 | loop | met |
| lock_freq_typical, lock_freq_corners (ppm) | at most 300 | 19.8 | 20.3 | 27.5 | loop | met |
| pfd_reset_delay (ps, own row) | at least 150 | 265 | 384 | 182 | pfd | met |
| early_offset (ps, own row) | at most 5 | 0.03 | 0.03 | 0.26 | pfd | met |
| bandwidth, phase_margin, jitter, supply_jitter, settle_pulsed, settle_fallback | | | | | model | not built, pending |
| spur, spur_mismatch | | | | | spur | not built, pending |
| agreement_phase, agreement_rate | | | | | agreement | not built, pending |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_routing | | | | | logic, flow | not built, pending |
| duty_cycle, settle_pulsed_stretch (stretch) | | | | | outbuf, model | not built |

The lock rows give the worse of the two rates. Each loop run starts from the band nearest the rate at vmid (bands 5 and 2 at tt, 3 and 1 at slow, 6 and 4 at fast), with ser within 0.15 mV of the lock voltage read from held runs of the same netlist and a 100 ps phase error (div early), and runs 50 reference cycles. The phase error then is 14 ps at 3.0 GHz and 16 ps at 3.1 GHz at tt. Its trajectory is below, and `doc/tuning.png` shows the band curves of the same run's vco bench.

![lock transient](doc/lock.png)

The loop filter alone, with the plan's gain and the kit's rppd and MIM, crosses over at 0.99 MHz with 59 degrees of margin at tt and stays within 0.81 to 1.17 MHz and above 57 degrees over the corners and gain budgets (`benches/hand/loop_ac.sp`, a linear AC run). This is not the model's bandwidth row, which comes with release 0.2.

The pulsed rate step on transistors (`make step`, outside CI, typical, schematic) is below. The bank switches from band 5 to band 2 and the pump fires a down pulse of 8 reference cycles, a gap of 1 and an up pulse of 3 at boost code 102, which comes from the design equations and the measured lock voltages and has not been trimmed. The frequency is within 1.5 MHz of 3.1 GHz 150 ns after the switch, but the 100 kHz band was not reached within the 1.2 us run (130 kHz high at its end). The residual is a phase error of about 150 ps that the zero then takes out slowly, and the boost trim of release 0.2 exists to remove it (`doc/notes/step-first-transistor-run.rst`).

![pulsed step](doc/step.png)

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

```
make loop     # closed loop on transistors at typical, prints its figures (about 30 minutes)
make test     # pytest, then signoff on every configuration, then the open items
```

`make vco`, `make pfd` and `make step` run the other benches by hand (`CORNER=slow` or `fast` picks a corner), and `make step` takes about an hour. A whole `make test` took 36 minutes on 8 cores, almost all of it the loop bench. The hand decks in `benches/hand/` run in a folder prepared by `python3 -m stophop.corners CORNER FOLDER`, which writes the corner's header and a `.spiceinit` that finds `spice/` from there. The plots in `doc/` are made from bench run folders by `tools/plots.py`, and `spice/counter.sp` is written by `tools/counter_netlist.py`.

The project needs these tools on PATH: ngspice 45 with the kit's OSDI models, Python 3.11 (numpy, scipy, matplotlib, pytest and cocotb are installed into `build/venv` from `requirements.txt`), GNU make, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/stophop.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN. The kit is SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `stophop.sp`, the top level that joins them |
| `benches/` | command benches run by signoff (`vco.py`, `pfd.py`, `loop.py`) and the step bench |
| `benches/hand/` | block benches in plain ngspice, run by hand |
| `benches/standins/` | behavioural stand-ins, used only in benches |
| `stophop/` | corners, bench helpers and the measurements, with tests in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and attempts |
