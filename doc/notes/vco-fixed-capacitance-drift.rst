VCO fixed capacitance on vvar, withdrawn
========================================

To close the crossing miss of the bank's span (range_low 2.9955 GHz at ss, bcs passives and -40 C), we moved most of the fixed tank capacitance into gate oxide, AC-coupled to the tank by 6.4 pF of MIM and held at vvar through 2 kohm, and made the bank steps about 44 MHz. The vco bench then met its rows at tt, slow, fast and all four crossings, with at least 14 MHz of margin at the opposing crossings, and the pushing against vreg fell from about -75 to -8 MHz/V (VCO range at the corner crossings, VCO fixed capacitance and pushing).

The whole transistor loop at the slow corner then missed lock_corners (settle_ratio 2.46 against 0.5, schematic, ``signoff sim`` of the loop bench into ``build/integ/loop-slow``). The phase error rose from -100 ps to +220 ps and was still there after 50 reference cycles, while ser climbed 8.5 mV, which is the loop following an oscillator that was drifting down.

A held run of the whole top level at slow with the pump off (300 ns, ``build/integ/drift``) shows the cause. The oscillator reads 3001.0 MHz from 15 to 40 ns, where the loop bench's calibration reads it, and settles at 2995.5 MHz after about 100 ns. vvar moves by up to 11 mV over the same time, because the start of the oscillation pushes charge from the large gate capacitors through 2 kohm into vvar, whose source is the bias block's slow low-pass, and the tank now pushes at about -247 MHz/V against vvar. Release 0.1's capacitance in the same run (``build/integ/drift-oldvco``) settles by only 1.7 MHz, which is the start-up charge on vtune that the calibration already allows for.

The fixed capacitance went back to release 0.1's, and only the tail gate filter of that work stays. The crossing miss of range_low is open again and listed, and so is the pushing against vreg. A next attempt must keep vvar still at start-up (a stiff bias for the gates, or a local decoupling capacitor large against the gates' charge) and be checked by a held run of at least 150 ns at slow before the loop is run.
