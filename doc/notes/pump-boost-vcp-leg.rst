Boost vcp leg on the drawn pump
===============================

Each boost bit has a leg into vcp beside its leg into ser, at 1/16 of its current (the note Boost DAC turn-on).
At code 42 the vcp legs carry 4.06 uA for the source and 4.03 uA for the sink at tt, against 64.6 and 64.8 uA into ser.
The loop model takes one turn-on table for both legs, measured on the ser leg by ``stophop.bankstep.measure_rise``.

What failed
-----------

On the pump's extraction the rate step's model at tt missed agreement_rate by far more than on the schematic (26.81% against 16.23% for the 200 ns step, the attempt record Rate-step agreement, attempt 7).
The turn-on decks of ``measure_rise`` record both legs.
Held at 0.5249 V, the sink pulse that follows the source pulse behaves as follows (hand runs at tt, ``build/turnon/ext`` on the extracted pump and ``build/turnon/sch`` on the schematic).

====================================  ==================  ==================
Sink pulse after the source pulse     Extracted pump      Schematic
====================================  ==================  ==================
ser leg, charge lost over the pulse   55.6 fC (0.86 ns)   19.9 fC (0.31 ns)
ser leg, largest share                1.17                1.00
vcp leg, charge lost over the pulse   19.4 fC (4.8 ns)    2.6 fC (0.65 ns)
vcp leg, share in its second ns       -1.02               1.00
vcp leg, share in its fifth ns        0.93                1.00
====================================  ==================  ==================

Times in parentheses are the lost charge over the leg's DC current.
So on the drawn pump the sink's vcp leg first pushes about 4 uA into vcp and then takes about 4 ns to reach its current, more than five times the ser leg's delay, and the shared table gives it the ser leg's.
In the loop bench's 200 ns step the extracted pump leaves 17 fC more on vcp than the schematic in the first cycle of the second pulse, and vtune about 6 mV higher 10 ns later.

Cause
-----

Every leg runs all the time, and while its bit is off the dump carries its current.
On the sink side the dump is an nmos from vdd with its gate at vdd, so the switch node between the cascode and the two switches rests one gate-source voltage below vdd.
A small leg needs little gate-source voltage, so its node rests well above vcp, and when the switch closes the node has to come down to vcp.
Its charge then goes into vcp, the wrong way for a sink.
On the schematic that node holds only the junctions of three small devices.
In the drawing every vcp leg's cascode stood in the cascode row, with the logic and branch rows between it and the switch row, and its switch node ran as a Metal3 track in both channels joined by a Metal4 column.
That gave 29 to 47 fF on each of the eight sink nodes and 32 to 46 fF on the source side.
The schematic had never carried a wire estimate on these nodes.

The switch lets that charge out slowly.
With its source at vcp, the 0.3 um nmos has little gate overdrive left after the body effect, and it passed 3.2 uA at 0.12 V across it, about 36 kohm, or 1.3 ns with 35 fF.
The leg's own current can't help, since 0.19 uA takes 35 ns to move 35 fF by 0.19 V.

We probed it with the turn-on deck of the sink pulse that follows the source pulse (vcp and ser held at 0.5249 V, the pulse at 150 ns), with zero-volt sources in each code-42 leg's switch and dump.
This was a hand run at tt on the extraction of commit 3d94bdd, with the loop's other cells from ``build/turnon/ext`` (folder ``build/probe/ext``).

=====  ========  =========  ===========================  ================
Bit    Leg       Node wire  Switch node, rest and on     Charge lost
=====  ========  =========  ===========================  ================
1      0.19 uA   34.8 fF    0.712 V, 0.521 V             6.0 fC
3      0.76 uA   34.7 fF    0.655 V, 0.511 V             9.1 fC
5      3.08 uA   34.9 fF    0.574 V, 0.476 V             5.1 fC
=====  ========  =========  ===========================  ================

Bit 3's node was also kicked 0.13 V higher by its couplings at the pulse edge.
The three legs lose 20.3 fC between them, the 19.5 fC that the total currents show.
Bits 1 and 3 push up to 3.4 and 3.9 uA into vcp, 1.2 ns after the pulse starts, against 0.19 and 0.76 uA that they carry.
The cascodes' source nodes hardly move (within 8 mV), so they play no part.
The ser legs have the same node with 37 to 63 fF on these bits, but 16 times the current, so the code's ser current as a whole loses only 0.89 ns.

Fix
---

The layout script now puts each vcp leg's cascode in the switch row, next to its switch and dump, on both the source and the sink side (commit 8dc2eb5).
The switch node then stays in one channel, at 3.7 to 6.2 fF on the sink side and 4.2 to 9.2 fF on the source side.
The long run moves to the cascode's source node, which stays still.
The circuit is unchanged.
The wiring in all went from 6824 to 6418 fF, vcp from 136 to 143 fF and ser from 52 to 62 fF, and the area is 67,882 um2.
``signoff run signoff/chargepump.toml --only drc,lvs`` passed both checks (DRC with the kit's KLayout deck, density and antenna rules not run; folder ``build/signoff/chargepump``).

The same probe on the new extraction (hand run at tt, ``build/probe/new``) gives the following for the sink pulse after the source pulse.
Each share is the leg's mean current over one nanosecond of the pulse against its DC current.

==================================  ==================  ==================  ==================
Sink pulse after the source pulse   Extracted, before   Extracted, after    Schematic
==================================  ==================  ==================  ==================
vcp leg, charge lost                19.5 fC (4.84 ns)   3.8 fC (0.94 ns)    2.7 fC (0.68 ns)
vcp leg, share by ns from the edge  -0.22, -1.02,       -0.21, 1.14,        0.29, 1.00,
                                    -0.16, 0.64, 0.92   1.09, 1.02, 0.99    1.00, 1.00, 1.00
ser leg, charge lost                57.6 fC (0.89 ns)   57.8 fC (0.89 ns)   21.8 fC (0.34 ns)
ser leg, share by ns from the edge  -0.01, 1.11, 1.02   -0.02, 1.11, 0.99   0.60, 1.00, 1.00
==================================  ==================  ==================  ==================

The schematic column is read from ``build/turnon/sch`` with the same measure.
So the vcp leg now turns on with the ser leg and loses about the same time of its current (0.94 against 0.89 ns).
What is left of its first nanosecond is the ser leg's own delay on the drawn pump, which this change does not touch and whose cause was not probed.
Bit 1 still pushes up to 3.1 uA into vcp for about 0.5 ns, which is 1.5 fC.

The pump's DC match does not move.
The pump bench on the new extraction (``signoff sim signoff/stophop.toml pump --corner tt``, commit 8dc2eb5, folder ``build/signoff/pump-tt``) compares as follows with the earlier extraction in the note Simulating the drawn pump.
That run was on the layout of commit c9398ca, and the bench and the merge have changed a little since, so only the DC figures compare exactly.

=====================  ===================  ===============
Figure                 Earlier extraction   New extraction
=====================  ===================  ===============
mismatch_pct           0.193                0.193
boost_rise90_ns        1.35                 1.15
boost_share_min        0.9663               0.9743
boost_tail_pct         1.741                1.324
enable_charge_ratio    1.032                1.033
event_charge_fc        -9.14                -9.15
=====================  ===================  ===============

The loop model's rate step was not run again on the new extraction.
With both legs now turning on together, the shared turn-on table of ``measure_rise`` should fit the vcp leg as well.
