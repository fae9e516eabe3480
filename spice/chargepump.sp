* chargepump: cascoded current-steering pump, replica feedback, boost DAC
.subckt chargepump vdd vss up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7
+ iref vcp ser

* reference: 50 uA in a wide-swing diode, so vbn matches the cascoded sources
XMrc iref vcn nr vss sg13_lv_nmos w=10u l=0.5u ng=2 $ cascode unit
XMr nr iref vss vss sg13_lv_nmos w=10u l=1u ng=2 $ source unit, 50 uA at 0.1 V saturation

* bias branches, 10 uA each
XMpbn vpb iref vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 1/5 of a source unit
XMpb vpb vpb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 1/5 of a pmos unit
XMcnp vcn vpb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 10 uA into the cascode diode
XMcn vcn vcn vss vss sg13_lv_nmos w=1u l=1.5u ng=1 $ vgs of the cascode plus 0.2 V
XMcpn vcasp iref vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA out of the cascode diode
XMcp vcasp vcasp vdd vdd sg13_lv_pmos w=1.4u l=1u ng=1 $ vsg of the cascode plus 0.2 V

* pmos master: 50 uA from I0, trimmed by the amplifier's output current. Wide-swing
* like the reference, so the trim only has to cover mismatch and not the vds step.
XMdc vbp vcasp md1 vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ cascode unit
XMd md1 vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ one pmos unit
XMi0c vbp vcn i0 vss sg13_lv_nmos w=10u l=0.5u ng=2 $ cascode unit
XMi0 i0 iref vss vss sg13_lv_nmos w=10u l=1u ng=2 $ I0, one source unit

* replica amplifier, complementary input. The pmos pair works from the bottom of the
* window to about 0.6 V at slow and the nmos pair from about 0.45 V to the top, so
* one of them always holds rep on vcp. Both pairs feed the same two output mirrors:
* the vcp side of the pmos pair and the rep side of the nmos pair push into the
* master, the other two sides pull from it.
XMt tail vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ tail, 20 uA
XMi1 ina vcp tail tail sg13_lv_pmos w=20u l=0.5u ng=4 $ input, weak inversion
XMi2 inb rep tail tail sg13_lv_pmos w=20u l=0.5u ng=4 $ input, weak inversion
XMa ina ina vss vss sg13_lv_nmos w=2u l=1u ng=1 $ load diode, 10 uA
XMb inb inb vss vss sg13_lv_nmos w=4u l=1u ng=1 $ load diode, 20 uA with the nmos side
XMc vbp inb vss vss sg13_lv_nmos w=4u l=1u ng=1 $ pulls I(Mi2) + I(Mq1) from the master
XMe fold ina vss vss sg13_lv_nmos w=2u l=1u ng=1 $ copies I(Mi1)
XMf fold fold vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ fold diode, 20 uA with the nmos side
XMg vbp fold vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ pushes I(Mi1) + I(Mq2) into the master
XMqt tailn iref vss vss sg13_lv_nmos w=4u l=1u ng=1 $ tail, 20 uA, 2/5 of a source unit
XMq1 na vcp tailn vss sg13_lv_nmos w=10u l=0.5u ng=4 $ input, weak inversion
XMq2 fold rep tailn vss sg13_lv_nmos w=10u l=0.5u ng=4 $ input, weak inversion
XMqd na na vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ load diode, 10 uA, same current density as Mf
XMqc inb na vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ copies I(Mq1) into the pull diode

* replica branch, sensed only by the amplifier. It is half of the pump at every code,
* so its switches carry the output switches' current density and drop the same
* voltage at each code. Its segments follow icp0 and icp1 alone, so the loop keeps
* rep on vcp while en is low and the first cycles after the enable are right.
XMrp0 rp0 vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ half pmos unit
XMrp0c rps vcasp rp0 vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ half cascode unit
XMrp1 rp1 gr1 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ half pmos unit
XMrp1c rps vcasp rp1 vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ half cascode unit
XMrp2 rp2 gr2 vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ one pmos unit
XMrp2c rps vcasp rp2 vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ one cascode unit
XMrp3 rep vss rps vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ half the up switch
XMrn3 rep vdd rns vss sg13_lv_nmos w=2u l=0.13u ng=1 $ half the down switch
XMrn0c rns vcn rn0 vss sg13_lv_nmos w=5u l=0.5u ng=1 $ half cascode unit
XMrn0 rn0 iref vss vss sg13_lv_nmos w=5u l=1u ng=1 $ half nmos unit
XMrn1c rns vcn rn1 vss sg13_lv_nmos w=5u l=0.5u ng=1 $ half cascode unit
XMrn1 rn1 gq1 vss vss sg13_lv_nmos w=5u l=1u ng=1 $ half nmos unit
XMrn2c rns vcn rn2 vss sg13_lv_nmos w=10u l=0.5u ng=2 $ one cascode unit
XMrn2 rn2 gq2 vss vss sg13_lv_nmos w=10u l=1u ng=2 $ one nmos unit
XCrep repc vss cap_cmim w=52u l=52u $ 4 pF, dominant pole of the replica loop
XRz rep repc vss rppd w=1u l=11.5u b=0 $ 3 kohm, zero near 13 MHz for phase margin at code 3

* dump node buffer, a unity-gain copy of the amplifier's input stage. It only has to
* carry the up/down error while both switches are off. A long one-sided state runs it
* out of current, which moves the dump node but never the replica loop.
XMt2 tail2 vpb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ tail, 10 uA
XMj1 ja vcp tail2 tail2 sg13_lv_pmos w=20u l=0.5u ng=4 $ input, weak inversion
XMj2 dump dump tail2 tail2 sg13_lv_pmos w=20u l=0.5u ng=4 $ input, weak inversion
XMja ja ja vss vss sg13_lv_nmos w=1u l=1u ng=1 $ mirror diode
XMjb dump ja vss vss sg13_lv_nmos w=1u l=1u ng=1 $ mirror output
XCdump dump vss cap_cmim w=26u l=26u $ 1 pF, holds the node across switching

* segment gates, code only. Each segment runs whenever the code selects it and steers
* into the dump node while the PFD holds up and dn low, so en is left unused here.
* Gates released by en pulled vbp up by 0.15 V and left the up sources short for
* tens of ns at ss and -40 C.
Xic0 icp0 vdd vss c1b cp_inv
Xic1 c1b vdd vss c1 cp_inv
Xic2 icp1 vdd vss c2b cp_inv
Xic3 c2b vdd vss c2 cp_inv
Xgp0 vdd vss vbp gp0 vdd vss cp_pgate
Xgp1 vdd vss vbp gp1 c1 c1b cp_pgate
Xgp2 vdd vss vbp gp2 c2 c2b cp_pgate
Xgn0 vdd vss iref gn0 vdd vss cp_ngate
Xgn1 vdd vss iref gn1 c1 c1b cp_ngate
Xgn2 vdd vss iref gn2 c2 c2b cp_ngate

* replica segment gates
Xgr1 vdd vss vbp gr1 c1 c1b cp_pgate
Xgr2 vdd vss vbp gr2 c2 c2b cp_pgate
Xgq1 vdd vss iref gq1 c1 c1b cp_ngate
Xgq2 vdd vss iref gq2 c2 c2b cp_ngate

* up sources
XMu0 us0 gp0 vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ pmos unit, 50 uA at 0.12 V saturation
XMu0c usum vcasp us0 vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ cascode unit
XMu1 us1 gp1 vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ pmos unit
XMu1c usum vcasp us1 vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ cascode unit
XMu2 us2 gp2 vdd vdd sg13_lv_pmos w=40u l=1u ng=8 $ two pmos units
XMu2c usum vcasp us2 vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ two cascode units

* down sources
XMn0 ns0 gn0 vss vss sg13_lv_nmos w=10u l=1u ng=2 $ nmos unit, 50 uA at 0.1 V saturation
XMn0c nsum vcn ns0 vss sg13_lv_nmos w=10u l=0.5u ng=2 $ cascode unit
XMn1 ns1 gn1 vss vss sg13_lv_nmos w=10u l=1u ng=2 $ nmos unit
XMn1c nsum vcn ns1 vss sg13_lv_nmos w=10u l=0.5u ng=2 $ cascode unit
XMn2 ns2 gn2 vss vss sg13_lv_nmos w=20u l=1u ng=4 $ two nmos units
XMn2c nsum vcn ns2 vss sg13_lv_nmos w=20u l=0.5u ng=4 $ two cascode units

* steering switches
XMsuo vcp upb usum vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ 0.16 V drop at 100 uA
XMsud dump up usum vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ dump side, same size
XMsdo vcp dn nsum vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 0.09 V drop at 100 uA
XMsdd dump dnb nsum vss sg13_lv_nmos w=4u l=0.13u ng=1 $ dump side, same size

* boost DAC. Every leg runs all the time and is steered either into the filter or
* into a dump at the far rail, so the mirror gates never move and a pulse starts
* within a gate delay. A DAC that steers the code's current through its masters
* has to recharge the leg gates from the code current at every pulse, which took
* 20 to 40 ns. Every leg is made of the masters' own fingers (w=1u l=1u), side by
* side for the ser legs and the upper vcp bits, and in series for the four lowest
* vcp bits, so each ratio holds by construction.

* source master, 32 fingers at one ser LSB
XMbsn vbs vcn bsn1 vss sg13_lv_nmos w=10u l=0.5u ng=2 $ cascode unit
XMbsn1 bsn1 iref vss vss sg13_lv_nmos w=10u l=1u ng=2 $ one source unit, 50 uA
XMbsc vbs vcasp bs1 vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ cascode, wide-swing like the legs
XMbs bs1 vbs vdd vdd sg13_lv_pmos w=32u l=1u ng=32 $ 32 fingers, 1.6 uA each

* sink master, fed by a copy of the source master
XMbnp bnp1 vbs vdd vdd sg13_lv_pmos w=32u l=1u ng=32 $ copy, 50 uA
XMbnpc vbns vcasp bnp1 vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ cascode
XMbnsc vbns vcn bns1 vss sg13_lv_nmos w=32u l=0.5u ng=8 $ cascode
XMbns bns1 vbns vss vss sg13_lv_nmos w=32u l=1u ng=32 $ 32 fingers, 1.6 uA each

* pulse buffers and bit gates, a leg goes to the filter while its bit and the pulse are high
Xib0 bup vdd vss bupb cp_inv
Xib1 bupb vdd vss bupi cp_inv
Xib2 bdn vdd vss bdnb cp_inv
Xib3 bdnb vdd vss bdni cp_inv
Xgu0 bupi bst0 vdd vss gu0 cp_nand
Xgub0 gu0 vdd vss gub0 cp_inv
Xgu1 bupi bst1 vdd vss gu1 cp_nand
Xgub1 gu1 vdd vss gub1 cp_inv
Xgu2 bupi bst2 vdd vss gu2 cp_nand
Xgub2 gu2 vdd vss gub2 cp_inv
Xgu3 bupi bst3 vdd vss gu3 cp_nand
Xgub3 gu3 vdd vss gub3 cp_inv
Xgu4 bupi bst4 vdd vss gu4 cp_nand
Xgub4 gu4 vdd vss gub4 cp_inv
Xgu5 bupi bst5 vdd vss gu5 cp_nand
Xgub5 gu5 vdd vss gub5 cp_inv
Xgu6 bupi bst6 vdd vss gu6 cp_nand
Xgub6 gu6 vdd vss gub6 cp_inv
Xgu7 bupi bst7 vdd vss gu7 cp_nand
Xgub7 gu7 vdd vss gub7 cp_inv
Xgd0 bdni bst0 vdd vss gd0 cp_nand
Xgdb0 gd0 vdd vss gdb0 cp_inv
Xgd1 bdni bst1 vdd vss gd1 cp_nand
Xgdb1 gd1 vdd vss gdb1 cp_inv
Xgd2 bdni bst2 vdd vss gd2 cp_nand
Xgdb2 gd2 vdd vss gdb2 cp_inv
Xgd3 bdni bst3 vdd vss gd3 cp_nand
Xgdb3 gd3 vdd vss gdb3 cp_inv
Xgd4 bdni bst4 vdd vss gd4 cp_nand
Xgdb4 gd4 vdd vss gdb4 cp_inv
Xgd5 bdni bst5 vdd vss gd5 cp_nand
Xgdb5 gd5 vdd vss gdb5 cp_inv
Xgd6 bdni bst6 vdd vss gd6 cp_nand
Xgdb6 gd6 vdd vss gdb6 cp_inv
Xgd7 bdni bst7 vdd vss gd7 cp_nand
Xgdb7 gd7 vdd vss gdb7 cp_inv

* source legs into ser, 1.6 uA a finger
XMus0 sus0a vbs vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 1 finger
XMus0c sus0 vcasp sus0a vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ cascode
XMus0o ser gu0 sus0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch
XMus0d vss gub0 sus0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ dump
XMus1 sus1a vbs vdd vdd sg13_lv_pmos w=2u l=1u ng=2 $ 2 fingers
XMus1c sus1 vcasp sus1a vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ cascode
XMus1o ser gu1 sus1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch
XMus1d vss gub1 sus1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ dump
XMus2 sus2a vbs vdd vdd sg13_lv_pmos w=4u l=1u ng=4 $ 4 fingers
XMus2c sus2 vcasp sus2a vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ cascode
XMus2o ser gu2 sus2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch
XMus2d vss gub2 sus2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ dump
XMus3 sus3a vbs vdd vdd sg13_lv_pmos w=8u l=1u ng=8 $ 8 fingers
XMus3c sus3 vcasp sus3a vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ cascode
XMus3o ser gu3 sus3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch
XMus3d vss gub3 sus3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ dump
XMus4 sus4a vbs vdd vdd sg13_lv_pmos w=16u l=1u ng=16 $ 16 fingers
XMus4c sus4 vcasp sus4a vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ cascode
XMus4o ser gu4 sus4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ switch
XMus4d vss gub4 sus4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ dump
XMus5 sus5a vbs vdd vdd sg13_lv_pmos w=32u l=1u ng=32 $ 32 fingers
XMus5c sus5 vcasp sus5a vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ cascode
XMus5o ser gu5 sus5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ switch
XMus5d vss gub5 sus5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ dump
XMus6 sus6a vbs vdd vdd sg13_lv_pmos w=64u l=1u ng=64 $ 64 fingers
XMus6c sus6 vcasp sus6a vdd sg13_lv_pmos w=64u l=0.5u ng=16 $ cascode
XMus6o ser gu6 sus6 vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ switch
XMus6d vss gub6 sus6 vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ dump
XMus7 sus7a vbs vdd vdd sg13_lv_pmos w=128u l=1u ng=128 $ 128 fingers
XMus7c sus7 vcasp sus7a vdd sg13_lv_pmos w=128u l=0.5u ng=32 $ cascode
XMus7o ser gu7 sus7 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ switch
XMus7d vss gub7 sus7 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ dump

* source legs into vcp, 1/16 of the ser legs
XMuv0s1 suv0s1 vbs vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 16 fingers in series, 1/16 of a finger
XMuv0s2 suv0s2 vbs suv0s1 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s3 suv0s3 vbs suv0s2 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s4 suv0s4 vbs suv0s3 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s5 suv0s5 vbs suv0s4 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s6 suv0s6 vbs suv0s5 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s7 suv0s7 vbs suv0s6 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s8 suv0s8 vbs suv0s7 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s9 suv0s9 vbs suv0s8 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s10 suv0s10 vbs suv0s9 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s11 suv0s11 vbs suv0s10 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s12 suv0s12 vbs suv0s11 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s13 suv0s13 vbs suv0s12 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s14 suv0s14 vbs suv0s13 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s15 suv0s15 vbs suv0s14 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0s16 suv0a vbs suv0s15 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv0c suv0 vcasp suv0a vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ cascode
XMuv0o vcp gu0 suv0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch
XMuv0d vss gub0 suv0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ dump
XMuv1s1 suv1s1 vbs vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 8 fingers in series, 1/8 of a finger
XMuv1s2 suv1s2 vbs suv1s1 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv1s3 suv1s3 vbs suv1s2 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv1s4 suv1s4 vbs suv1s3 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv1s5 suv1s5 vbs suv1s4 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv1s6 suv1s6 vbs suv1s5 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv1s7 suv1s7 vbs suv1s6 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv1s8 suv1a vbs suv1s7 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv1c suv1 vcasp suv1a vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ cascode
XMuv1o vcp gu1 suv1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch
XMuv1d vss gub1 suv1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ dump
XMuv2s1 suv2s1 vbs vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 4 fingers in series, 1/4 of a finger
XMuv2s2 suv2s2 vbs suv2s1 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv2s3 suv2s3 vbs suv2s2 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv2s4 suv2a vbs suv2s3 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv2c suv2 vcasp suv2a vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ cascode
XMuv2o vcp gu2 suv2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch
XMuv2d vss gub2 suv2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ dump
XMuv3s1 suv3s1 vbs vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 2 fingers in series, 1/2 of a finger
XMuv3s2 suv3a vbs suv3s1 vdd sg13_lv_pmos w=1u l=1u ng=1 $ series finger
XMuv3c suv3 vcasp suv3a vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ cascode
XMuv3o vcp gu3 suv3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch
XMuv3d vss gub3 suv3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ dump
XMuv4 suv4a vbs vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 1 finger
XMuv4c suv4 vcasp suv4a vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ cascode
XMuv4o vcp gu4 suv4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch
XMuv4d vss gub4 suv4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ dump
XMuv5 suv5a vbs vdd vdd sg13_lv_pmos w=2u l=1u ng=2 $ 2 fingers
XMuv5c suv5 vcasp suv5a vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ cascode
XMuv5o vcp gu5 suv5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch
XMuv5d vss gub5 suv5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ dump
XMuv6 suv6a vbs vdd vdd sg13_lv_pmos w=4u l=1u ng=4 $ 4 fingers
XMuv6c suv6 vcasp suv6a vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ cascode
XMuv6o vcp gu6 suv6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch
XMuv6d vss gub6 suv6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ dump
XMuv7 suv7a vbs vdd vdd sg13_lv_pmos w=8u l=1u ng=8 $ 8 fingers
XMuv7c suv7 vcasp suv7a vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ cascode
XMuv7o vcp gu7 suv7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch
XMuv7d vss gub7 suv7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ dump

* sink legs from ser, 1.6 uA a finger
XMds0 sds0a vbns vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 1 finger
XMds0c sds0 vcn sds0a vss sg13_lv_nmos w=1u l=0.5u ng=1 $ cascode
XMds0o ser gdb0 sds0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMds0d vdd gd0 sds0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dump
XMds1 sds1a vbns vss vss sg13_lv_nmos w=2u l=1u ng=2 $ 2 fingers
XMds1c sds1 vcn sds1a vss sg13_lv_nmos w=2u l=0.5u ng=1 $ cascode
XMds1o ser gdb1 sds1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMds1d vdd gd1 sds1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dump
XMds2 sds2a vbns vss vss sg13_lv_nmos w=4u l=1u ng=4 $ 4 fingers
XMds2c sds2 vcn sds2a vss sg13_lv_nmos w=4u l=0.5u ng=1 $ cascode
XMds2o ser gdb2 sds2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMds2d vdd gd2 sds2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dump
XMds3 sds3a vbns vss vss sg13_lv_nmos w=8u l=1u ng=8 $ 8 fingers
XMds3c sds3 vcn sds3a vss sg13_lv_nmos w=8u l=0.5u ng=2 $ cascode
XMds3o ser gdb3 sds3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMds3d vdd gd3 sds3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dump
XMds4 sds4a vbns vss vss sg13_lv_nmos w=16u l=1u ng=16 $ 16 fingers
XMds4c sds4 vcn sds4a vss sg13_lv_nmos w=16u l=0.5u ng=4 $ cascode
XMds4o ser gdb4 sds4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch
XMds4d vdd gd4 sds4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dump
XMds5 sds5a vbns vss vss sg13_lv_nmos w=32u l=1u ng=32 $ 32 fingers
XMds5c sds5 vcn sds5a vss sg13_lv_nmos w=32u l=0.5u ng=8 $ cascode
XMds5o ser gdb5 sds5 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch
XMds5d vdd gd5 sds5 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ dump
XMds6 sds6a vbns vss vss sg13_lv_nmos w=64u l=1u ng=64 $ 64 fingers
XMds6c sds6 vcn sds6a vss sg13_lv_nmos w=64u l=0.5u ng=16 $ cascode
XMds6o ser gdb6 sds6 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ switch
XMds6d vdd gd6 sds6 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ dump
XMds7 sds7a vbns vss vss sg13_lv_nmos w=128u l=1u ng=128 $ 128 fingers
XMds7c sds7 vcn sds7a vss sg13_lv_nmos w=128u l=0.5u ng=32 $ cascode
XMds7o ser gdb7 sds7 vss sg13_lv_nmos w=4u l=0.13u ng=1 $ switch
XMds7d vdd gd7 sds7 vss sg13_lv_nmos w=4u l=0.13u ng=1 $ dump

* sink legs from vcp, 1/16 of the ser legs
XMdv0s1 sdv0s1 vbns vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 16 fingers in series, 1/16 of a finger
XMdv0s2 sdv0s2 vbns sdv0s1 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s3 sdv0s3 vbns sdv0s2 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s4 sdv0s4 vbns sdv0s3 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s5 sdv0s5 vbns sdv0s4 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s6 sdv0s6 vbns sdv0s5 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s7 sdv0s7 vbns sdv0s6 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s8 sdv0s8 vbns sdv0s7 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s9 sdv0s9 vbns sdv0s8 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s10 sdv0s10 vbns sdv0s9 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s11 sdv0s11 vbns sdv0s10 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s12 sdv0s12 vbns sdv0s11 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s13 sdv0s13 vbns sdv0s12 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s14 sdv0s14 vbns sdv0s13 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s15 sdv0s15 vbns sdv0s14 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0s16 sdv0a vbns sdv0s15 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv0c sdv0 vcn sdv0a vss sg13_lv_nmos w=1u l=0.5u ng=1 $ cascode
XMdv0o vcp gdb0 sdv0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMdv0d vdd gd0 sdv0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dump
XMdv1s1 sdv1s1 vbns vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 8 fingers in series, 1/8 of a finger
XMdv1s2 sdv1s2 vbns sdv1s1 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv1s3 sdv1s3 vbns sdv1s2 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv1s4 sdv1s4 vbns sdv1s3 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv1s5 sdv1s5 vbns sdv1s4 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv1s6 sdv1s6 vbns sdv1s5 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv1s7 sdv1s7 vbns sdv1s6 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv1s8 sdv1a vbns sdv1s7 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv1c sdv1 vcn sdv1a vss sg13_lv_nmos w=1u l=0.5u ng=1 $ cascode
XMdv1o vcp gdb1 sdv1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMdv1d vdd gd1 sdv1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dump
XMdv2s1 sdv2s1 vbns vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 4 fingers in series, 1/4 of a finger
XMdv2s2 sdv2s2 vbns sdv2s1 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv2s3 sdv2s3 vbns sdv2s2 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv2s4 sdv2a vbns sdv2s3 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv2c sdv2 vcn sdv2a vss sg13_lv_nmos w=1u l=0.5u ng=1 $ cascode
XMdv2o vcp gdb2 sdv2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMdv2d vdd gd2 sdv2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dump
XMdv3s1 sdv3s1 vbns vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 2 fingers in series, 1/2 of a finger
XMdv3s2 sdv3a vbns sdv3s1 vss sg13_lv_nmos w=1u l=1u ng=1 $ series finger
XMdv3c sdv3 vcn sdv3a vss sg13_lv_nmos w=1u l=0.5u ng=1 $ cascode
XMdv3o vcp gdb3 sdv3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMdv3d vdd gd3 sdv3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dump
XMdv4 sdv4a vbns vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 1 finger
XMdv4c sdv4 vcn sdv4a vss sg13_lv_nmos w=1u l=0.5u ng=1 $ cascode
XMdv4o vcp gdb4 sdv4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMdv4d vdd gd4 sdv4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dump
XMdv5 sdv5a vbns vss vss sg13_lv_nmos w=2u l=1u ng=2 $ 2 fingers
XMdv5c sdv5 vcn sdv5a vss sg13_lv_nmos w=2u l=0.5u ng=1 $ cascode
XMdv5o vcp gdb5 sdv5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMdv5d vdd gd5 sdv5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dump
XMdv6 sdv6a vbns vss vss sg13_lv_nmos w=4u l=1u ng=4 $ 4 fingers
XMdv6c sdv6 vcn sdv6a vss sg13_lv_nmos w=4u l=0.5u ng=1 $ cascode
XMdv6o vcp gdb6 sdv6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMdv6d vdd gd6 sdv6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dump
XMdv7 sdv7a vbns vss vss sg13_lv_nmos w=8u l=1u ng=8 $ 8 fingers
XMdv7c sdv7 vcn sdv7a vss sg13_lv_nmos w=8u l=0.5u ng=2 $ cascode
XMdv7o vcp gdb7 sdv7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMdv7d vdd gd7 sdv7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dump

.ends chargepump

.subckt cp_inv a vdd vss y
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
.ends cp_inv

.subckt cp_nand a b vdd vss y
XMpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic
XMpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic
XMna y a m vss sg13_lv_nmos w=1u l=0.13u ng=1 $ logic
XMnb m b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ logic
.ends cp_nand

* segment gate: passes the bias when on, parks the gate at vdd when off
.subckt cp_pgate vdd vss bias gate on off
XMtn bias on gate vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pass
XMtp bias off gate vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pass
XMof gate on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ park high
.ends cp_pgate

* segment gate: passes the bias when on, parks the gate at vss when off
.subckt cp_ngate vdd vss bias gate on off
XMtn bias on gate vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pass
XMtp bias off gate vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pass
XMof gate off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ park low
.ends cp_ngate
