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

RESULTS_TABLE

The pulsed rate step on transistors (`make step`, outside CI) is shown below. STEP_TEXT

![pulsed step](doc/step.png)

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

```
make loop     # closed loop on transistors at typical, prints its figures (about 25 minutes)
make test     # pytest, then signoff on every configuration, then the open items
```

`make vco`, `make pfd` and `make step` run the other benches by hand (`CORNER=slow` or `fast` picks a corner), and `make step` takes about an hour.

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
