* loop filter, third order, with preset to vmid
.subckt loopfilter vcp ser vtune vss preset vmid

* zero, R1 12.5 kohm, 48 squares at 2u to keep edge effects small
XR1 vcp ser vss rppd w=2u l=96.5u b=0

* integrator, C1 54 pF as nine 6 pF cells (the kit allows 8 pF a cell)
XC1 ser vss cap_cmim w=63.19u l=63.19u m=9

* shunt at the pump output, C2 2.5 pF
XC2 vcp vss cap_cmim w=40.77u l=40.77u

* ripple pole, R3 5 kohm
XR3 vcp vtune vss rppd w=1u l=19.2u b=0

* C3 0.3 pF, the varactors add about 0.6 pF on vtune
XC3 vtune vss cap_cmim w=14.09u l=14.09u

* preset switch on ser, 1.7 kohm at ss and 105 C, C1 within 1 mV in 0.6 us
XM1 ser preset vmid vss sg13_lv_nmos w=4u l=0.25u ng=2

* preset switch on vcp, only C2 to charge directly
XM2 vcp preset vmid vss sg13_lv_nmos w=1u l=0.25u ng=1

* When released, the gates sit at 0 and vcp, ser stay above 0.3 V, so Vgs is
* below -0.3 V and each switch leaks about 1 pA at 105 C. We use l = 0.25u
* because 0.13u has a higher threshold and gives more resistance per area.

Cw1 vcp vss 10f
* wire estimate
Cw2 ser vss 10f
* wire estimate
Cw3 vtune vss 5f
* wire estimate
Cw4 vmid vss 10f
* wire estimate
.ends loopfilter
