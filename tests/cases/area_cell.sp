* two instances of a cell with two-finger devices, a gate capacitor through ports, a MIM array and a resistor
.subckt area_inner a b vdd vss wn=2u
XMn b a vss vss sg13_lv_nmos w={wn} l=0.5u ng=2 $ finger wn/2
XMp b a vdd vdd sg13_lv_pmos
+ w=4u l=0.5u ng=2 ; continued line
.ends area_inner

.subckt area_gate g d s
XM d g s s sg13_lv_nmos w=10u l=2u ng=5
.ends area_gate

.subckt area_cell in out vdd vss
X1 in mid vdd vss area_inner
X2 mid out vdd vss area_inner wn={2*2u}
Xcap out vss vss area_gate
XC out vss cap_cmim w=10u l=5u m=3
XR in out vss rppd w=1u l=10u b=0
Cw out vss 5f
.ends area_cell
