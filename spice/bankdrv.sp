* bankdrv: a two-inverter buffer on vdd for each bank bit, sized to its own switch
.subckt bankdrv vdd vss b0 b1 b2 g0 g1 g2

* Every buffer is scaled to its bit's gate load (switch, both pull-downs and the
* bias inverter: about 45u, 91u and 182u of gate for b0, b1 and b2), so each
* stage sees the same fanout on every bit and the three outputs move together.
* The output stage carries about a quarter of its load's gate, the first stage
* a quarter of the output stage. The PMOS are twice the NMOS for equal rise and
* fall. A rising output that leads (PMOS three times the NMOS) kept the released
* bit on longer and made the step up worse at typical, -7.6 against -6.2 ps.

* b0, 45u of gate
XN10 m0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; a quarter of the output stage
XP10 m0 b0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; twice the NMOS
XN20 g0 m0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; fanout near 4 on the bit's gate
XP20 g0 m0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4  ; twice the NMOS

* b1, twice b0
XN11 m1 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; a quarter of the output stage
XP11 m1 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; twice the NMOS
XN21 g1 m1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4  ; fanout near 4 on the bit's gate
XP21 g1 m1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8  ; twice the NMOS

* b2, four times b0
XN12 m2 b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; a quarter of the output stage
XP12 m2 b2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4  ; twice the NMOS
XN22 g2 m2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8  ; fanout near 4 on the bit's gate
XP22 g2 m2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16  ; twice the NMOS

* wire estimate, the outputs run to the switches beside the tank
Cw0 g0 vss 5f
Cw1 g1 vss 5f
Cw2 g2 vss 5f
Cw3 m0 vss 1f
Cw4 m1 vss 1f
Cw5 m2 vss 1f
.ends bankdrv
