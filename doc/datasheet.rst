stophop datasheet
=================

stophop is a 3.0/3.1 GHz integer-N PLL in SG13G2 1.2 V CMOS that clocks an
RF-sampling ADC from a 100 MHz reference. The ADC moves its aliases by
switching between the two sample rates, so the PLL steps by 100 MHz within
2 us while its loop stays at about 1 MHz for low spurs and low supply
pickup. At a rate change the divider and the oscillator bank switch, and two
timed boost pulses from the charge pump bring the series capacitor C1 and the
shunt capacitance at vcp to the new rate's voltages together. The slow
pole-zero tail of the narrow loop then never starts. With the pulses off the
loop steps as a plain PLL, which we call fallback.

The IP is one analog top cell (``spice/stophop.sp``) and its control logic
(``rtl/stophop_ctrl.sv``), which runs on the reference clock. The ADC team
connects the reference, the supply, the ADC clock input and the logic's
register port. Everything else stays inside.

Block diagram
-------------

::

                    early ─────────────────────────────┐
    ref ──►┌─────┐ up/dn ┌────────────┐ vcp ┌────────────┐ vtune ┌─────┐ outp/n ┌────────┐
           │ pfd ├──────►│ chargepump ├────►│ loopfilter ├──────►│ vco ├───┬───►│ outbuf ├──► clkp/clkn
    div ──►└─────┘       └─▲───▲──────┘ ser └─────▲──────┘       └─▲─▲─┘   │    └────────┘
     ▲                     │   └─ boost ─► ser    │ preset         │ │     │
     │  ┌─────────┐ clk ┌──┴────────┐             │         bank ──┘ └── vreg ◄─ ldo ◄─ bias
     └──┤ counter │◄────┤ prescaler │◄────────────┼──────────────────────────┘
        └──▲──┬───┘ mc  └───────────┘             │
           a  └────────────── div, early ──► stophop_ctrl (search, lock, registers, pulses, trim)

The reference and the divided clock meet in a tristate PFD with a reset delay.
A cascoded charge pump with a replica-feedback amplifier drives a third-order
passive filter (R1 = 12.5 kOhm, C1 = 54.0 pF, C2 = 2.52 pF, R3 = 5.0 kOhm,
C3 = 0.31 pF and 0.31 pF of varactor load, as fitted at tt in CI 4382648),
and an 8-bit boost DAC in the pump delivers the rate-change
pulses into ser and vcp. The oscillator is an NMOS cross-coupled LC tank on a
regulated 0.95 V rail (vreg) with MOS varactors and a 3-bit switched bank. A
CML divide-by-2/3 prescaler and a TSPC pulse-swallow counter (M = 15, A = 0
or 1) divide by N = 30 or 31. A bandgap-referenced bias cell feeds every
block, and a two-stage CML buffer drives the ADC clock input.

Operation
---------

After reset the logic holds the filter at vmid (preset high) and keeps the
pump off. Writing start (CTRL bit 3) runs the search. It waits 4096 reference
cycles for the bias cell's filters, then counts divided edges over 1024 cycles
for each bank code at each rate, stores the code whose count is nearest 1024
in BANK30 and BANK31 and sets search_done. The two counts seed BOOST_UP and
BOOST_DN one reference cycle later, and no rate step can start in that cycle.
Taking the seed a cycle later keeps its arithmetic out of the last window's
cycle, which the logic needs to meet its 10 ns period at the slow library
corner. rdata shows search_done at the edge that writes the seeds, so a read
that follows a read of search_done gets the new codes. The logic then loads
the current rate's code, releases preset and enables the pump. preset falls
and en rises just after the reference's falling edge, half a period after the
edge that releases the loop. The PFD drops the reference edge before its
enable, so its first reference edge is the next rising one, which pairs with
the nearest div edge, and any phase within half a period is read the near way.
Lock is
declared after four windows of 1024 cycles (41 us) with equal counts. Once
locked, a drift of two counts between divided and reference edges sets lost
and starts the search again. A loop that has not locked within 16 windows
(163.84 us) sets timeout and searches again as well. warm_start skips the
search and releases the loop on the codes already in the registers, for
example a restored calibration.

A write of the rate bit starts a rate step at the next reference edge once
the search is done and any earlier step has ended. The swallow input a and
the bank code change at once, and the pump fires the boost code's direction
for PULSE1 cycles, waits GAP cycles and fires the other direction for PULSE2
cycles (8, 2 and 3 by default). The PFD and the pump keep running throughout.
With trim_en set, the logic counts the PFD's early sampler over 32 cycles
before the write and 32 cycles after the second pulse, and moves that
direction's code one LSB against the sign of the difference. After four
reversals in both directions trim_converged is set. A code at either end, or
64 steps of one direction without convergence, sets fallback, and later steps
run without pulses.

Pins
----

The analog top cell ``stophop``:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V supply and ground of every block
   * - ref
     - input
     - 100 MHz CMOS reference
   * - clkp, clkn
     - output
     - ADC clock, CML, 3.0 or 3.1 GHz
   * - a
     - input, logic
     - swallow control, 0 for N = 30, 1 for N = 31
   * - b0, b1, b2
     - input, logic
     - oscillator bank code, b2 the largest capacitor
   * - en
     - input, logic
     - PFD and charge pump enable
   * - preset
     - input, logic
     - ties vcp and ser to vmid while high
   * - icp0, icp1
     - input, logic
     - pump current code, 50, 100, 150 or 200 uA
   * - bup, bdn
     - input, logic
     - boost pulse, bup sources and bdn sinks
   * - bst0 to bst7
     - input, logic
     - boost DAC magnitude, 1.54 uA a LSB on the series leg at tt
       (CI 4382648, model/tt)
   * - div
     - output, logic
     - divided clock, 100 MHz in lock
   * - early
     - output, logic
     - PFD's early sampler, div clocked on ref
   * - vtune, vcp, ser, vreg
     - analog
     - loop filter nodes and the oscillator rail, brought out for the
       testbenches' probes. A load on them changes the loop.

The control logic ``stophop_ctrl``:

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Connects to
   * - clk
     - 1
     - input
     - the reference (ref)
   * - rst_n
     - 1
     - input
     - asynchronous reset, low active
   * - div, early
     - 1, 1
     - input
     - stophop's div and early
   * - addr, wdata, we
     - 4, 9, 1
     - input
     - register port of the host
   * - rdata
     - 9
     - output
     - register port of the host, valid one clock after addr
   * - a, bank
     - 1, 3
     - output
     - a and b2..b0
   * - preset, pump_en
     - 1, 1
     - output
     - preset and en
   * - icp
     - 2
     - output
     - icp1, icp0
   * - bup, bdn, bst
     - 1, 1, 8
     - output
     - bup, bdn and bst7..bst0

Registers
---------

The register port is synchronous to clk. rdata is registered, so it shows
the addressed register one clock after addr.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - CTRL
     - 0 rate (0 for 3.0 GHz, 1 for 3.1 GHz), 1 pulses_en, 2 trim_en,
       3 start, 4 warm_start. start and warm_start are commands and read 0.
     - 0x006
   * - 1
     - STATUS
     - 0 locked, 1 search_done, 2 search_fail, 3 fallback, 4 trim_converged,
       5 lost, 6 timeout. Read only, except that any write clears the sticky
       lost and timeout.
     - 0
   * - 2
     - ICP
     - 1:0 pump current code (50, 100, 150 or 200 uA)
     - 1
   * - 3
     - BANK30
     - 2:0 bank code of 3.0 GHz, written by the search
     - 0
   * - 4
     - BANK31
     - 2:0 bank code of 3.1 GHz, written by the search
     - 0
   * - 5
     - PULSE1
     - 8:0 first pulse in reference cycles
     - 8
   * - 6
     - GAP
     - 8:0 gap in reference cycles
     - 2
   * - 7
     - PULSE2
     - 8:0 second pulse in reference cycles
     - 3
   * - 8
     - BOOST_UP
     - 8 sign (1 for negative), 7:0 magnitude, code of the step to 3.1 GHz
     - 0
   * - 9
     - BOOST_DN
     - 8 sign, 7:0 magnitude, code of the step to 3.0 GHz
     - 0
   * - 10
     - SEED
     - 8:0 boost LSBs per search count, 4 fractional bits
     - 198 (12.375)
   * - 11 to 15
     - none
     - read 0
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.14 to 1.26 V (1.2 V +-5%)
   * - Temperature
     - -40 to 105 C
   * - Reference
     - 100 MHz CMOS square wave. The testbenches drive it from a 50 ps edge
       through 100 Ohm and two inverters on their own supply.
   * - Output load
     - 200 fF on each of clkp and clkn (the ADC clock input)
   * - Pump current
     - code 1 (100 uA), with which every loop figure was taken
   * - Output frequency
     - 3.0 GHz (N = 30) or 3.1 GHz (N = 31)

The figures were taken at three corners. The configuration of the crossings
checks the oscillator's range and the held-code drift at four further
combinations of the ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - slow
     - ss
     - 1.14
     - 105
     - wcs
   * - fast
     - ff
     - 1.26
     - -40
     - bcs
   * - ss_cold_low (crossing)
     - ss
     - 1.14
     - -40
     - wcs
   * - ff_hot_low (crossing)
     - ff
     - 1.14
     - 105
     - bcs
   * - ss_bcs_cold (crossing)
     - ss
     - 1.14
     - -40
     - bcs
   * - ff_wcs_hot (crossing)
     - ff
     - 1.26
     - 105
     - wcs

At the crossings the oscillator covers 2.9665 to 3.1265 GHz at worst
(ss_bcs_cold and ff_wcs_hot), adjacent bands overlap by at least 31.49 MHz,
and a bank code found at -40 or 105 C and held at the other locks between
0.4014 and 0.6409 V (schematic, crossings configuration in CI 4382648 and CI
34ecbfe).

Results
-------

Two clean-clone CI runs, each of ``signoff run`` on every configuration in
``signoff/``, give the figures below. The CI run of commit 4382648 (CI
4382648) simulated the charge pump's schematic and passed with the open items
below. The CI run of commit 34ecbfe (CI 34ecbfe) ran every bench that
simulates the pump (pump, spur, margin, loop and model) on the drawn pump's
extraction, on the drawing with the vcp legs' cascodes beside their switches
(Charge pump layout below), and ran the release 0.4 benches (jitter, outbuf,
flow). The CI run of commit 1d6cddc (CI 1d6cddc), on the same drawing, gave
every figure of CI 34ecbfe again but for the rows that name it: the jitter,
which now takes the PFD's and the divider's stages, the PFD's model rows,
whose race runs start from the wrap's state, and spur_balance. The run folders
are ``build/signoff/stophop/spec/BENCH/CORNER`` and
``build/signoff/chargepump/spec/spur/CORNER`` of each clone.

A row that names no run comes from CI 4382648, and its drawn pump figures
from CI 34ecbfe follow it. The Source column says where a figure comes from:

- schematic: the kit's devices with junction areas and estimated wire loads,
- model: the edge-by-edge loop model fitted at the same corner to the
  schematic's block benches, with the pump's schematic or its extraction,
- settling run: transistor bias, PFD, pump and filter with a behavioural
  oscillator and divider fitted at the corner, as the specification allows
  where the whole loop would take over 30 minutes a corner,
- extracted: the drawn charge pump, extracted with capacitance only, with
  parallel fingers merged back into the schematic's devices and, in CI
  34ecbfe, the couplings under 1% of both nets' capacitance grounded,
- OpenROAD flow: the routed layout of stophop_ctrl with the flow's own
  extraction.

Where a bench prints a row more than once (each rate, direction, range end or
divider start), the worst value at that corner is given.

Specification rows
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Status
   * - range_low (GHz)
     - at most 2.98
     - 2.849
     - 2.808
     - 2.891
     - vco bench, schematic
     - met
   * - range_high (GHz)
     - at least 3.12
     - 3.236
     - 3.219
     - 3.254
     - vco bench, schematic
     - met
   * - band_overlap (MHz)
     - at least 20
     - 39.10
     - 30.89
     - 47.32
     - vco bench, schematic
     - met
   * - bandwidth, open-loop crossover (MHz)
     - 0.75 to 1.25
     - 0.874 to 1.111
     - 0.897 to 1.109
     - 0.889 to 1.073
     - model, schematic pump, both rates at the lock voltage and both ends of the lock range
     - met
   * -
     -
     - 0.874 to 1.111
     - 0.897 to 1.109
     - 0.889 to 1.073
     - model, drawn pump, CI 34ecbfe
     - met
   * - phase_margin (deg)
     - at least 50
     - 60.33
     - 58.76
     - 60.08
     - model, schematic pump, as bandwidth
     - met
   * -
     -
     - 60.33
     - 58.76
     - 60.08
     - model, drawn pump, CI 34ecbfe
     - met
   * - jitter (ps rms, 10 kHz to 50 MHz)
     - at most 1.5
     - 1.019
     - 1.133
     - 1.005
     - model, estimate from the tank's impulse sensitivity and .noise of every block, the PFD's and divider's stages included, reference noiseless, drawn pump, CI 1d6cddc
     - met
   * - supply_jitter (ps pp)
     - at most 5
     - 19.59
     - 34.41
     - 15.12
     - model, estimate from schematic pushing runs, schematic pump
     - missed
   * -
     -
     - 19.30
     - 33.95
     - 14.95
     - model, estimate, drawn pump, CI 34ecbfe
     - missed
   * - settle_pulsed (us)
     - at most 2
     - 0.47
     - 0.22
     - 1.05
     - model after trim, both directions, schematic pump
     - met
   * -
     -
     - 0.47
     - 0.22
     - 1.05
     - model, drawn pump, CI 34ecbfe
     - met
   * - settle_pulsed_stretch (us)
     - at most 1 (stretch)
     - 0.47
     - 0.22
     - 1.05
     - model, as settle_pulsed, schematic pump
     - missed at fast
   * -
     -
     - 0.47
     - 0.22
     - 1.05
     - model, drawn pump, CI 34ecbfe
     - missed at fast
   * - settle_fallback (us)
     - at most 10
     - 2.05
     - 1.09
     - 1.93
     - model, both directions, schematic pump
     - met
   * -
     -
     - 2.05
     - 1.09
     - 1.93
     - model, drawn pump, CI 34ecbfe
     - met
   * - spur (dBc)
     - at most -45
     - -96.40
     - -108.13
     - -95.63
     - spur bench, schematic pump
     - met
   * -
     -
     - -97.98
     - -102.04
     - -97.52
     - spur bench, extracted pump, CI 34ecbfe
     - met
   * - spur_balance
     - at least 1
     - 1
     - 1
     - 1
     - spur bench, extracted pump: a static offset within the 9 ns reach balances the pump at both rates, CI 1d6cddc
     - met
   * - spur_mismatch (dBc)
     - at most -45
     - -95.65 (8 samples)
     -
     -
     - spur bench, schematic pump, mismatch at tt
     - met
   * -
     -
     - -95.58 (8 samples)
     -
     -
     - spur bench, extracted pump, CI 34ecbfe
     - met
   * - duty_cycle (%)
     - 48 to 52 (stretch)
     - 49.52 to 50.12 (8 samples)
     -
     -
     - outbuf bench, schematic, mismatch at tt, CI 34ecbfe
     - met
   * - power (mW)
     - at most 36
     - 19.07
     - (15.21)
     - (23.56)
     - loop bench, ten transistor cycles at 3.1 GHz, schematic pump
     - met, judged at tt
   * -
     -
     - 19.07
     - (15.21)
     - (23.57)
     - loop bench, drawn pump, CI 34ecbfe
     - met, judged at tt
   * - lock_typical, lock_corners (ratio)
     - at most 0.5
     - 0.0499
     - 0.0863
     - 0.0685
     - loop bench, settling run, schematic pump
     - met
   * -
     -
     - 0.0774
     - 0.0879
     - 0.0436
     - loop bench, settling run, drawn pump, CI 34ecbfe
     - met
   * - lock_freq_typical, lock_freq_corners (ppm)
     - at most 300
     - 14.19
     - 36.10
     - 42.54
     - loop bench, settling run, schematic pump
     - met
   * -
     -
     - 20.59
     - 42.86
     - 45.46
     - loop bench, settling run, drawn pump, CI 34ecbfe
     - met
   * - agreement_phase (%)
     - at most 20
     - 10.41
     - 12.11
     - 12.61
     - model against the settling run and the ten transistor cycles, schematic pump
     - met
   * -
     -
     - 9.95
     - 12.65
     - 12.70
     - the same, drawn pump, CI 34ecbfe
     - met
   * - agreement_rate (%)
     - at most 20
     - 16.23
     - 59.37
     - 20.54
     - model against the rate step with stophop_ctrl in the deck, schematic pump
     - missed at slow and fast
   * -
     -
     - 21.54
     - 55.96
     - 24.79
     - the same, drawn pump, CI 34ecbfe
     - missed
   * - logic_bench (failures)
     - 0
     - 0
     -
     -
     - cocotb bench of the RTL against the model
     - met
   * - logic_reset (unknown outputs)
     - 0
     - 0
     -
     -
     - Icarus reset test of the RTL
     - met
   * - flow_setup (ns)
     - at least 0
     - 1.144
     -
     -
     - OpenROAD flow, slow and fast libraries, 5% derate, routed layout with the flow's extraction, hand run build/hand/flow-fall on commit db505ec
     - met
   * - flow_hold (ns)
     - at least 0
     - 0.071
     -
     -
     - OpenROAD flow, the same run
     - met
   * - flow_routing (violations)
     - 0
     - 0
     -
     -
     - OpenROAD flow, detailed routing, the same run
     - met

The logic rows are the same in CI 4382648 and in CI 34ecbfe, whose logic takes
the search's seed a cycle later.

The drawn charge pump has its own configuration:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Status
   * - spur (dBc)
     - at most -45
     - -97.98
     - -102.04
     - -97.52
     - spur bench, extracted pump with parallel fingers merged, CI 34ecbfe
     - met
   * - spur_balance
     - at least 1
     - 1
     - 1
     - 1
     - the same bench, CI 1d6cddc
     - met
   * - DRC, LVS
     - 0 errors, match
     - 0, match
     -
     -
     - kit's DRC deck and LVS, CI 34ecbfe
     - met

Block rows
~~~~~~~~~~

These rows are the project's own, held by the same configuration.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Status
   * - pfd_reset_delay (ps)
     - at least 150
     - 435.4
     - 620.5
     - 304.7
     - pfd bench, schematic
     - met
   * - early_offset (ps)
     - at most 5
     - 0.03
     - 0.03
     - 0.26
     - pfd bench, schematic
     - met
   * - pfd_wrong_sign (ns)
     - 0
     - 0
     - 0
     - 0
     - pfd bench, schematic
     - met
   * - pfd_slip_sign (slips)
     - 0
     - 0
     - 0
     - 0
     - pfd bench, schematic
     - met
   * - pfd_enable (ps)
     - at most 20
     - 7.8
     - 8.2
     - 6.5
     - pfd bench, en just after ref's falling edge, div ahead of the released
       ref edge, schematic, hand runs build/signoff/pfd-tt-fall, -slow-fall
       and -fast-fall on commit db505ec
     - met
   * - pfd_enable_lag (ps)
     - at most 20
     - 2.2
     - 3.6
     - 1.9
     - pfd bench, div behind the released ref edge, the same runs
     - met
   * - pfd_model (cycles)
     - 0
     - 0
     - 0
     - 0
     - model's detector, with the race and the held edge's delay from the wrap's state, against the schematic, CI 1d6cddc
     - met
   * - pfd_race_state
     - at least 1
     - 1
     - 1
     - 1
     - pfd bench, race runs in the wrap's state, schematic, CI 1d6cddc
     - met
   * - pump_match (%)
     - at most 5
     - 0.193
     - 2.658
     - 0.086
     - pump bench, schematic
     - met
   * -
     -
     - 0.193
     - 2.658
     - 0.086
     - pump bench, extracted, CI 34ecbfe
     - met
   * - boost_turn_on (ns)
     - at most 3
     - 0.44
     - 0.60
     - 0.35
     - pump bench, schematic
     - met
   * -
     -
     - 1.15
     - 1.67
     - 0.85
     - pump bench, extracted, CI 34ecbfe
     - met
   * - bank_kick (ps)
     - at most 10
     - 6.23
     - 8.65
     - 3.34
     - bank bench, schematic, the worse direction
     - met
   * - cold_start (us)
     - at most 10
     - 2.91
     - 3.39
     - 2.45
     - model, from the search's worst residual, schematic pump
     - met
   * -
     -
     - 2.91
     - 3.39
     - 2.45
     - model, drawn pump, CI 34ecbfe
     - met
   * - cold_start_tables (mV)
     - 0
     - 0
     - 0
     - 0
     - model, schematic pump
     - met
   * -
     -
     - 0
     - 0
     - 0
     - model, drawn pump, CI 34ecbfe
     - met
   * - search_wait (codes)
     - 0
     - 0
     - 0
     - 0
     - model with a start-up deck of the schematic, schematic pump
     - met
   * -
     -
     - 0
     - 0
     - 0
     - the same, drawn pump, CI 34ecbfe
     - met
   * - static_offset (ps)
     - -60 to 60
     - -5.17
     - +7.79
     - +5.86
     - loop bench, settling run, schematic pump
     - met
   * -
     -
     - -8.13
     - +7.76
     - -4.97
     - loop bench, settling run, drawn pump, CI 34ecbfe
     - met
   * - divide_count
     - 0
     - 0
     - 0
     - 0
     - loop bench, ten transistor cycles, schematic pump
     - met
   * -
     -
     - 0
     - 0
     - 0
     - the same, drawn pump, CI 34ecbfe
     - met
   * - correction (ratio)
     - at most 0.9
     - 0.6683
     - 0.7187
     - 0.7008
     - loop bench, ten transistor cycles, schematic pump
     - met
   * -
     -
     - 0.6895
     - 0.7330
     - 0.7117
     - the same, drawn pump, CI 34ecbfe
     - met

Rows not met
~~~~~~~~~~~~

Each of these stands in the project's list of open items and is printed by
CI.

- supply_jitter is 19.59, 34.41 and 15.12 ps peak to peak at tt, slow and
  fast against 5 ps (19.30, 33.95 and 14.95 ps on the drawn pump).
  The divider and PFD delay on the raw vdd leads it (15.1, 27.7 and 10.6 ps
  of it), with -638 ps/V of feedback delay at tt. Three attempts are
  recorded. The third, a regulated divider rail, cut the divider's slope to
  +45 to +84 ps/V but left the oscillator's own paths over the row at slow.
- agreement_rate is 59.37% at slow and 20.54% at fast (16.23% at tt) on the
  pump's schematic, and 21.54, 55.96 and 24.79% at tt, slow and fast on the
  drawn pump (26.81, 56.64 and 25.02% on its earlier drawing, CI e84e6f1). The
  model takes one turn-on table for both boost legs. On the earlier drawing
  the sink's vcp leg started the wrong way and took about 4 ns to reach its
  current, and with its cascodes beside its switches that leg loses 3.8 fC in
  place of 19.5 fC at tt (the note Boost vcp leg on the drawn pump), which
  took the rows at tt and fast about five and half a point closer.
  At slow the whole transistor step's deviation is under 2 MHz and the
  largest difference falls in the bank switch's own cycle. Seven attempts are
  recorded (the attempt records Rate-step agreement, and the note Model
  against the whole transistor loop).
The open items also hold the following:

- CI 1d6cddc took 92 min 38 s. The loop benches take about 5,000 to 6,100 s of
  CPU a corner, so the specification's aim of 30 minutes is not held.

The jitter estimate takes the tank's slow noise at an upper bound (Jitter
budget below); that is an estimate's bound, not an open item.

settle_pulsed_stretch is 1.05 us at fast on the pump's schematic against the
stretch goal of 1 us. A stretch row gates nothing and is not an open item.

Rate steps
----------

The model runs each step from a settled lock at the old rate, with the bank
transient that the corner's own bank-step deck measured for that direction.
The pulsed steps use the codes that the logic's trim reached on the model.
Settling is the time from the rate write until the frequency, averaged over
each reference cycle, stays within 100 kHz of the new rate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bands (3.0, 3.1 GHz)
     - Trimmed codes (up, down)
     - Pulsed up, down (us)
     - Fallback up, down (us)
   * - tt
     - 4, 2
     - +41, -43
     - 0.42, 0.47
     - 2.05, 2.05
   * - slow
     - 4, 2
     - +4, -8
     - 0.13, 0.22
     - 1.09, 1.07
   * - fast
     - 5, 3
     - +77, -77
     - 1.05, 1.03
     - 1.85, 1.93

.. figure:: steps_tt.png

   Frequency error after the rate write, 3.0 to 3.1 GHz and back, with pulses
   and in fallback, model fitted at tt (CI 34ecbfe, model/tt). The grey band
   is +-100 kHz.

.. figure:: steps_slow.png

   The same at slow (CI 34ecbfe, model/slow).

.. figure:: steps_fast.png

   The same at fast (CI 34ecbfe, model/fast), where the pulsed step is the
   slowest of the three corners.

On the drawn pump (CI 34ecbfe, model/CORNER) the bands, trimmed codes and
settling times are those of the table at every corner. Note that the model's rate step agrees with the transistors within
20% only at tt on the pump's schematic, and at no corner on the drawn pump
(agreement_rate above).

Supply ripple
-------------

A 10 mV sine on the whole vdd moves the output edges through six paths: the
tank's frequency against vreg (regulator), against vvar (varactor bias),
against the bias cell's supply (tail bias) and against vdd with those held
(tank on vdd), and the delay of the divider and PFD and of the output buffer.
The model takes quasi-static pushing gains and the .ac transfers from vdd,
measured on the schematic at the corner, and shapes each path with the loop.
This is an estimate, and the table gives the worst over 0.1 to 10 MHz of each
path alone.

.. list-table::
   :header-rows: 1

   * - Path (ps pp, worse rate: N = 31, 30 and 31)
     - tt
     - slow
     - fast
   * - divider and PFD delay
     - 15.13
     - 27.66
     - 10.56
   * - tank on vdd
     - 3.17
     - 6.33
     - 0.86
   * - varactor bias
     - 1.82
     - 2.38
     - 1.88
   * - tail bias
     - 1.56
     - 1.30
     - 2.64
   * - output buffer
     - 0.23
     - 0.26
     - 0.16
   * - regulator
     - 0.05
     - 0.11
     - 0.35
   * - total, with phases
     - 19.59
     - 34.41
     - 15.12

On the drawn pump (CI 34ecbfe) the totals are 19.30 ps at tt (N = 31), 33.95
ps at slow (N = 30) and 14.95 ps at fast (N = 31). The divider and PFD delay
gives 14.83, 27.19 and 10.39 ps there.

.. figure:: supply_tt.png

   Supply jitter by path against the sine's frequency, N = 31, model at tt
   (CI 34ecbfe, model/tt). The dotted line is the specification's 5 ps.

.. figure:: supply_slow.png

   The same at slow, N = 30 (CI 34ecbfe, model/slow).

.. figure:: supply_fast.png

   The same at fast, N = 31 (CI 34ecbfe, model/fast).

The quasi-static prediction is checked on transistors by ``make
pushing-sweep``, which puts the sine on the bias, regulator and tank with its
loads, loop open, and fits the tank's frequency deviation. Its recorded run
(the note Transient pushing sweep, schematic, tt, band 5 at 0.63 V, run
folder build/supply/sweep-tt, recorded with 7fff729) is older than CI 4382648
and ran on a different band, so it checks the method rather than today's
curve.

.. list-table::
   :header-rows: 1

   * - Sine (MHz)
     - Measured (kHz)
     - Predicted (kHz)
     - Ratio
   * - 10
     - 59.4
     - 71.8
     - 0.83
   * - 3.16
     - 42.2
     - 46.6
     - 0.91
   * - 1
     - 50.2
     - 46.8
     - 1.07
   * - 0.316
     - not run
     - 83.9
     -
   * - 0.1
     - not run
     - 186
     -

The points at 0.316 and 0.1 MHz need about one and three hours of CPU and
were not run.

.. figure:: pushing_tt.png

   Tank frequency deviation for the sine: the model's quasi-static curve of
   CI 34ecbfe (model/tt, N = 31, band 2 at 0.53 V) beside the recorded sweep's
   measured points and its own predictions.

Jitter budget
-------------

The jitter is an estimate, because ngspice has no periodic noise analysis and
its devices are silent in a transient. The model bench measures the tank's
impulse sensitivity with 20 small charge kicks in one transient, takes each
block's noise from .noise at bias points of its cycle, and shapes every source
by the fitted loop at each rate's lock voltage (the note Random jitter
estimate). The PFD's and the divider's stages each give their edge's timing
noise from .noise at the bias points of that edge (the note Jitter over the
plan's budget at two sources). The figures come from the model bench in CI
1d6cddc (model/CORNER, drawn pump), for the worse rate at each corner: N = 31
at tt and N = 30 at slow and fast. The other rate gives 0.996, 1.038 and
0.996 ps in total.

.. list-table::
   :header-rows: 1

   * - Source (ps rms, 10 kHz to 50 MHz)
     - tt
     - slow
     - fast
   * - oscillator (tank deck with bias, regulator and loads)
     - 0.823
     - 0.865
     - 0.895
   * - charge pump, with its bias
     - 0.541
     - 0.655
     - 0.410
   * - loop filter (R1 and R3)
     - 0.201
     - 0.223
     - 0.160
   * - regulator (vreg's noise through the tank's pushing)
     - 0.016
     - 0.046
     - 0.051
   * - PFD, both paths through its input buffer, inverters and flops
     - 0.134
     - 0.191
     - 0.090
   * - divider, from the prescaler's clock buffer to the counter's output
     - 0.099
     - 0.132
     - 0.076
   * - total (limit 1.5)
     - 1.019
     - 1.133
     - 1.005

The estimate reads high in one place and low in another. The tank's slow
noise (flicker, and the bias and tail noise that the tail filter passes) is
taken at the upper bound of its upconversion, because the held .noise points
do not give each device's sign over the cycle. It carries most of the
oscillator's share, 78% of which lies between 100 kHz and 1 MHz, so the true
figure can be well below 0.823 ps (the note Jitter over the plan's budget at
two sources).

The IP's figure takes the reference as noiseless. The reference's own noise
reaches the output low-passed by the loop and adds in power. As a stated
example, a reference of -150 dBc/Hz flat at 100 MHz adds 0.110 ps rms over
10 kHz to 50 MHz at tt (3.0 GHz), and one of -160 dBc/Hz adds 0.035 ps. Both
come from the model's closed loop at tt (CI 1d6cddc, model/tt, printed by
``tools/plots.py --reference-noise``), and slow and fast give 0.100 to
0.107 ps for the first.

.. figure:: phase_noise_tt.png

   Phase noise by source at the output, 3.1 GHz, an estimate from the model
   bench at tt on the drawn pump (CI 1d6cddc, model/tt). The dotted lines mark
   10 kHz and 50 MHz.

Lock and tuning
---------------

.. figure:: lock_tt.png

   Lock from a 100 ps phase error at both rates, settling run against the
   model started from the same state, drawn pump (CI 34ecbfe, loop/tt).

.. figure:: tuning_tt.png

   The eight bands against vtune with the prescaler and buffer as loads,
   schematic (CI 34ecbfe, vco/tt). The grey band is the specification's
   2.98 to 3.12 GHz.

Charge pump layout
------------------

The charge pump is drawn in Magic (``make layout``). Every finger is a kit
device of its own, the DAC's unit fingers and the up and down sources are
interleaved with dummies at the row ends. The capacitors sit at the top, the
amplifier and bias rows below them, and the DAC and pump array at the bottom,
with their switch rows in the middle. Each boost vcp leg's cascode sits in the
switch row beside its switch and dump, so the switch node stays within one
channel at 3.7 to 9.2 fF. With the cascode in the cascode row that node
carried 29 to 47 fF, and the sink's vcp leg started the wrong way (the note
Boost vcp leg on the drawn pump).

The present drawing (commit 8dc2eb5) covers 67,882 um2. The kit's DRC deck
(density and antenna rules not run) and LVS pass on it, and every bench that
lists the pump ran on its extraction in CI 34ecbfe (pump, spur, margin, loop
and model). CI e84e6f1 ran the earlier drawing, of 73,611 um2, whose
agreement_rate stands in Rows not met.

.. figure:: chargepump_layout.png

   The drawn charge pump at commit 8dc2eb5, picture by KLayout from
   ``tools/layout_png.py`` (``make layout-png``).

Making the plots
----------------

``tools/plots.py`` draws every plot here from bench run folders. The model's
steps and supply curves are computed again from the run's ``fit.json``,
bank-step waves and pushing files, and the script stops if a settling time or
a supply figure differs from the one the run printed. The oscillator, lock,
step, supply and phase noise plots came from CI 34ecbfe by::

    S=build/signoff/stophop/spec
    python3 tools/plots.py --label "CI 34ecbfe" --vco $S/vco/tt --loop $S/loop/tt \
        --model $S/model/tt $S/model/slow $S/model/fast --pushing $S/model/tt \
        --reference-noise -150 -160 --noise $S/model/tt

``--noise FOLDER`` draws the phase noise by source from a model bench run
folder and prints each source's rms jitter over 10 kHz to 50 MHz. It reads
``phase_noise30.csv`` and ``phase_noise31.csv``, each with a column
frequency_hz (rising, covering 10 kHz to 50 MHz), one column a source and a
column total, all in dBc/Hz single sideband at the output, and draws the rate
with the larger total. Both sidebands are counted in the jitter. The figures
it printed for CI 34ecbfe match the run's own jitter_ps and jitter_SOURCE_ps.

``--sweep`` takes a recorded transient sweep other than
``tests/cases/pushing_sweep_tt.csv``.
