* ldo: PMOS pass device driven through a cascoded replica of itself
* The loop is drawn in ldo_loop with the divider tap (fbo) and the amplifier
* input (fbi) apart, so the loop-gain testbench can break it there. The cell
* ldo ties them.
.subckt ldo_loop vdd vss vref iref vreg fbo fbi

* bias
XMB iref iref vss vss sg13_lv_nmos w=2u l=1u  ; 50 uA reference diode
XMT tail iref vss vss sg13_lv_nmos w=4u l=1u  ; 80 uA tail
XMV casc iref vss vss sg13_lv_nmos w=0.4u l=1u  ; 9 uA for the cascode bias diode

* error amplifier, feedback on the diode side
XM1 a fbi tail vss sg13_lv_nmos w=20u l=1u ng=8  ; weak inversion, long for low gds against the load
XM2 amp vref tail vss sg13_lv_nmos w=20u l=1u ng=8  ; matches XM1
XM3 a a vdd vdd sg13_lv_pmos w=4u l=0.13u  ; short load keeps the gain near 13, for phase margin
XM4 amp a vdd vdd sg13_lv_pmos w=4u l=0.13u  ; mirror load

* gate driver
* The amplifier output follows vdd, so the current of XM5 is nearly free of
* supply ripple and is mirrored down into the replica branch. XM5 is a little
* longer and narrower than the mirror loads. The longer channel lowers its own
* gds, and the width puts amp slightly above a at 6 mA, so amp tracks vdd a
* little more than one to one and takes out most of the gds that is left.
XM5 mir amp vdd vdd sg13_lv_pmos w=5.5u l=0.16u  ; 50 uA at 6 mA, width set by a sweep over the corners
XMD mir mir vss vss sg13_lv_nmos w=4u l=1u  ; long for low gds
XMS gate mir vss vss sg13_lv_nmos w=4u l=1u  ; its gds lowers the gate tracking, so long

* replica of the pass device
* XMR is one 5u finger of the pass device, and XMC holds its drain near vreg
* (XMCD sets the cascode gate one Vsg below vreg). With a fixed current in
* XMR, the gate moves by vdd times (1 + gds/gm) of the replica, which is what
* keeps the pass current flat against vdd at every corner.
XMR rep gate vdd vdd sg13_lv_pmos w=5u l=0.13u  ; pass/120, 50 uA at 6 mA
XMC gate casc rep rep sg13_lv_pmos w=20u l=1u  ; own well, so vdd does not move rep by body effect
XMCD casc casc vreg vreg sg13_lv_pmos w=4u l=1u  ; density of XMC at 6 mA, own well

* pass device
XMP vreg gate vdd vdd sg13_lv_pmos w=600u l=0.13u ng=60  ; 100 mV dropout at 6 mA, ss 105 C

* feedback divider, 20 uA
XRT vreg fbo vss rppd w=1u l=88.7u b=0  ; 23.3 kohm, vreg 0.95 V at 6 mA
XRB fbo vss vss rppd w=1u l=98u b=0  ; 25.9 kohm
XCFF vreg fbo cap_cmim w=10u l=10u  ; 150 fF, zero near 46 MHz for phase margin

* output capacitor
* Gate oxide gives 8 times the MIM density. The 1 ohm puts a zero near 80 MHz,
* above the crossover at the tank load. More resistance lifts the loop gain
* above the zero too far (5 ohm left 23 degrees of margin at 6 mA, ss, -40 C).
XRCO vreg vcap vss rppd w=200u l=0.5u b=0  ; 1 ohm
XMCO vss vcap vss vss sg13_lv_nmos w=40000u l=4u ng=400  ; about 2 nF of inverted gate at 0.95 V

* wire estimate
Cwgate gate vss 5f  ; wire estimate
Cwreg vreg vss 20f  ; wire estimate
.ends ldo_loop

.subckt ldo vdd vss vref iref vreg
Xloop vdd vss vref iref vreg fb fb ldo_loop
.ends ldo
