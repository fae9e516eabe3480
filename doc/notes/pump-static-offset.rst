Static phase offset of PFD and pump
===================================

Release 0.1's lock run at 3.0 GHz, typical, ended flat at +13.8 ps (div late) over its last ten cycles.
We looked for a static offset in the PFD and pump, and found none of that size.
The run ends on the overshoot and slow tail of the loop's zero, and the PFD and pump balance within a few ps of zero phase.

Short bench
-----------

The pfd bench now also runs the PFD, the pump at code 1 and the loop filter in lock, with the bias block feeding the pump.
ref and div come through 100 ohm with 50 ps edges, and the filter starts at vmid (0.55 V).
div is held at a fixed phase from ref for six groups of six cycles (-20 to +30 ps).
The net charge into vcp and ser is read through 0 V ammeters between pump and filter and integrated over each cycle.
The mean of the last three cycles of each group gives one point, and the phase where a straight line through the points crosses zero charge is the static offset.
The slope of that line is the pump current, which the bench checks.

Runs in build/pump/signoff-pfd-CORNER, schematic.

========  ==============  ===============  ===================
Corner    Static offset   Charge slope     up and dn at vdd/2
========  ==============  ===============  ===================
tt        -3.5 ps         0.115 fC/ps      265 and 360 ps
slow      -5.5 ps         0.098 fC/ps      384 and 513 ps
fast      -1.4 ps         0.135 fC/ps      182 and 254 ps
========  ==============  ===============  ===================

A negative offset means the pump delivers a little net up charge at zero phase, so the loop settles with div slightly early.
At typical the offset is -3.9 ps at vcp = 0.46 V and -3.0 ps at 0.60 V, so it barely depends on vcp.
Release 0.1's pump gave -0.7 ps at 0.63 V in the same bench.
The 95 ps difference between the up and dn widths does not move charge, because the switch that carries the up current follows upb, not up (see the note on the steering switch gates).

Lock run
--------

The whole transistor loop at typical (build/pump/signoff-loop-tt, schematic) starts 100 ps off with div early.
The phase error crosses zero after 18 cycles, peaks at +23 ps (3.0 GHz) and +26 ps (3.1 GHz) near cycle 35, and falls at 3.7 to 3.9 ps per 100 ns after that.
It ends at +18.6 and +21.8 ps.

The filter's own charge tells an offset from a tail.
We took C1·ser + C2·vcp + C3·vtune just before each ref edge, at quiet times, and differenced it cycle by cycle.
Over the last 20 cycles the filter still gains 2.9 to 3.6 fC a cycle, which fits 0.109 fC/ps × (phase + 7.3 ps).
So the pump's zero-charge phase inside the loop is -6 to -7 ps, within 3 ps of the short bench, and the positive phase at the end is the loop still charging C1 toward lock.
The oscillator draws under 10 nA from vtune at the end of the run (mean of vcp - vtune over R3), which is under 0.1 fC a cycle.
The behavioural loop with ideal blocks shows the same overshoot of about 16 ps at cycle 50 (see the behavioural loop note).

Nothing in the PFD or the pump was changed for this.
A static offset should be read from the charge balance (phase less charge per cycle over the pump current) or from a run long enough for the zero's tail to die, not from the mean phase of a 50-cycle run.

Limit from the spur budget
--------------------------

A static offset Δt means the pump delivers Icp·Δt once per reference cycle.
We take the worst case, a charge that is removed evenly over the cycle (as a leakage would).
The reference-rate component of that current is 2·Icp·Δt·fref, it reaches vtune through the transimpedance Z of the filter at 100 MHz, and the sideband is Kvco·|Z|·Icp·Δt.
With the filter's own values |Z| is 202 ohm at tt, 163 ohm at slow and 250 ohm at fast.
For the plan's -70 dBc at Kvco = 180 MHz/V (160 MHz/V plus 13%) and code 1, this allows 87 ps at tt, 124 ps at slow and 63 ps at fast, so the offset must stay within ±60 ps.
An offset from charge injection removes its charge within the same few hundred ps and gives much less, so the bound is conservative.
