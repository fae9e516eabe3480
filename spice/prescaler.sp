* CML divide-by-2/3 prescaler with CML-to-CMOS output
*
* Two master-slave CML flip-flops. FF1 takes NOR(Q1, Q2) and FF2 takes
* Q1 AND mc, so with mc high (Q1, Q2) runs 10, 01, 00 (divide by 3) and with
* mc low it runs 10, 00 (divide by 2). out is Q1 in CMOS levels.
*
* mc is sampled by the FF2 master on the input edge that ends the high phase
* of Q1, one input period after the edge that launched the rising edge of
* out. A new mc from the counter therefore misses that sample and is taken at
* the next one, two input periods later (three after a divide by 3). mc must
* reach mcb more than a hold time after the first sample and a setup time
* before the second. The two delay inverters on mc centre this window over
* the corners and 2.86 to 3.24 GHz.

.subckt prescaler vdd vss inp inn mc iref out

* bias
XMbias iref iref vss vss sg13_lv_nmos w=4u l=0.26u ng=1
* unit 4u/0.26u at 50 uA, every tail below is a multiple of it

* input coupling and common mode
XCinp inp gp cap_cmim w=3.6u l=3.6u
* 19 fF in series with about 15 fF of gate, near 10 fF on the tank
XCinn inn gn cap_cmim w=3.6u l=3.6u
* as XCinp
XRcm vdd vcm vss rppd w=1u l=19u b=0
* 5 kohm, gates about 0.3 V below vdd
XMcm vcm iref vss vss sg13_lv_nmos w=4u l=0.26u ng=1
* 50 uA
XCcm vcm vss cap_cmim w=12u l=12u
* 0.2 pF, holds vcm against the gate kickback
XRbp gp vcm vss rppd w=0.5u l=40u b=0
* 20 kohm, coupling corner near 0.25 GHz, far below the band
XRbn gn vcm vss rppd w=0.5u l=40u b=0
* as XRbp

* input buffer
XMbt bt iref vss vss sg13_lv_nmos w=48u l=0.26u ng=12
* 0.6 mA
XMbp ckn gp bt vss sg13_lv_nmos w=8u l=0.13u ng=2
* smallest pair that still switches 0.6 mA with the attenuated sine
XMbn ckp gn bt vss sg13_lv_nmos w=8u l=0.13u ng=2
* as XMbp
XRbc vdd bc vss rppd w=2u l=2.5u b=0
* 350 ohm common drop puts the clock high level near 0.95 V, so the latch
* tails keep about 0.2 V at 1.14 V
XRblp bc ckn vss rppd w=2u l=4.4u b=0
* 600 ohm against about 70 fF of clock gates
XRbln bc ckp vss rppd w=2u l=4.4u b=0
* as XRblp
Cwckp ckp vss 10f
* wire estimate
Cwckn ckn vss 10f
* wire estimate

* reference for the single-ended gate inputs, half a latch swing below vdd
XRref vdd vref vss rppd w=1u l=13.5u b=0
* three latch loads at a sixth of the latch tail current
XMref vref iref vss vss sg13_lv_nmos w=4u l=0.26u ng=1
* 50 uA
XCref vref vss cap_cmim w=8u l=8u
* 0.1 pF, holds vref while the reference devices switch

* FF1 master, D = NOR(Q1, Q2), transparent while the input is low
XM1t t1m iref vss vss sg13_lv_nmos w=24u l=0.26u ng=6
* 0.3 mA latch tail
XM1ca n1ma ckn t1m vss sg13_lv_nmos w=10u l=0.13u ng=2
* clock pair, switches 0.3 mA with the buffered clock
XM1cb n1mb ckp t1m vss sg13_lv_nmos w=10u l=0.13u ng=2
* as XM1ca
XM1da m1p q1p n1ma vss sg13_lv_nmos w=8u l=0.13u ng=2
* data device, about 0.2 V overdrive at 0.3 mA
XM1db m1p q2p n1ma vss sg13_lv_nmos w=8u l=0.13u ng=2
* as XM1da
XM1dr m1n vref n1ma vss sg13_lv_nmos w=16u l=0.13u ng=4
* Twice the two inputs together, so the reference wins clearly when both are
* low. At equal width the latch did not toggle.
XM1xa m1p m1n n1mb vss sg13_lv_nmos w=8u l=0.13u ng=2
* hold pair, loop gain about 2
XM1xb m1n m1p n1mb vss sg13_lv_nmos w=8u l=0.13u ng=2
* as XM1xa
XR1mp vdd m1p vss rppd w=1u l=4.5u b=0
* 1.2 kohm, 0.35 V swing at 0.3 mA
XR1mn vdd m1n vss rppd w=1u l=4.5u b=0
* as XR1mp
Cw1mp m1p vss 2f
* wire estimate
Cw1mn m1n vss 2f
* wire estimate

* FF1 slave, same sizes as the master
XM1st t1s iref vss vss sg13_lv_nmos w=24u l=0.26u ng=6
* 0.3 mA latch tail
XM1sca n1sa ckp t1s vss sg13_lv_nmos w=10u l=0.13u ng=2
* clock pair
XM1scb n1sb ckn t1s vss sg13_lv_nmos w=10u l=0.13u ng=2
* clock pair
XM1sda q1n m1p n1sa vss sg13_lv_nmos w=8u l=0.13u ng=2
* data pair
XM1sdb q1p m1n n1sa vss sg13_lv_nmos w=8u l=0.13u ng=2
* data pair
XM1sxa q1p q1n n1sb vss sg13_lv_nmos w=8u l=0.13u ng=2
* hold pair
XM1sxb q1n q1p n1sb vss sg13_lv_nmos w=8u l=0.13u ng=2
* hold pair
XR1sp vdd q1p vss rppd w=1u l=4.5u b=0
* 1.2 kohm load
XR1sn vdd q1n vss rppd w=1u l=4.5u b=0
* 1.2 kohm load
Cw1sp q1p vss 3f
* wire estimate
Cw1sn q1n vss 3f
* wire estimate

* FF2 master, D = Q1 AND mc, transparent while the input is low
XM2t t2m iref vss vss sg13_lv_nmos w=24u l=0.26u ng=6
* 0.3 mA latch tail
XM2ca n2ma ckn t2m vss sg13_lv_nmos w=10u l=0.13u ng=2
* clock pair
XM2cb n2mb ckp t2m vss sg13_lv_nmos w=10u l=0.13u ng=2
* clock pair
XM2da m2p q1n n2ma vss sg13_lv_nmos w=8u l=0.13u ng=2
* data device
XM2db m2p mcb n2ma vss sg13_lv_nmos w=8u l=0.13u ng=2
* mc gate, CMOS level on the same width
XM2dr m2n vref n2ma vss sg13_lv_nmos w=16u l=0.13u ng=4
* reference, twice the two inputs as in FF1
XM2xa m2p m2n n2mb vss sg13_lv_nmos w=8u l=0.13u ng=2
* hold pair
XM2xb m2n m2p n2mb vss sg13_lv_nmos w=8u l=0.13u ng=2
* hold pair
XR2mp vdd m2p vss rppd w=1u l=4.5u b=0
* 1.2 kohm load
XR2mn vdd m2n vss rppd w=1u l=4.5u b=0
* 1.2 kohm load
Cw2mp m2p vss 2f
* wire estimate
Cw2mn m2n vss 2f
* wire estimate

* FF2 slave
XM2st t2s iref vss vss sg13_lv_nmos w=24u l=0.26u ng=6
* 0.3 mA latch tail
XM2sca n2sa ckp t2s vss sg13_lv_nmos w=10u l=0.13u ng=2
* clock pair
XM2scb n2sb ckn t2s vss sg13_lv_nmos w=10u l=0.13u ng=2
* clock pair
XM2sda q2n m2p n2sa vss sg13_lv_nmos w=8u l=0.13u ng=2
* data pair
XM2sdb q2p m2n n2sa vss sg13_lv_nmos w=8u l=0.13u ng=2
* data pair
XM2sxa q2p q2n n2sb vss sg13_lv_nmos w=8u l=0.13u ng=2
* hold pair
XM2sxb q2n q2p n2sb vss sg13_lv_nmos w=8u l=0.13u ng=2
* hold pair
XR2sp vdd q2p vss rppd w=1u l=4.5u b=0
* 1.2 kohm load
XR2sn vdd q2n vss rppd w=1u l=4.5u b=0
* 1.2 kohm load
Cw2sp q2p vss 2f
* wire estimate
Cw2sn q2n vss 2f
* wire estimate

* modulus control
XMd1p mcd1 mc vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
* weak delay stage, keeps mcb clear of the sampling edge at the fast corner
XMd1n mcd1 mc vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
* as XMd1p
XMd2p mcd2 mcd1 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
* as XMd1p
XMd2n mcd2 mcd1 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
* as XMd1p
XMmcp mcb mcd2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
* sharp edge into the 8u mc gate
XMmcn mcb mcd2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* half the pull-up
Cwmc mc vss 5f
* wire estimate

* CML to CMOS
* The followers drop the CML levels by about 0.55 V so that a PMOS pair can
* take them. An NMOS pair at CML levels cannot pull its output below 0.7 V.
XMsfp sp q1n vdd vss sg13_lv_nmos w=4u l=0.13u ng=1
* follower, small gate on the FF1 slave, crossed so that out follows Q1
XMsfn sn q1p vdd vss sg13_lv_nmos w=4u l=0.13u ng=1
* as XMsfp
XMsip sp iref vss vss sg13_lv_nmos w=12u l=0.26u ng=3
* 150 uA, sets the follower fall time into the pair gate
XMsin sn iref vss vss sg13_lv_nmos w=12u l=0.26u ng=3
* as XMsip
XMpbn pb iref vss vss sg13_lv_nmos w=4u l=0.26u ng=1
* 50 uA into the PMOS mirror
XMpbd pb pb vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1
* PMOS unit
XMct ct pb vdd vdd sg13_lv_pmos w=28u l=0.26u ng=7
* 350 uA pair tail
XMca ca sn ct vdd sg13_lv_pmos w=8u l=0.13u ng=2
* pair wide enough to keep the tail in saturation at 1.14 V
XMcb o1 sp ct vdd sg13_lv_pmos w=8u l=0.13u ng=2
* as XMca
XMcla ca ca vss vss sg13_lv_nmos w=3u l=0.13u ng=1
* mirror load, small for a fast diode node
XMclb o1 ca vss vss sg13_lv_nmos w=3u l=0.13u ng=1
* as XMcla
XMi1p o2 o1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
* first inverter, 2:1 for a mid-rail threshold
XMi1n o2 o1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* as XMi1p
XMi2p out o2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
* drives the counter clock net, about 60 fF
XMi2n out o2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
* as XMi2p
Cwo1 o1 vss 1f
* wire estimate
Cwout out vss 5f
* wire estimate
.ends prescaler
