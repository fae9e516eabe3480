Simulating the drawn pump
=========================

The pump's own configuration (``signoff/chargepump.toml``) simulates its layout, and its spur bench runs on the extraction.
The netlist simulated is not the one signoff extracts itself but the project's own (its ``extracted`` key), which ``make layout`` writes as ``build/layout/chargepump.merged.spice``.
The models configuration still simulates the pump's schematic, which has lost its estimated wire loads, because the merged extraction adds about a third to every whole-loop deck (below) and the loop bench already sets CI's length, and a reduced netlist that costs less stops KLU (the last section). That stands in ``signoff/pending``.

Why the merged netlist
----------------------

The layout draws every schematic device as single-finger kit devices, with a dummy at each end of a row.
Magic's flat extraction therefore holds 1289 devices (1286 MOS fingers, 64 of them dummies, two MIM capacitors and the rppd) against 394 in the schematic, and about 4,500 wiring capacitors.
Simulated as it stands, it made the pump bench 3.4 times as slow as the schematic, and the whole-loop benches that list the pump would slow down alike.
The loop bench is already CI's longest path, so that does not fit.

So the layout script runs Magic's own extraction after it writes the GDS (the top cell flattened, capacitance only, ``ext2spice`` flat), and ``tools/merge_fingers.py`` then rebuilds the schematic's devices from it:

- MOS fingers with the same drain, gate, source, body, length and finger width become one device of the summed w with ng set to the finger count. A finger whose drain and source are turned round still joins, with its ad and as (pd and ps) exchanged.
- ad, as, pd and ps are summed, so the model takes the drawn junctions rather than computing its own.
- Dummies (all four terminals on one net) are dropped.
- Every capacitor, the MIM capacitors and the rppd are kept as Magic wrote them.
- Metal that touches only capacitors is tied to ground through 1e15 ohm, because ngspice needs a DC path from every node.

The script stops on any line it cannot read, so a garbled or cut extraction fails ``make layout``.
Before any bench simulates it, signoff matches the merged netlist against the schematic and requires at least half of the wiring capacitance that its own Magic run finds.
On commit c9398ca the script merged 1222 fingers into 391 MOS devices, which with the two capacitors and the resistor gives the schematic's 394.
The merged netlist held 6593 fF of wiring against 6587 fF in signoff's own extraction of the same layout (pex check of a scratch configuration in build/signoff/given, against build/signoff/chargepump).

Pump bench on the three netlists
--------------------------------

All three runs are ``signoff sim signoff/stophop.toml pump --corner tt``, one at a time, with the layout of commit c9398ca.
The schematic run (folder build/signoff/pump-schematic) had no layout key, the Magic run (build/signoff/pump-magic) had the layout key alone, and the merged run (build/signoff/pump-merged) had the layout and ``extracted`` keys.
CPU is ngspice's own time from each folder's decks.csv.

======================  =========  ===========  ========
Figure                  Schematic  Magic, flat  Merged
======================  =========  ===========  ========
mismatch_pct            0.193      0.193        0.193
boost_rise50_ns         0.37       0.98         1.05
boost_rise90_ns         0.44       1.30         1.35
boost_share_min         0.9866     0.9684       0.9663
boost_tail_pct          0.556      1.677        1.741
enable_charge_ratio     1.014      1.032        1.032
event_charge_fc         -9.29      -9.08        -9.14
idle_vcp_pa             12.1       9.2          12.1
idle_ser_pa             3.9        2.6          3.9
CPU, all 7 decks (s)    341.4      1168.8       511.0
======================  =========  ===========  ========

Both pump rows are met on the extraction: pump_match at 0.193% (at most 5%) and boost_turn_on at 1.35 ns (at most 3 ns).
The DC figures do not move, as expected with capacitance alone.
The boost turn-on is three times slower than on the schematic, and the share and tail of the boost current move with it, so the layout's wiring is what sets it now.
Which nets carry that delay was not separated by a run.
The idle leakage on Magic's netlist is lower than on the other two. There each finger is a device of its own and the dummies are kept, and which of the two moves it was not run. No row judges it.

The merged netlist costs 1.5 times the schematic's CPU, against 3.4 times for Magic's.
Its accepted points are the same as the schematic's in every deck, so the extra time is spent in each step, on a matrix that the 5508 coupling capacitors among 245 nets make denser.

Per deck, CPU in seconds:

===========  =========  ===========  ======
Deck         Schematic  Magic, flat  Merged
===========  =========  ===========  ======
sweep        19.7       97.5         41.3
events       47.9       167.0        65.6
boostdc      12.0       37.1         19.3
boost8_up    66.0       201.9        99.2
boost8_dn    65.2       210.7        92.3
boost255_up  62.1       213.1        109.6
boost255_dn  68.6       241.5        83.7
===========  =========  ===========  ======

A held run of the loop
----------------------

The loop bench's held run (the free run of its calibration, N=30 in band 4 at tt, 41 ns with the pump off) was timed on each pump netlist, built as the bench builds it (``benches/loop.py``, ``free_run`` after ``typical_start``), in hand runs at tt in build/hand/held-schematic, build/hand/held-merged and build/hand/held-magic.

=========================  =========  ======  ===========
Deck, CPU in seconds       Schematic  Merged  Magic, flat
=========================  =========  ======  ===========
operating point (2 ps)     27.6       43.1    51.9
held run (41 ns)           147.9      198.7   335.5
=========================  =========  ======  ===========

Every run took 6898 accepted points, and the oscillator ran at 3.01723, 3.01722 and 3.01722 GHz.
On the whole loop the merged netlist adds about a third to a held run, and Magic's more than doubles it.
The loop and model benches were not run on the extraction.

With a third more CPU in every loop deck the loop benches would take about 7,000 s of CPU a corner against 5,170 to 5,660 s in the clean-clone CI of commit 8951d80, which passed at landing in 98 minutes, so the whole CI would come close to or past its 120 minutes (an estimate from the held run, not a CI run).
The pump therefore gets no layout key in the models configuration yet.

Spur bench on the extraction
----------------------------

The pump's own configuration runs the spur bench on the merged extraction, with the other blocks from their schematics. At tt (``signoff sim signoff/chargepump.toml spur --corner tt``, build/signoff/spur-cp-tt, extracted pump) spur_dbc reads -99.35 dBc, at 3.0 GHz, against -96.96 dBc on the schematic. At zero offset the extracted pump gives 1.98 and 2.12 fC a cycle of net charge out of the filter, and the bench finds lock at offsets of 20.0 and 21.2 ps against 15.2 and 16.3 ps on the schematic. The switch gates follow the PFD's edges within 4.3 ps against 0.9 ps. Each pump run took about 41 s of CPU against 28 to 38 s on the schematic.

In the clean-clone CI of 4382648 the pump's configuration gave spur_dbc -99.35, -99.47 and -98.50 dBc at tt, slow and fast on the extraction (the worse rate at each: 3.0, 3.1 and 3.0 GHz), and passed DRC, LVS and the boost_finger fault.

Small couplings to ground, and KLU
----------------------------------

The merged netlist's extra CPU comes from its 5508 capacitors among 245 nets, which fill the matrix.
A reduction was tried in a scratch copy of ``tools/merge_fingers.py`` (not kept): a capacitor between two nets, neither of them vss, that is under a share of each net's total capacitance goes to vss at both nets with its whole value, and the capacitors of a net to vss are summed into one.
Every net keeps its total capacitance.
At a share of 1% 1597 capacitors are left, and the grounded part is at most 5.5% of vcp's capacitance and 5.1% of ser's; at 3%, 1132 are left, but 46% of ser's capacitance is grounded.

The held run above (N=30, band 4, tt, 41 ns), four netlists side by side on a loaded machine (hand runs, ngspice CPU from each folder's deck record):

======================  ==========  ============
Pump netlist            CPU (s)     Frequency
======================  ==========  ============
schematic               193.8       3.017227 GHz
merged                  250.4       3.017221 GHz
merged, 1% grounded     212.2       3.017221 GHz
merged, 3% grounded     202.9       3.017221 GHz
======================  ==========  ============

All four took 6898 accepted points. So the 1% netlist would cut the extraction's cost on a loop deck from 29% to 10%.

It was not taken, because the pump bench's events deck then did not run.
With the layout key and the 1% netlist in the models configuration (``signoff sim signoff/stophop.toml pump --corner tt``) the events deck ran past 20 minutes of CPU, against 94 s for the same deck on the merged netlist, and it was stopped.
Cut to its first 0.1 ns, the deck shows what happens, with the bench's options (trapezoidal, KLU):

==========================================  =====================================================
Pump netlist                                0.1 ns of the events deck
==========================================  =====================================================
schematic                                   runs, 21 points
merged                                      runs, 21 points
merged, 0.1% grounded                       timestep too small at the first point, on vser#branch
merged, 0.3% grounded                       runs, 21 points
merged, 1% grounded                         not finished after 90 s
merged, 3% grounded                         runs, 21 points
merged, its 1027 zero capacitors removed    timestep too small at 1e-14 s
merged, 1% grounded, default solver         runs, 21 points in 5.2 s
==========================================  =====================================================

Removing capacitors of zero value changes only the matrix's pattern, and that alone stops the run, so KLU's factorisation of the extracted pump at the deck's first steps is at the edge, and the merged netlist runs by the chance of its pattern.
rshunt=1e12, pivtol=1e-11 and gmin=1e-11 did not mend the zero-removed or the 1% netlist, and pivrel=0.01 mended the first and not the second.
The events deck's operating point, on the schematic too, warns of a singular matrix at one MOS device's internal noise node and is found by gmin stepping; which node sets the failure was not found.
KLU is in the pump, spur, bank and bank-step decks only. The whole-loop decks, the held run above among them, run on the default solver (``stophop/cosim.py``), so the 1% netlist's 10% on a loop deck is on the solver that they already use.

The whole events deck (73 ns, 7470 accepted points in every run), six runs side by side on an otherwise idle machine (hand runs, wall time of each ngspice):

==========================  ==========  ==============
Pump netlist                KLU         Default solver
==========================  ==========  ==============
schematic                   63.4 s      64.3 s
merged                      84.5 s      124.4 s
merged, 1% grounded         not done    80.9 s
==========================  ==========  ==============

The 1% run under KLU had not finished after 6 minutes and was stopped.
On the schematic the default solver is as fast as KLU in this deck, and the 1% netlist on the default solver costs what the merged netlist costs under KLU.

So a way through is the 1% netlist with the pump and spur decks on the default solver: about 28% more on a pump deck and 10% more on a loop deck than the schematic.
That was tried by hand at tt, with the layout key in the models configuration (``signoff sim signoff/stophop.toml pump --corner tt`` and ``spur --corner tt --samples 0``, extracted pump, in a scratch copy of the project with both decks on the default solver):

=====================  =====================  ======================
Figure                 Merged, KLU            1% grounded, default
=====================  =====================  ======================
mismatch_pct           0.193                  0.193
boost_rise90_ns        1.35                   1.40
boost_share_min        0.9663                 0.9657
boost_tail_pct         1.741                  1.699
enable_charge_ratio    1.032                  1.032
event_charge_fc        -9.14                  -9.13
spur30_dbc             -99.35                 -99.35
spur31_dbc             -100.91                -100.93
pump decks, CPU (s)    511.0                  450.9
=====================  =====================  ======================

The merged column's pump figures are the table above, on the layout of c9398ca, and its spur figures are the pump's configuration at tt in CI 4382648; the pump's seven decks ran one after another while the spur bench ran beside them.
The models configuration now takes the 1% netlist (commit e84e6f1), with the pump and spur decks on the default solver.
A loop bench at tt on it (``signoff sim``, hand run on e84e6f1) took 6100 s of CPU against 5170 to 5660 s on the schematic, and gave the same lock rows within a few hundredths, while the model's rate-step agreement went from 16.23 to 26.81% (the attempt record Rate-step agreement, attempt 7, and the note Boost vcp leg on the drawn pump).
In the clean-clone CI of e84e6f1 the pump, spur, loop and PFD benches ran on the extraction at every corner, the model bench at tt and slow, and the pump's configuration passed with spur_dbc -99.35, -99.45 and -98.52 dBc at tt, slow and fast; the model bench at fast ran past its time-out (the note CPU time of the transistor loop).
