Model tables from rail to rail
==============================

The loop model reads two measured tables at every step: the pump's up and down currents against vcp, and the running band's frequency against vtune.
The model bench now measures both from 50 mV over ground to 50 mV under vdd, which holds every vcp and vtune that the cold starts reach at the three corners, so the model no longer holds or extends a table there.

==============  ==========================================================================
Table           Points
==============  ==========================================================================
pump currents   every 25 mV from 0.05 V to vdd − 0.05 V, picked from one 5 mV DC sweep for
                each code and direction, which also lands on vdd − 0.05 V at slow and fast
band curves     every 50 mV from 0.05 V to vdd − 0.05 V, and vdd − 0.05 V itself where it
                falls between two steps, the window in deck ``tuneB`` and the rest in
                ``tuneBrails``
==============  ==========================================================================

Kvco, the lock voltage, the lock range and the pump currents at vmid are still read from the 0.30 to 0.80 V window's own points.
The model's ``Curve`` fits the window's points with their own natural spline, exactly as before, and joins the points outside to the window's ends with a monotone cubic (PCHIP).
The pump table keeps the window's 25 mV points, so a reading inside the window is the same number as before.
At 0.80 V exactly the curve's slope is that of the outer piece, which no fit reads.

Cause
-----

The tables used to stop at the 0.30 to 0.80 V window.
Beyond it the model held the pump's end current and drew each band's curve on as a straight line with its end slope.
A large phase error drives the loop far outside the window, and there the transistors differ from both.
At tt the sink falls from 95 µA at 0.30 V to 62 µA at 0.10 V and 36 µA at 0.05 V (code 1), because its cascode runs out of headroom, and the source falls from 97 µA at 0.85 V to 85 µA at 1.0 V and 29 µA at 1.15 V.
Each band flattens towards either rail as the varactor leaves its steep region. Band 4 rises by only 1.7 MHz from 0.05 to 0.10 V, against 8.3 MHz from 0.30 to 0.35 V, so the straight line read 9 MHz low at 0.14 V and 12 MHz high at 1.0 V.
These figures are from the model bench at tt (``build/hand/model-tt``, schematic).
Holding the sink's full current overstates the pump near ground, and the design review found the model correcting a large phase error about a third faster than the transistors there (Review at the acquisition and evidence repairs). The cold start from the search's worst residual runs through the same region.

Why these points
----------------

The sink's roll-off spans about the last 0.25 V above ground, and the source's the last 0.3 V under vdd.
On a 25 mV step a straight line between the points stays within 0.8% of the 5 mV sweep at every code (0.29 µA at code 1, worst at 0.06 V, in the model bench at tt, ``build/hand/model-tt``), so the table resolves the roll-off without more points.
The DC sweep is cheap, so it runs at 5 mV to land on vdd − 0.05 V at every corner (1.09 V at slow, 1.21 V at fast).
A tuning point costs a 10 ns transient, so the curves keep the window's 50 mV step, which follows the varactor's flattening to well under 1 MHz.

Check
-----

The cold start records the lowest and highest vcp at which its runs read the pump table and vtune at which they read the band's curve, over every rate, side and phase.
The model bench prints them as ``cold_start_vcp_min_v``, ``cold_start_vcp_max_v``, ``cold_start_vtune_min_v`` and ``cold_start_vtune_max_v``, and ``table_outside_mv``, the farthest any of them lies beyond its table, which the row cold_start_tables holds at 0.
The model's ``Loop`` keeps the same reach for every run, and with ``bounded`` set it raises ``TableError`` at the first reading off a table.
The bench leaves the cold start unbounded, so that a reach outside the tables is printed with its distance rather than ending the run.

Results
-------

All figures are from the model, fitted on the schematic netlists.
After is the model bench of commit 595ec81 at each corner (hand runs, ``build/hand/model-tt``, ``model-slow`` and ``model-fast``).
Before at tt is the bench of commit 6d760e4 run by hand (``build/hand/model-tt-before``).
At slow and fast the previous bench was not run again, so before is the cold start of the same fit with its tables cut back to the window's points, which is what the previous model ran on (hand runs of ``stophop.coldstart.cold_start`` on each after run's ``fit.json``).
At tt that cut reproduces the previous bench's four cold-start figures exactly.

Kvco, every bandwidth and phase margin row, both settle_fallback and both settle_pulsed rows, the trim codes and wait_code_changes read the same before and after at tt, because they read the tables inside the window only.

=======  =====================  ============================  ============================
Corner   Figure                 Before (window tables)        After (rail to rail)
=======  =====================  ============================  ============================
tt       cold_start_us          2.86, 2.57, 2.89, 2.61        2.88, 2.94, 2.89, 2.83
tt       vcp reached            0.007 to 1.082 V              0.102 to 1.036 V
tt       vtune reached          0.036 to 1.052 V              0.124 to 1.009 V
tt       table_outside_mv       293.4                         0.000
slow     cold_start_us          3.36, 3.26, 3.40, 3.29        3.36, 3.27, 3.40, 3.30
slow     vcp reached            0.002 to 1.036 V              0.113 to 0.967 V
slow     vtune reached          0.029 to 1.010 V              0.133 to 0.943 V
slow     table_outside_mv       298.0                         0.000
fast     cold_start_us          2.30, 2.23, 2.31, 2.22        2.31, 2.46, 2.32, 2.42
fast     vcp reached            0.002 to 1.123 V              0.090 to 1.103 V
fast     vtune reached          0.033 to 1.092 V              0.113 to 1.074 V
fast     table_outside_mv       323.2                         0.000
=======  =====================  ============================  ============================

The cold-start figures are for N = 30 fast and slow, then N = 31 fast and slow, each the worst of 16 phases.
With the window tables the fast side drove vcp to within a few millivolts of ground, because the model's sink kept its full current there.
With the measured roll-off it stops near 0.1 V, close to the 0.12 V of the whole transistor run at tt that the design review describes (Review at the acquisition and evidence repairs).
The slow sides at tt and fast now take up to 0.37 µs longer. They run vcp and vtune above 0.9 V, where the source loses current and the curves flatten. Every figure stays well inside the specification's 10 µs.

The rows of the model bench after the change:

=======  ==================================  ==============================  ====================  ====================  ====================
Corner   bandwidth_mhz (lock, ends)          phase_margin_deg (lock, ends)   settle_fallback_us    settle_pulsed_us      wait_code_changes
=======  ==================================  ==============================  ====================  ====================  ====================
tt       1.0979 1.0962 0.8656                60.39 60.40 60.89               1.920 1.910           0.790 0.440           0
         1.0797 1.0984 0.8736                60.47 60.39 60.89
slow     0.9672 1.0937 0.8826                59.97 58.90 60.51               1.260 1.250           0.480 0.310           0
         0.9815 1.0964 0.8808                59.86 58.88 60.51
fast     1.0350 1.0601 0.8887                60.64 60.68 60.08               1.840 1.900           1.080 1.010           0
         0.9397 1.0621 0.8917                60.36 60.68 60.10
=======  ==================================  ==============================  ====================  ====================  ====================

Each bandwidth and margin line gives N = 30 (first line) or N = 31 (second line) at the lock voltage and at the two ends of the lock range.

Cost
----

The pump deck sweeps 5 mV steps over about twice the span, which took 35 s of CPU at tt against 18 s before, both on the loaded machine.
The rails decks hold 11 to 12 points a band, about as many as the window's deck, and took 58 to 133 s of CPU each over the three corners, beside the window's 75 to 136 s.
At fast the operating point of band 3's rails deck failed once and the deck ran again from the typical solution, as ``fit.simulate`` does for the fit's oscillator decks, and the failed attempt cost 138 s.
In all the change adds roughly 200 to 300 s of ngspice CPU to a bench of 1500 to 2000 s.
The rails decks run in the fit's pool beside the window decks, so on a quiet machine they should add about one tuning deck to the fit's wall time. The wall times of these runs are not compared, because the machine's load changed between them.
These CPU times come from the hand runs above, made while the machine carried a load of 20 to 36 on 8 cores, so each is about 1.5 times the time alone (the boost deck took 37 s at tt before and 61 s after with no change).
