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

* segment enables: 50 uA always, +50 uA for icp0, +100 uA for icp1
Xie0 en vdd vss e0b cp_inv
Xie1 e0b vdd vss e0 cp_inv
Xie2 en icp0 vdd vss e1b cp_nand
Xie3 e1b vdd vss e1 cp_inv
Xie4 en icp1 vdd vss e2b cp_nand
Xie5 e2b vdd vss e2 cp_inv
Xgp0 vdd vss vbp gp0 e0 e0b cp_pgate
Xgp1 vdd vss vbp gp1 e1 e1b cp_pgate
Xgp2 vdd vss vbp gp2 e2 e2b cp_pgate
Xgn0 vdd vss iref gn0 e0 e0b cp_ngate
Xgn1 vdd vss iref gn1 e1 e1b cp_ngate
Xgn2 vdd vss iref gn2 e2 e2b cp_ngate

* replica segment gates, code only
Xir0 icp0 vdd vss c1b cp_inv
Xir1 c1b vdd vss c1 cp_inv
Xir2 icp1 vdd vss c2b cp_inv
Xir3 c2b vdd vss c2 cp_inv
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

* boost DAC: 0.2 uA a unit, 255 units at full scale
XMdb vbd vbd vss vss sg13_lv_nmos w=50u l=4u ng=10 $ 50 units at 11 uA
XMdbp vbd vpb vdd vdd sg13_lv_pmos w=4.3u l=1u ng=1 $ 11 uA into the unit diode, trimmed for 408 uA
XMk0 dk0 vbd vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 1 unit, wide enough to avoid narrow-width error
XMk1 dk1 vbd vss vss sg13_lv_nmos w=2u l=4u ng=1 $ 2 units
XMk2 dk2 vbd vss vss sg13_lv_nmos w=4u l=4u ng=1 $ 4 units
XMk3 dk3 vbd vss vss sg13_lv_nmos w=8u l=4u ng=2 $ 8 units
XMk4 dk4 vbd vss vss sg13_lv_nmos w=16u l=4u ng=4 $ 16 units
XMk5 dk5 vbd vss vss sg13_lv_nmos w=32u l=4u ng=8 $ 32 units
XMk6 dk6 vbd vss vss sg13_lv_nmos w=64u l=4u ng=16 $ 64 units
XMk7 dk7 vbd vss vss sg13_lv_nmos w=128u l=4u ng=32 $ 128 units
XMs0 dsum bst0 dk0 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ bit switch
XMs1 dsum bst1 dk1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ bit switch
XMs2 dsum bst2 dk2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ bit switch
XMs3 dsum bst3 dk3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ bit switch
XMs4 dsum bst4 dk4 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ bit switch
XMs5 dsum bst5 dk5 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ bit switch
XMs6 dsum bst6 dk6 vss sg13_lv_nmos w=4u l=0.13u ng=1 $ bit switch
XMs7 dsum bst7 dk7 vss sg13_lv_nmos w=8u l=0.13u ng=1 $ bit switch
XMdc vbb vcn dsum vss sg13_lv_nmos w=10u l=0.5u ng=2 $ cascode, 51 uA full scale

* boost masters, wide-swing so their vds matches the legs
XMbmc vbb vcasp bm1 vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ cascode
XMbm bm1 vbb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ pmos master, 51 uA full scale
XMbcp bc1 vbb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ copy for the sink side
XMbcc vbn2 vcasp bc1 vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ cascode
XMbnc vbn2 vcn bn1 vss sg13_lv_nmos w=10u l=0.5u ng=2 $ cascode
XMbn bn1 vbn2 vss vss sg13_lv_nmos w=10u l=1u ng=2 $ nmos master, 51 uA full scale

* boost legs: 8x the master into ser, 1/2x into vcp (16 to 1, the ratio of C1 to the shunt C)
XMbus bus1 vbb vdd vdd sg13_lv_pmos w=128u l=1u ng=32 $ 1.6 uA an LSB
XMbusc bus2 vcasp bus1 vdd sg13_lv_pmos w=128u l=0.5u ng=32 $ cascode
XMbuv buv1 vbb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ 0.1 uA an LSB
XMbuvc buv2 vcasp buv1 vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ cascode
XMbds bds1 vbn2 vss vss sg13_lv_nmos w=80u l=1u ng=16 $ 1.6 uA an LSB
XMbdsc bds2 vcn bds1 vss sg13_lv_nmos w=80u l=0.5u ng=16 $ cascode
XMbdv bdv1 vbn2 vss vss sg13_lv_nmos w=5u l=1u ng=1 $ 0.1 uA an LSB
XMbdvc bdv2 vcn bdv1 vss sg13_lv_nmos w=5u l=0.5u ng=1 $ cascode

* boost steering. Off legs dump into the rails through the complementary switch, which
* sits near 0.6 V while conducting, so the leg node barely moves when it is steered.
Xib0 bup vdd vss bupb cp_inv
Xib1 bupb vdd vss bupd cp_inv
Xib2 bdn vdd vss bdnb cp_inv
Xib3 bdnb vdd vss bdnd cp_inv
XMbuso ser bupb bus2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ switch, 16x the vcp leg
XMbusd vss bupd bus2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ dump
XMbuvo vcp bupb buv2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ switch
XMbuvd vss bupd buv2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ dump
XMbdso ser bdnd bds2 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ switch, 16x the vcp leg
XMbdsd vdd bdnb bds2 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ dump
XMbdvo vcp bdnd bdv2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch
XMbdvd vdd bdnb bdv2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dump

Cwvcp vcp vss 10f $ wire estimate, to the filter
Cwser ser vss 10f $ wire estimate, to the filter
Cwrep rep vss 5f $ wire estimate
Cwrps rps vss 5f $ wire estimate
Cwrns rns vss 5f $ wire estimate
Cwdmp dump vss 5f $ wire estimate
Cwus usum vss 5f $ wire estimate
Cwns nsum vss 5f $ wire estimate
Cwvbp vbp vss 20f $ wire estimate, shared bias line
Cwirf iref vss 20f $ wire estimate, shared bias line
Cwvbb vbb vss 10f $ wire estimate
Cwvbn vbn2 vss 10f $ wire estimate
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
