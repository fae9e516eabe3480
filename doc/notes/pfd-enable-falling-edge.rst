Pump enable on the reference's falling edge
===========================================

The logic registered preset and pump_en on the rising edge of the reference,
so en reached the PFD one logic delay, about 140 ps, after a rising ref edge.
The PFD is held in reset while en is low (the note PFD edge carried into the
pump enable), so it never saw that ref edge. A div edge that lagged it by more
than en's delay was the first edge after the release. It set dn, and dn stayed
on until the next ref edge, so a lag of 0.2 ns read as a lead of 9.8 ns. Every
later div edge then landed in the reset that its ref edge had just started, was
kept by its holding flop and set dn again as the reset ended, and the wrong
pairing lasted until the loop had slipped a cycle. After a warm start or a
search the tank runs free on the preset, so the phase at the release is
arbitrary, and every lag from en's delay up to half a period sent the loop the
long way round.

No bench showed it. The PFD bench released en only with div ahead of the
reference (0.3 and 5 ns), and every loop deck starts with div early on the first
ref edge after its own enable.

What happens
------------

The PFD bench now releases en with div 0.2, 0.6 and 4.5 ns behind the released
ref edge, and pairs each ref edge after the release with its nearest div edge,
so a phase is read within half a period (own row pfd_enable_lag). The case 5 ns
ahead moved to 4.5 ns, because at half a period the near way is not defined.
With en 170 ps after the rising edge at the sources, as the logic timed it
(commit 93b2971, hand runs ``build/signoff/pfd-tt-lag``, ``-slow-lag`` and
``-fast-lag``, schematic):

======================================  ==========  ==========  ==========
Figure                                  tt          slow        fast
======================================  ==========  ==========  ==========
up minus dn a cycle, div 0.2 ns behind  -9.18 ns    -8.80 ns    -9.42 ns
up minus dn a cycle, div 0.6 ns behind  -9.24 ns    -8.87 ns    -9.43 ns
pfd_enable_lag                          10098 ps    10134 ps    10077 ps
======================================  ==========  ==========  ==========

The closed loop does the same. ``benches/hand/release_lag.py`` (commit 4acab8d,
hand run ``build/hand/release-lag-tt``) runs the loop bench's settling deck at
tt, with transistor bias, PFD, schematic pump and filter and the behavioural
oscillator and divider, from the lock voltage with div 0.2 or 0.6 ns behind the
ref edge before en. With en after the rising edge every case slipped a cycle
within 22 reference cycles and was still 1.25 to 1.55% slow after 50. The
frequency error after 30 cycles read:

===================  ==========================  ==========================
Case                 en after the rising edge    en after the falling edge
===================  ==========================  ==========================
3.0 GHz, 0.2 ns      -20553 ppm, slipped         +433 ppm, no slip
3.1 GHz, 0.2 ns      -21906 ppm, slipped         +448 ppm, no slip
3.0 GHz, 0.6 ns      -20150 ppm, slipped         +1269 ppm, no slip
3.1 GHz, 0.6 ns      -21341 ppm, slipped         +1322 ppm, no slip
===================  ==========================  ==========================

With en after the falling edge the first cycles read +0.12 and +0.53 ns of up
minus dn for lags of 0.2 and 0.6 ns, and the frequency error was 31 to 160 ppm
after 50 cycles.

Fix
---

preset and pump_en still come from rising-edge flops, and a falling-edge flop
now retimes each of them, so they change half a period after the edge that
releases the loop. The first ref edge after en is the next rising one. A div
edge up to half a period ahead of it sets dn first, and one up to half a period
behind it follows it, so every phase is read the near way. The rising-edge
stage keeps the bank settled half a period before preset falls at the end of a
search. The flow times both outputs over half a period (the note Control logic
through the OpenROAD flow). The logic bench starts the loop model at the ref edge
after the enable with its nearest div edge.

The release decks put en 5.17 ns after the released ref edge at the sources
(commit db505ec, hand runs ``build/signoff/pfd-tt-fall``, ``-slow-fall`` and
``-fast-fall``, schematic):

==============  =====================  =====================
Corner          pfd_enable_lag         pfd_enable
==============  =====================  =====================
tt              2.2 ps (10098 ps)      7.8 ps (1.7 ps)
slow            3.6 ps (10134 ps)      8.2 ps (3.9 ps)
fast            1.9 ps (10077 ps)      6.5 ps (1.0 ps)
==============  =====================  =====================

The figures in parentheses are those with en after the rising edge. The worst
leading case is the one 4.5 ns ahead, whose div edge comes 330 ps after en at
the sources. Its first dn pulse is 6.5 to 8.2 ps shorter than the later ones,
which we have not traced further. Every other row of the bench kept its figure.
The PFD netlist is unchanged, and the loop, model, pump and spur decks drive en
from their own sources, so no other row moves.

The loop bench's decks raise en at 30 ns through 1 kohm with no driver. In the
hand study at tt the first div edge after that enable came about 50 ps after the
midpoint of en's ramp at the pins, so those decks depend on the PFD taking an
edge that soon after its release. They were not changed.
