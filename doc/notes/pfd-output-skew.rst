Skew between up and dn in the release decks
============================================

The PFD's final drivers are skewed on purpose (the note Crossing points of the steering switch gates).
The up pair has a strong pull-down and a weak pull-up (4 and 3 um), so up and upb cross low, and the dn pair the reverse (1 and 6 um), so dn and dnb cross high.
The pump's switches into vcp follow upb and dn, and its dump switches follow up and dnb, so each switch into vcp turns on before its dump twin turns off.

The pfd bench's release decks read up minus down from up and dn at half the supply.
At tt the cycles after each release read 99.3 and 105.0 ps below the phase at the pins, while the slip decks, which read upb low and dn high, read 19.5 ps below it in their aligned cycles.
We looked for the cause in the PFD, its loads and the bench, and found it in the bench's reading.
The circuit is unchanged.

Hand decks
----------

All runs are hand runs of the schematic on commit 8951d80, in build/hand/pfdskew.

* ``gates-CORNER``: the PFD with the loop decks' two-inverter drivers on ref and div and the pump's switch gates as loads, as in the slip decks. div is aligned with ref for four cycles, then 100 ps late for three, 100 ps early for three and aligned for three.
* ``pump-CORNER``: the same edges through the PFD into the pump at code 1, the filter from 0.55 V and the bias block. The pump is a copy with a 0 V source in series with each steering switch's source and nothing else changed. The width that the pump sees is the charge through a switch into vcp over the cycle's mean current through both switches of its pair.
* ``release-CORNER``: the bench's two release cases, each run once and read three ways.

Where the skew is
-----------------

At tt with equal inputs, dn rises 51.2 ps before up and falls 45.4 ps after it, which is the skew seen in the release decks.
It is all in the output drivers.
The flops' outputs (yr and yd) fall within 4.7 ps and rise within 1.6 ps of each other, and upb falls within 2.7 ps of dn's rise.

Up minus down at tt, read five ways (second cycle of each group):

=====================================  ==========  ========  ==========
Reading                                div early   aligned   div late
=====================================  ==========  ========  ==========
up and dn at vdd/2 (release decks)     -198.6 ps   -96.6 ps  +8.4 ps
upb low and dn high (slip decks)       -121.5 ps   -19.5 ps  +85.3 ps
crossings of up with upb, dn with dnb  -98.6 ps    +2.8 ps   +108.4 ps
flop outputs yr and yd                 -97.7 ps    -3.1 ps   +99.5 ps
widths the pump sees                   -83.4 ps    +11.3 ps  +112.9 ps
=====================================  ==========  ========  ==========

The phases at the pins are -100.0, 0 and +100.0 ps. The pump's figures off zero come from the second of only three cycles, before its dump node has settled, so they are good to a few ps.
up drives the dump-side switch, and its weak pull-up and strong pull-down move its half-supply crossings inwards by 77 ps of width against upb's.
With aligned inputs the release decks' reading therefore gives -96.6 ps where the pump sees +11.3 ps.
The pairs' own crossings, where each steering pair hands its current over, read the phase within 3 ps when aligned.

The same holds at every corner (aligned inputs):

======  ==============  ==============  ==============  ================
Corner  up and dn       upb and dn      pair crossings  pump's widths
======  ==============  ==============  ==============  ================
tt      -96.6 ps        -19.5 ps        +2.8 ps         +11.3 ps
slow    -129.7 ps       -19.4 ps        +6.7 ps         +15.5 ps
fast    -76.8 ps        -16.7 ps        +0.3 ps         +8.5 ps
======  ==============  ==============  ==============  ================

The release decks read three ways give these offsets of the later cycles from the phase, and the release error is the same in every reading, because it compares cycles that are read alike.

======  ========  ===================  ===================  ===================  =============
Corner  Case      up and dn            upb and dn           pair crossings       Release error
======  ========  ===================  ===================  ===================  =============
tt      both      -99.3 ps             -23.1 ps             -0.2 ps              0.0 ps
tt      ref       -105.0 ps            -28.7 ps             -5.2 ps              -1.5 ps
slow    both      -130.2 ps            -21.4 ps             +4.9 ps              +0.1 ps
slow    ref       -141.0 ps            -31.7 ps             -4.2 ps              -3.4 ps
fast    both      -80.4 ps             -21.3 ps             -3.2 ps              0.0 ps
fast    ref       -82.9 ps             -23.7 ps             -5.2 ps              -0.7 ps
======  ========  ===================  ===================  ===================  =============

Share of the static offset
--------------------------

None of the 97 ps reaches the pump.
With aligned inputs the pump sees these widths, and the net is up, so the loop settles with div early by about that much.

======  ==============  ==============  ===========  ==================
Corner  Up width        Down width      Net          Net charge a cycle
======  ==============  ==============  ===========  ==================
tt      502.0 ps        490.7 ps        +11.3 ps     +1.15 fC
slow    708.6 ps        693.1 ps        +15.5 ps     +1.38 fC
fast    359.2 ps        350.8 ps        +8.5 ps      +0.97 fC
======  ==============  ==============  ===========  ==================

The up and down currents were 97.3 and 97.2 uA at tt, 87.1 uA both at slow and 109.5 and 109.4 uA at fast.
At tt the net is +14.9 ps with vcp at 0.45 V and +5.5 ps at 0.65 V (``pump-tt-vcp0.45`` and ``pump-tt-vcp0.65``), so most of it comes from the pump's switching and not from the PFD's timing, whose pairs cross within 3 ps at tt.
The lock bench (``make pfd-lock`` at tt, build/hand/pfd-lock-tt, without the drivers) gives a static offset of -10.59 ps with a slope of 0.1057 fC/ps, and +1.18 fC at zero phase, which agrees with the pump deck.
The offset is well inside the specification's ±60 ps at every corner.

Reset delay against the later edge
----------------------------------

The pulse widths depend on which input comes last, which matters to anything that reads them off lock.
yd drives the reset NOR's pull-up device next to the output and yr the one at the supply, so rstb falls 401.9 ps after the later flop output when div comes last and 486.8 ps when ref comes last (490.8 ps aligned, ``gates-tt``).
Both outputs clear on the same reset, so up minus down does not move.
In lock the aligned figures apply.

What to read
------------

Neither half-supply reading gives the charge. At tt with aligned inputs, up and dn read 108 ps and upb and dn 31 ps below the pump's net.
For charge and for the reference spur, read the pump's own currents, or the crossings of each pair where the pump is not in the deck.
The pfd bench's ``up_width_ps`` is read on up as well, and the reset delay row takes the smaller width, so it errs on the safe side.
The release error compares cycles read alike, so its row is not affected.
