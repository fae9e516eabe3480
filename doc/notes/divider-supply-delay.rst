Divider delay against the supply
================================

The feedback edge leaves the tank, passes the prescaler's CML latches, its
CML-to-CMOS converter and two inverters, the counter's div flip-flop and the
PFD's div path, and ends as the rising edge of dn. The reference edge only
passes the PFD's ref path to up. Everything after the CML latches is static
or dynamic CMOS on the raw vdd. The pushing measurement (stophop/pushing.py,
3.0 GHz tank stand-in, vdd stepped by 20 mV either way) finds that dn less up
falls by 641 ps/V at typical, which is 15 ps of the 22.5 ps of supply jitter.
To leave room in the 5 ps supply-jitter row it must stay within 100 ps/V at
every corner.

Where it comes from
-------------------

The split repeats the divider deck with one block at a time moved to a
second source that stays at the nominal vdd (``make divider-split``). A
block's share is the full slope less the slope with that block held.

=========  =========  ==============  ==============
Block      tt         slow, stand-in  fast, stand-in
=========  =========  ==============  ==============
all        -641 ps/V  -972 ps/V       -347 ps/V
prescaler  -472       -851            -298
counter    -155       -252            -100
PFD        +54        +177            +73
bias       -64
pump       0
=========  =========  ==============  ==============

The typical column comes from ``pushing.divider_split``
(build/divider3/product-split-tt) except the bias and pump, which were held by
hand in the same deck (build/divider3/split-tt). At slow and fast the counter
finds no operating point with a block held, so those splits start from zero
with the 50 uA stand-in for the bias block, and a run-folder script that reads
the PFD's outputs at half the stepped vdd rather than the held one (at typical
that reads the PFD's share 7 ps/V high). The stand-in reads -972 ps/V at slow
against -1055 ps/V with the real bias, and its slow delays bend (14 and 25 ps
for the two 20 mV steps), so the slow shares are rough. The prescaler leads at
every corner, with three quarters of the slope or more. The run folders are
build/divider3/split-slow (real bias), split-slow-si and split-fast, all on
the schematic.

The split now resumes every deck from one running-divider state, as the
model bench's pushing deck does (the note Divider pushing deck from a running
divider), and the table above came from the older deck, which started each
level from its own operating point, unwrapped whole tank periods and had
release 0.2's PFD flop. With the PFD's holding flops the new split at typical
(``make divider-split``, build/hand/divider-split-tt, schematic) gives
-643.1 ps/V in all, the same as the model bench's figure from its first
start, with shares of -515.9 ps/V for the prescaler, -177.9 for the counter
and +52.8 for the PFD. It has not been run at slow or fast.

A second deck writes every node on both paths, so the share can be taken
apart stage by stage (build/divider3/stages-tt, typical, schematic). Each
stage is timed from its input's crossing to its output's, at half vdd for the
CMOS nodes and at zero for the differential ones.

=============================  ======  ========
Stage                          Delay   Slope
=============================  ======  ========
tank to buffered clock          29 ps    -1 ps/V
clock to Q1 (CML latch)         71       -49
Q1 to converter output o1       93       -61
o1 to o2 (first inverter)       82      -177
o2 to out (counter clock)       60      -115
out to div (TSPC flip-flop)     94      -169
div to dn (PFD)                253      -535
ref to up (PFD)                284      -486
=============================  ======  ========

The CML part hardly moves, as expected for stages whose swing and delay are
set by a current from iref and a resistor. Every CMOS stage falls by about
1.7 to 2.6 ps/V for each picosecond of its own delay, and about 330 ps of
CMOS delay lies between Q1 and the div pin. The PFD's two paths almost
cancel, and its share is slightly positive because ref arrives with a fixed
swing while div swings with vdd.

Attempts
--------

Every figure below is the slope of dn less up in ps/V, on the schematic,
with the run folders under build/divider3 (the folder name, a dash and the
corner). The fast figures use the bias stand-in.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - slow
     - fast
     - Folder
   * - none (release 0.2)
     - -641
     - -1055
     - -347
     - split
   * - 100 fF MIM on o1, so that its current-driven rise adds a delay that grows with vdd
     - -2188
     -
     -
     - v1
   * - rise of out limited to 600 uA from the PMOS mirror, first inverter 6u/3u
     - -620
     -
     -
     - v2
   * - prescaler inverters twice as wide, and the div flip-flop's stages 2 and 3 and output inverter too
     - -578
     -
     -
     - big
   * - reference through a replica of o1 to div (four stages) ahead of the PFD's ref buffer and sampler
     - -347
     - -585
     - -156
     - rep4
   * - the same replica twice
     - +52
     - -55
     - +108
     - rep8

The MIM on o1 made things far worse. The delay grew by 0.9 ns rather than the
0.17 ns that 100 fF adds at 350 uA, which points to o1 no longer finishing its
swing at the prescaler's output rate, so it starts each edge from a level that
moves with vdd. A current-limited rise of out did not help either, because
what the output stage gains (-88 against -115 ps/V) the div flip-flop gives
back when its clock rises more slowly (-109 against -99 ps/V). Wider inverters
take off about a tenth. The first inverter, twice as wide, loads the
converter's current-driven node, so o1 to o2 stays at 85 ps, and only the
second inverter and the flip-flop gain.

The replica works and roughly tracks the corners, since it is made of the same
stages on the same supply. Four stages cancel 0.46 of the slope at typical,
0.45 at slow and 0.55 at fast, and eight stages stay inside the row at typical
and slow and just outside it at fast. It cannot be kept, though. The eight
stages delay ref by 472 ps at typical, 675 ps at slow and 344 ps at fast
inside the PFD, and that moves the lock point, so the loop settles with div
that much later than ref at the pins. The PFD bench measures the early
sampler's flip at the pins and the loop bench measures the static offset
there, so the early_offset row (at most 5 ps) and the static_offset row
(within 60 ps) would both fail. Leaving the sampler on the undelayed ref keeps
its row but blinds it, because in lock it would then always see div late and
the trim would have nothing to count.

What is needed
--------------

No resizing inside the prescaler, counter or PFD brings the slope anywhere
near a sixth of what it is, because the CMOS delay between the CML latch and
the div pin cannot shrink that far. A delay that grows with vdd (a
current-starved ramp or an RC on a node at the divided rate) could cancel the
slope at one corner, but by our estimate not at all three, since its spread
over the corners follows the passives and iref while the CMOS slope changes
threefold between fast and slow. Two ways remain, and both reach beyond
these cells:

* Supply the prescaler, the counter and the PFD from a quiet rail of their
  own (the later regulated rail for the divider). With the three blocks
  held together the slope is -75 ps/V at typical with the real bias, and
  -31 and -17 ps/V at slow and fast with the stand-in (build/divider3/rail-tt,
  rail-slow and rail-fast). At typical what is left is mostly the bias
  block's share, which reaches the prescaler through iref.
* Keep a replica of about eight stages in the PFD's reference path, feed
  the early sampler from the delayed reference, and refer the phase in the
  PFD and loop benches, and in the model, to the PFD's own balance point
  instead of its pins. The replica's delay (0.34 to 0.68 ns) then lies
  inside the PFD like any other fixed delay, and the figures that matter
  (the sampler's flip against the point where the PFD balances, and the
  static offset at that point) stay as they are.

The divider, the PFD and the supply-jitter row are left as they were in
release 0.2.
