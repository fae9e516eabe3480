* ldo: PMOS pass device and single-stage error amplifier
* The loop is drawn in ldo_loop with the divider tap (fbo) and the amplifier
* input (fbi) apart, so the loop-gain testbench can break it there. The cell
* ldo ties them.
.subckt ldo_loop vdd vss vref iref vreg fbo fbi

* bias
XMB iref iref vss vss sg13_lv_nmos w=2u l=1u  ; 50 uA reference diode
XMT tail iref vss vss sg13_lv_nmos w=8u l=1u  ; 200 uA tail, amplifier speed sets PSRR at 10 MHz

* error amplifier, feedback on the diode side
XM1 a fbi tail vss sg13_lv_nmos w=40u l=0.5u ng=8  ; weak inversion keeps the tail in saturation
XM2 gate vref tail vss sg13_lv_nmos w=40u l=0.5u ng=8  ; matches XM1
XM3 a a vdd vdd sg13_lv_pmos w=8u l=0.5u  ; mirror load, 100 uA
XM4 gate a vdd vdd sg13_lv_pmos w=8u l=0.5u  ; mirror load, gate swings to about 0.3 V

* pass device
XMP vreg gate vdd vdd sg13_lv_pmos w=600u l=0.13u ng=60  ; 100 mV dropout at 6 mA, ss 105 C

* feedback divider, 20 uA
XRT vreg fbo vss rppd w=1u l=86.9u b=0  ; 22.9 kohm, trimmed for the supply feed below
XRB fbo vss vss rppd w=1u l=98u b=0  ; 25.9 kohm
XCFF vreg fbo cap_cmim w=10u l=10u  ; 150 fF, zero near 47 MHz for phase margin

* supply feed into the divider tap
* The pass device passes vdd through its gds and the loop gain leaves about
* 1/30 of it on vreg, in phase with vdd. A small part of vdd fed into fbo
* makes the loop pull vreg down by the same amount. The capacitor adds the
* lead that the amplifier loses above its gate pole near 4 MHz.
XRSF vdd fbo vss rppd w=0.5u l=3400u b=0  ; 1.7 Mohm, cancels the gds feedthrough at tt
XCSF vdd fbo cap_cmim w=3.3u l=3.3u  ; 16 fF, zero near 5 MHz

* output capacitor
* Gate oxide gives 8 times the MIM density, and the supply rejection does
* not depend on the capacitor size, so the larger capacitor only buys phase
* margin. The 10 ohm in series and XCFF add zeros near the crossover.
XRCO vreg vcap vss rppd w=20u l=0.76u b=0  ; 10 ohm
XMCO vss vcap vss vss sg13_lv_nmos w=40000u l=4u ng=400  ; about 2 nF of inverted gate at 0.95 V

* wire estimate
Cwgate gate vss 5f  ; wire estimate
Cwreg vreg vss 20f  ; wire estimate
.ends ldo_loop

.subckt ldo vdd vss vref iref vreg
Xloop vdd vss vref iref vreg fb fb ldo_loop
.ends ldo
