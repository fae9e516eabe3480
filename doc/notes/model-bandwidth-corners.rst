Bandwidth over the corners
==========================

The model bench misses the bandwidth row at both process corners (schematic, pump code 1, no trim).
At fast the N = 30 rate crosses over at 1.33 MHz at its own lock voltage and at up to 1.35 MHz at the bottom of its lock range, over the 1.25 MHz limit.
At slow both rates cross over at 0.81 MHz where they lock, but at the top of the lock range (0.71 V) the crossover falls to 0.72 and 0.73 MHz, under 0.75 MHz.
The phase margin stays between 60 and 61 degrees everywhere.

============  ==========  ==============  ===============  ============  ==================
Corner        Icp x R1    Kvco at lock    Crossover at     Lock range    Crossover over
              (code 1)    (MHz/V)         lock (MHz)       (V)           the range (MHz)
============  ==========  ==============  ===============  ============  ==================
tt            1.279 V     173, 173        1.09, 1.07       0.43 - 0.70   0.90 - 1.09
slow          1.208 V     134, 138        0.81, 0.81       0.37 - 0.71   0.72 - 0.90
fast          1.352 V     197, 181        1.33, 1.20       0.47 - 0.70   1.09 - 1.35
============  ==========  ==============  ===============  ============  ==================

Figures are for N = 30 and N = 31 in that order, from the model bench run folders ``build/modelbench/signoff-model-CORNER``.

The spread has two causes.
Kvco at the lock voltage moves from 134 to 197 MHz/V between slow and fast, and it falls by about a fifth from the bottom to the top of the window within each band.
On top of that, Icp·R1 is not constant over the corners but follows the supply, +5.6% at fast and −5.6% at slow.
The bias block makes iref_cp from vmid over an rppd resistor, and vmid is a divider of vdd, so the pump current tracks 1/R1 as planned but also tracks vdd.
From the slowest to the fastest case the loop gain moves by 1.88 to 1, and the window of the row allows 1.67 to 1.

The fix has two parts.
The pump reference should come from a supply-independent voltage (vref of the bias block, scaled to the same current) instead of vmid, which removes the ±5.6%.
That alone leaves about 1.7 to 1, so the VCO's Kvco spread also has to shrink, mainly its fall towards the top of the window at slow.
