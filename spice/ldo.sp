* ldo: PMOS pass device and single-stage error amplifier
.subckt ldo vdd vss vref iref vreg

* bias
XMB iref iref vss vss sg13_lv_nmos w=2u l=1u  ; 50 uA reference diode
XMT tail iref vss vss sg13_lv_nmos w=8u l=1u  ; 200 uA tail, amplifier speed sets PSRR at 10 MHz

* error amplifier, feedback on the diode side
XM1 a fb tail vss sg13_lv_nmos w=40u l=0.5u ng=8  ; weak inversion keeps the tail in saturation
XM2 gate vref tail vss sg13_lv_nmos w=40u l=0.5u ng=8  ; matches XM1
XM3 a a vdd vdd sg13_lv_pmos w=8u l=0.5u  ; mirror load, 100 uA
XM4 gate a vdd vdd sg13_lv_pmos w=8u l=0.5u  ; mirror load, gate swings to about 0.3 V

* pass device
XMP vreg gate vdd vdd sg13_lv_pmos w=600u l=0.13u ng=60  ; 100 mV dropout at 6 mA, ss 105 C

* feedback divider, 20 uA
XRT vreg fb vss rppd w=1u l=85.2u b=0  ; 22.5 kohm
XRB fb vss vss rppd w=1u l=98u b=0  ; 25.9 kohm
XCFF vreg fb cap_cmim w=10u l=10u  ; 150 fF, zero near 47 MHz for phase margin

* output capacitor
* The output pole is the dominant one. The 10 ohm in series and XCFF add
* zeros near the crossover, which keep the margin above 60 degrees with
* 100 pF outside.
XRCO vreg vcap vss rppd w=20u l=0.76u b=0  ; 10 ohm
XCO vcap vss cap_cmim w=500u l=500u  ; 375 pF

* wire estimate
Cwgate gate vss 5f  ; wire estimate
Cwreg vreg vss 20f  ; wire estimate
.ends ldo
