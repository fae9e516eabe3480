* LC oscillator core, NMOS cross-coupled pair on the coil between outp and outn
.subckt vco vreg vss vtune vvar b0 b1 b2 iref outp outn

* tail mirror
* diode: 50 uA at about 0.2 V overdrive, long for matching
XMD iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1
* tail: 88 units for 4 mA with 0.3 V on the tail node
XMT tail tgate vss vss sg13_lv_nmos w=352u l=0.5u ng=88

* tail gate filter
* The mirror gains 88, so the diode and bias noise is low-passed at about
* 90 kHz, well inside the loop bandwidth, where the loop removes what the
* resistor adds. The time constant is 1.7 us, so the tail settles in about
* 8 us after power-up, inside the sequencer's wait of 1024 reference cycles.
* 80 kohm: 312 squares
XRT iref tgate vss rppd w=0.5u l=156u b=0
* 20 pF, with about 1.2 pF of tail gate
XCT tgate vss cap_cmim w=115.5u l=115.5u

* cross-coupled pair
* pair: wide for gm/Id near 9 at 2 mA each, so the tail keeps 0.3 V
XM1 outp outn tail vss sg13_lv_nmos w=80u l=0.13u ng=40
XM2 outn outp tail vss sg13_lv_nmos w=80u l=0.13u ng=40

* varactor segments, gate on the tank through Cc, source and drain on vtune
* The inversion edge sits about 0.42 V below the gate bias, so even at
* vvar = 0.9 V the steepest tuning falls near vtune = 0.45 V. Every segment is
* biased from vvar itself because any lower tap moves more of the tuning
* below the centre of the window. The varactor is split in three only to keep
* each coupling cap small against its 15 kohm bias resistor.
* Cc: 0.73 pF, so Cc times the 15 kohm bias stays near 11 ns
* bias: 15 kohm (58 squares)
* varactor: 3 x 15.5u x 0.5u sets Kvco
XCC0p outp g0p cap_cmim w=22u l=22u
XCC0n outn g0n cap_cmim w=22u l=22u
XRV0p vvar g0p vss rppd w=0.5u l=28.5u b=0
XRV0n vvar g0n vss rppd w=0.5u l=28.5u b=0
XV0p vtune g0p vtune vss sg13_lv_nmos w=15.5u l=0.5u ng=6 rfmode=1
XV0n vtune g0n vtune vss sg13_lv_nmos w=15.5u l=0.5u ng=6 rfmode=1

XCC1p outp g1p cap_cmim w=22u l=22u
XCC1n outn g1n cap_cmim w=22u l=22u
XRV1p vvar g1p vss rppd w=0.5u l=28.5u b=0
XRV1n vvar g1n vss rppd w=0.5u l=28.5u b=0
XV1p vtune g1p vtune vss sg13_lv_nmos w=15.5u l=0.5u ng=6 rfmode=1
XV1n vtune g1n vtune vss sg13_lv_nmos w=15.5u l=0.5u ng=6 rfmode=1

XCC2p outp g2p cap_cmim w=22u l=22u
XCC2n outn g2n cap_cmim w=22u l=22u
XRV2p vvar g2p vss rppd w=0.5u l=28.5u b=0
XRV2n vvar g2n vss rppd w=0.5u l=28.5u b=0
XV2p vtune g2p vtune vss sg13_lv_nmos w=15.5u l=0.5u ng=6 rfmode=1
XV2n vtune g2n vtune vss sg13_lv_nmos w=15.5u l=0.5u ng=6 rfmode=1

* fixed tank capacitance
* Most of it is gate oxide, whose corner spread is under half the MIM's, so
* the bank still covers 2.98 to 3.12 GHz where the MIM and transistor corners
* move the same way. The gates are AC-coupled and biased from vfix, because a
* gate at the tank's DC level (vreg) pushed the tank by about -75 MHz/V.
* Cc: 4.7 pF, 2.5 times the gate, so the gate sees 0.7 of the swing
* bias: 1.5 kohm, 10 ns with Cc and gate, so the gates settle before the loop
* bench reads the tank at 15 ns, for 0.34 mS of tank loss a side
* gate: about 1.9 pF a side, 1.35 pF in series with Cc, inverted at 0.9 V
XCFp outp fp cap_cmim w=56u l=56u
XCFn outn fn cap_cmim w=56u l=56u
XRFp vfix fp vss rppd w=2u l=11.6u b=0
XRFn vfix fn vss rppd w=2u l=11.6u b=0
XMF1 vss fp vss vss sg13_lv_nmos w=510u l=0.3u ng=255
XMF2 vss fn vss vss sg13_lv_nmos w=510u l=0.3u ng=255

* gate bias, vvar through a local low-pass
* The gates take up to 0.2 pC from their bias when the tank starts. A local
* 40 pF gives it, so vfix steps by up to 5 mV and vvar stays still. Fed
* straight from vvar, an earlier version moved vvar by 11 mV over 100 ns. The
* 1.6 us time constant settles inside the sequencer's wait after power-up.
* 40 kohm: 156 squares
XRI vvar vfix vss rppd w=0.5u l=78u b=0
* 40 pF
XCD1 vfix vss cap_cmim w=115.5u l=115.5u
XCD2 vfix vss cap_cmim w=115.5u l=115.5u

* MIM: 0.29 pF across the tank, centres the bank
XCF outp outn cap_cmim w=13.75u l=13.75u

* switched bank, b2 largest, a set bit adds capacitance
* Steps of about 44 MHz at typical leave about 35 MHz of overlap in 80 MHz bands.
* An off bit's switch nodes sit at vreg through the bias resistors, so the
* junctions stay reverse biased over the whole swing. An on bit's nodes are
* pulled to ground by their own NMOS, so the switch gets its whole gate drive
* at once. Through the 40 kohm bias alone the switch waited about 10 ns for
* its nodes to fall from vreg, and the tank ran near band 0 meanwhile.
* A bit that turns off finds its nodes near ground and kicked below it by the
* swing. An NMOS from vreg, gated by the bias inverter, lifts them to about
* vreg less a threshold within a nanosecond, and the resistor takes them the
* rest of the way. That NMOS stays off while the bit is off, so it costs no Q.
* The resistors scale inversely with the bit for about 3 ns on every bit's
* nodes, where an equal 40 kohm left the largest bit moving the tank for over
* 30 ns. With every bit off they load the tank by about 0.2 mS a side,
* against about 5 mS for the coil.

* LSB: 98 fF a side, switch 38u (17 ohm) for Q near 60 with the cap
XCB0p outp x0 cap_cmim w=8.09u l=8.09u
XCB0n outn y0 cap_cmim w=8.09u l=8.09u
XS0 x0 b0 y0 vss sg13_lv_nmos w=38u l=0.13u ng=19
* pull-down: 0.13 pC a node in about 0.2 ns, 3 fF of drain on 30 fF of switch junction
XD0p x0 b0 vss vss sg13_lv_nmos w=3u l=0.13u
XD0n y0 b0 vss vss sg13_lv_nmos w=3u l=0.13u
* pull-up: two thirds of the pull-down, it only lifts the nodes past the junction knee
XU0p vreg bb0 x0 vss sg13_lv_nmos w=2u l=0.13u
XU0n vreg bb0 y0 vss sg13_lv_nmos w=2u l=0.13u
* bias: 24 kohm (92 squares), 3 ns on the node's 0.13 pF
XRB0p x0 bb0 vss rppd w=0.5u l=46u b=0
XRB0n y0 bb0 vss rppd w=0.5u l=46u b=0
* bias inverter on vreg: its PMOS well below the two resistors in parallel
XIP0 bb0 b0 vreg vreg sg13_lv_pmos w=0.5u l=0.13u
XIN0 bb0 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* twice the LSB, every device of the cell doubled but the inverter's NMOS
XCB1p outp x1 cap_cmim w=11.44u l=11.44u
XCB1n outn y1 cap_cmim w=11.44u l=11.44u
XS1 x1 b1 y1 vss sg13_lv_nmos w=78u l=0.13u ng=39
XD1p x1 b1 vss vss sg13_lv_nmos w=6u l=0.13u
XD1n y1 b1 vss vss sg13_lv_nmos w=6u l=0.13u
XU1p vreg bb1 x1 vss sg13_lv_nmos w=4u l=0.13u
XU1n vreg bb1 y1 vss sg13_lv_nmos w=4u l=0.13u
* 12 kohm (46 squares)
XRB1p x1 bb1 vss rppd w=0.5u l=23u b=0
XRB1n y1 bb1 vss rppd w=0.5u l=23u b=0
XIP1 bb1 b1 vreg vreg sg13_lv_pmos w=1u l=0.13u
XIN1 bb1 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* four times the LSB
XCB2p outp x2 cap_cmim w=16.19u l=16.19u
XCB2n outn y2 cap_cmim w=16.19u l=16.19u
XS2 x2 b2 y2 vss sg13_lv_nmos w=156u l=0.13u ng=78
XD2p x2 b2 vss vss sg13_lv_nmos w=12u l=0.13u
XD2n y2 b2 vss vss sg13_lv_nmos w=12u l=0.13u
XU2p vreg bb2 x2 vss sg13_lv_nmos w=8u l=0.13u
XU2n vreg bb2 y2 vss sg13_lv_nmos w=8u l=0.13u
* 6 kohm (23 squares)
XRB2p x2 bb2 vss rppd w=0.5u l=11.5u b=0
XRB2n y2 bb2 vss rppd w=0.5u l=11.5u b=0
XIP2 bb2 b2 vreg vreg sg13_lv_pmos w=2u l=0.13u
XIN2 bb2 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* wire estimate
Cw1 outp vss 10f
Cw2 outn vss 10f
Cw3 tail vss 3f
Cw6 tgate vss 3f
Cw4 vtune vss 10f
Cw5 iref vss 5f
Cw7 fp vss 5f
Cw8 fn vss 5f
Cw9 vfix vss 5f
.ends vco
