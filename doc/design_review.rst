Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had only the specification and the plan, working concrete cases by hand. A second reading of the plan and the specification added cases 12 to 15. Each row gives the failing case, its severity, what was changed and where it is tested. A test marked with a release is not built yet, and its part stands in ``signoff/pending`` until then.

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
     - Logic bench cases that trim a negative code in each direction (release 0.2).
   * - 2
     - The 140 ns of pulses need up to a band step of charge at slow. A 7-bit DAC of 190 uA and a trim that climbs one LSB a step from zero cannot reach the code within 64 steps, so fallback is set.
     - serious
     - 8-bit boost DAC at 1.6 uA per LSB (408 uA). Each code is seeded from the difference of the two search counts times SEED, and the 64 steps count from the seed.
     - The pump bench measures the DAC (``benches/hand/pump.sp``). The model run at slow for the worst band placement and the logic case on the seed come with release 0.2.
   * - 3
     - Bands 45 MHz apart and 65 MHz wide overlap by 8 to 18 MHz at slow, below the 20 MHz of the specification.
     - serious
     - The 3-bit bank stays and the band width grows (160 MHz/V, 42 MHz steps, 80 MHz bands).
     - ``vco`` bench at every corner (range_low, range_high, band_overlap).
   * - 4
     - The shunt capacitance left out C3 and the varactor load, so phase margin fell to 49 to 50 degrees at slow and the bandwidth to 0.748 MHz.
     - serious
     - C1 = 54 pF, R1 = 12.5 kohm, C2 = 2.5 pF, R3 = 5 kohm, C3 = 0.3 pF. Icp follows 1/R of the rppd.
     - ``benches/hand/loop_ac.sp`` on the kit filter at each corner's passives. The model rows (bandwidth, phase_margin) come with release 0.2.
   * - 5
     - vreg = 1.0 V with 140 mV of dropout leaves no headroom at 1.14 V, so a 10 mV ripple drops the LDO out of regulation.
     - serious
     - vreg = 0.95 V, dropout at most 100 mV at ss, 105 C and 6 mA. PSRR is stated at 1.13 V.
     - ``benches/hand/ldo.sp`` at slow with the ripple applied. The pushing bench comes with release 0.2.
   * - 6
     - Above the corner of the varactor bias network, about 0.75 of the vreg ripple appears across the varactors. A DC pushing bench cannot see it.
     - serious
     - Varactor bias resistor about 15 kohm with a coupling corner above 10 MHz. The pushing bench is swept from 0.1 to 10 MHz.
     - Swept pushing bench feeding supply_jitter (release 0.2).
   * - 7
     - vvar taken from a plain constant-gm core on vdd moves by 0.6 mV for 10 mV of supply, about 9.5 ps peak to peak of jitter.
     - serious
     - vvar comes from a vss-referenced branch through an RC low-pass below 100 kHz with at least 40 dB of rejection at 0.7 MHz. The ripple goes on the whole vdd.
     - ``benches/hand/bias.sp`` (vvar rejection). The swept pushing bench on the whole vdd comes with release 0.2.
   * - 8
     - A rate write during the band search stores the 3.1 GHz code for 3.0 GHz, and the loop never locks. A write inside a trim window charges the new transient to the old code.
     - serious
     - A rate write waits for search_done and for the end of any pulse or trim window. Only the sequencer drives a and the bank during the search. Loss of lock restarts the search.
     - Logic bench cases for a write during the search, the trim window and while unlocked (release 0.2).
   * - 9
     - A transistor loop started from vmid is up to 24 MHz off and has not locked after 50 reference cycles.
     - serious
     - The loop bench first picks the band nearest the target at vmid, as the search does, and reads the lock voltage from held runs of the same netlist at that corner. ser starts within 0.5 mV of it where three held runs allow, and always within 5 mV, and the run prints that offset (start_offset_mv). The oscillator's start-up charge on vtune is allowed for (``doc/notes/loop-startup-charge.rst``).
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
     - CPU times in ``doc/notes/loop-cpu-time.rst``.
   * - 12
     - A bank code stored at one end of the temperature range may leave too little of the tuning window for drift to the other end, so the loop leaves the range where Kvco and pump matching hold.
     - serious
     - Measured rather than fixed. At typical process the codes found at -40 C and at 105 C are the same, and the lock voltage moves by about 30 mV over the range, leaving at least 0.14 V of window (``doc/notes/vco-temperature-drift.rst``). No compensation was added.
     - Hand run of the vco decks at -40 C and 105 C. The process corners are not run yet and stand in ``signoff/pending``.
   * - 13
     - A VCO stuck 2.5 MHz off frequency reads 1023 or 1024 in every window, so loss of lock is never declared while the loop slips a cycle every 12 us.
     - serious
     - The lock detector keeps a running count difference across windows and declares loss when it moves by two from its value at lock.
     - Logic bench case with a steady offset (release 0.2, listed as pending).
   * - 14
     - Dividing the rate-step error by the whole 100 MHz excursion lets a model with half the boost charge pass agreement_rate at about 11%.
     - serious
     - The rate-step error is divided by the transistor run's largest deviation from the new target after the bank has switched.
     - Agreement bench (release 0.2, listed as pending).
   * - 15
     - With one shared reversal counter, alternating up and down steps with a dead boost current look like four reversals and report convergence.
     - serious
     - Sign, reversal count and step count are kept for each direction, and trim_converged needs both.
     - Logic bench case with the boost current dead (release 0.2, listed as pending).
