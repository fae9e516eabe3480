* stophop top level
.subckt stophop vdd vss ref a b0 b1 b2 en preset icp0 icp1 bup bdn
+ bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 clkp clkn div early vtune vcp ser vreg

* bias and regulator
Xbias vdd vss iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias
Xldo vdd vss vref iref_ldo vreg ldo

* oscillator and its bank drive
Xbankdrv vdd vss b0 b1 b2 bg0 bg1 bg2 bankdrv
Xvco vreg vss vtune vvar bg0 bg1 bg2 iref_vco outp outn vco
Xcoil outp outn vreg coil

* divider
Xpre vdd vss outp outn mc iref_div pclk prescaler
Xcnt vdd vss pclk a mc div counter

* phase detector, pump and filter
Xpfd vdd vss ref div en up upb dn dnb early pfd
Xcp vdd vss up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7
+ iref_cp vcp ser chargepump
Xlf vcp ser vtune vss preset vmid loopfilter

* ADC clock driver
Xbuf vdd vss outp outn iref_buf clkp clkn outbuf
.ends stophop
