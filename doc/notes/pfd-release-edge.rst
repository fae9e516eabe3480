PFD edge carried into the pump enable
=====================================

The PFD runs from power-up, while the logic holds the pump off and the
filter on its preset, and its flops keep whatever pairing of edges that
time leaves. The holding flops do not drop an edge that arrives during
reset, so a wrong pairing lasts. In the whole transistor rate step at tt
and fast the loop therefore lost lock at the logic's pump enable.

What happens
------------

We ran the first 186 ns of the whole transistor step deck at tt with up,
dn and both flops' state nodes written (hand runs in a scratch copy of the
loop bench at commit ce180d0, schematic, bands 4 and 2, codes +31 and -33).

* The divider starts with the deck and gives its first edge at 1.22 ns.
  The step deck's reference delay is 6.34 ns, so this div edge comes 5.2 ns
  before ref's first edge and sets dn with no ref edge to pair.
* From then on the PFD pairs each ref edge with the div edge before it. In
  the logic's reset band 0 the tank runs at 3.19 GHz and div gains about
  0.59 ns a cycle, with one div edge a cycle and no slip. The nearest-edge
  phase falls from +4186 ps at the first ref edge to +32 ps at the enable.
* With div about 31 ps after ref, ref's edge starts the reset while dn is
  still set, and div's edge lands inside it. The flop holds that edge and
  sets dn again as the reset ends (dn cleared at ref + 0.67 ns and set again
  at ref + 1.12 ns). dn is then on for 9.556 ns of every 10 ns, and up only
  for the 373 ps of reset overlap.
* Once the logic enables the pump, vcp falls from 0.449 V to 0.234 V in
  10 ns and to 0.079 V in 30 ns, and the tank drops to 2.955 GHz.

The ten whole-transistor cycles of the loop bench do not show it. Their
band is right from the start and their reference delay puts ref's first
edge before div's, so no div edge is left unpaired.

The start run that sets the step deck's reference delay reached the enable
with a real error of -4.41 ns, and its fall of vcp is the PFD's correct
answer to that. The step deck after its correction is the failing case.

Fix
---

The PFD's reset is held while the pump is disabled: the pfd cell gets an
en input, and the inverter that drives rstb becomes a NOR of rst and the
inverse of en, so both flops are cleared until the release and the first
edges after it are paired afresh. In the same scratch copy and the same
corrected deck this held vcp at 0.4496, 0.4436, 0.4463 and 0.4487 V at the
enable and 10, 20 and 30 ns after it (lowest 0.4413 V), with the tank at
2.9996 to 3.0005 GHz and the phase at +31 ps. The series PMOS of the NOR
loads rst and lengthens y's low time in each reset from 468 to 560 ps.

The fix is not in the product yet. It adds a port to the pfd cell, so the
PFD and pump benches, the fit's PFD deck, the pushing decks and the
behavioural top change with it, and every loop figure has to be run again
(listed as rate-step-release in ``signoff/pending``). The PFD bench's rows
(reset delay, race, slips) have not been run with it.
