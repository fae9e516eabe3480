Jitter over the plan's budget at two sources
============================================

The random jitter estimate at typical is about 1.0 ps against the plan's
budget of 0.5 ps, though inside the specification's 1.5 ps. Two sources take
most of it (model bench at typical, build/signoff/model-tt2, commit f2bf662,
schematic, N = 31 the worse rate):

.. list-table::
   :header-rows: 1

   * - Source
     - Estimate (ps)
     - Plan's budget (ps)
   * - VCO
     - 0.82
     - 0.3
   * - pump and PFD
     - 0.54
     - 0.3
   * - filter
     - 0.20
     - 0.15
   * - LDO
     - 0.016
     - 0.1

Cause
-----

VCO. The white part of the tank's noise gives -121 dBc/Hz at 1 MHz, which
alone would stay near the budget. The slow part dominates below about 1 MHz,
and 78% of the VCO's share comes from 100 kHz to 1 MHz, where the loop
suppresses it by 25 dB at 130 kHz and by only 3 dB at 700 kHz. It comes from the
bias and tail noise that the tail filter passes below about 90 kHz, and from
flicker. The estimate takes the upper bound of its upconversion, because the
held .noise points give each point's total density but not the sign of each
device's share over the cycle. In an ideal symmetric pair the tail's share
changes sign with the half cycle, and the first-order upconversion cancels,
so the true figure can be well below the bound.

Pump. Both sources' noise, from the mirrors and the bias reference, reaches
the output for the 488 ps reset pulse of every 10 ns. Its white part gives
about -109 dBc/Hz in band and carries most of the pump's share (78% of it
from 100 kHz up), and its flicker gives -94 dBc/Hz at 10 kHz.

Fix
---

Nothing in the circuits was changed. For the VCO, a signed estimate needs the
tail current's transfer to i(outp) − i(outn) at each held point (an .ac run
on the same deck), which would replace the bound. For the pump, a shorter
reset pulse scales its share by the square root of the pulse width, and
longer mirror devices lower the flicker.

The figures above are from commit f2bf662, before the PFD's and the divider's
stages entered the estimate. In the clean-clone CI of 1d6cddc (model/tt,
drawn pump, N = 31 the worse rate) the model bench gives the VCO 0.823 ps, the
pump 0.541 ps, the filter 0.201 ps, the LDO 0.016 ps, the PFD 0.134 ps and the
divider 0.099 ps, 1.019 ps in total. The PFD and the divider add little in
power, and the two sources above still set the total.
