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
loop bench with the blocks of commit e3547c1, schematic, bands 4 and 2,
codes +31 and -33).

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

The PFD now has an en input from the pump enable. While en is low both flops
are held in reset, and no edge is kept for the release. The inverter that
drove rst becomes a NAND of r1 and en, and each flop gets a narrow NMOS that
drains its dynamic node x while the pump is off. Holding the reset alone was
not enough. The holding flop keeps an edge that arrives during reset for as
long as its input stays high, and sets its output as the reset ends, so a
release while ref or div was high started the first pulse at the release
itself instead of at the first edge after it. The x drain loses to the
precharge while clk is low, so the flop is armed again as soon as its input
has fallen.

``tests/test_pfd_enable.py`` runs the transistor PFD at tt with its pump loads
and drivers and releases en with both inputs high, with ref alone high and
with div alone high. In each case the first up and dn pulses rise only at the
first input edge after the release, and the first pulse pair reads the phase
as the later ones do. With the drain left out, all three cases fail (up rises
at 13.48 and 16.48 ns and dn at 20.43 ns, before the first edge after the
release).

The PFD bench at tt (hand run ``pfd-tt-en``, schematic, commit 4b827b9) gave a
reset delay of 435.4 ps (413 ps before), no wrong-sign width and no slip of
the wrong sign, a race of 30.2 ps and one model miss, as before. The model
bench at tt (``model-tt-en``) gave supply_jitter 19.39 ps and cold_start
2.89 us, and the loop bench at tt (``loop-tt-en``) settle_ratio 0.060 and
0.037, phase_step_pct 9.04 and 10.92% and rate_step_pct 13.87%, all within a
few percent of CI's figures before the change.

On the whole transistor loop (``make loop-transistors`` on commit 4b827b9,
schematic) every rate step now starts in lock, with the phase at +31, -104
and +31 ps at the enable at tt, slow and fast. rate_step_pct against the
model read 18.2, 24.2 and 14.1%, where the steps at tt and fast had read
113.7 and 117.1% (the note Model against the whole transistor loop).
