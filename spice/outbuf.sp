* outbuf: two CML stages from the tank to the ADC clock input
.subckt outbuf vdd vss inp inn iref outp outn

* bias
XMB iref iref vss vss sg13_lv_nmos w=2u l=1u  ; 50 uA reference diode
XMT1 tail1 iref vss vss sg13_lv_nmos w=80u l=1u ng=16  ; 2 mA, 40x
XMT2 tail2 iref vss vss sg13_lv_nmos w=220u l=1u ng=44  ; 5.5 mA, 110x
XRBT vdd vb vss rppd w=1u l=76u b=0  ; 20 kohm
XRBB vb vss vss rppd w=1u l=152u b=0  ; 40 kohm, vb near 0.8 V
XCB vb vss cap_cmim w=30u l=30u  ; 1.35 pF

* input coupling, about 25 fF on each side of the tank
XCIP inp gp cap_cmim w=10u l=10u  ; 150 fF, in series with the gate for 26 fF
XCIN inn gn cap_cmim w=10u l=10u  ; matches XCIP
XRGP vb gp vss rppd w=0.5u l=38u b=0  ; 20 kohm, corner near 150 MHz
XRGN vb gn vss rppd w=0.5u l=38u b=0  ; matches XRGP

* first stage, 2 mA
XM1P o1n gp tail1 vss sg13_lv_nmos w=16u l=0.13u ng=4  ; gate sized with XCIP for the tank load
XM1N o1p gn tail1 vss sg13_lv_nmos w=16u l=0.13u ng=4  ; matches XM1P
XRL1P vdd o1p vss rppd w=2u l=2.3u b=0  ; 300 ohm, 0.6 V swing
XRL1N vdd o1n vss rppd w=2u l=2.3u b=0  ; matches XRL1P

* second stage, 5.5 mA into 200 fF a side
XM2P outn o1p tail2 vss sg13_lv_nmos w=40u l=0.13u ng=8  ; switches fully on 0.6 V
XM2N outp o1n tail2 vss sg13_lv_nmos w=40u l=0.13u ng=8  ; matches XM2P
XRL2P vdd outp vss rppd w=4u l=2.3u b=0  ; 150 ohm, pole near 4 GHz with the load
XRL2N vdd outn vss rppd w=4u l=2.3u b=0  ; matches XRL2P

* wire estimate
Cwo1p o1p vss 3f  ; wire estimate
Cwo1n o1n vss 3f  ; wire estimate
Cwop outp vss 10f  ; wire estimate
Cwon outn vss 10f  ; wire estimate
.ends outbuf
