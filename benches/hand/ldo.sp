* ldo testbench
.include header.spice
.include spice/ldo.sp
.include spice/vco.sp
.include spice/coil.sp

.param vref=0.50

Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Vref vref 0 {vref}
* iq below includes this 50 uA
Iref vdd iref 50u
Xldo vdd vss vref iref vreg ldo

* oscillator stand-in with its decoupling
Cdec vreg 0 100p
Iload vreg 0 dc 6m pwl(0 6m 2u 6m 2.05u 0 6u 0 6.05u 6m 10u 6m)

* loop-gain copies with the tank as load, band 5 at vtune = 0.55 V
* Copy 1 takes a series voltage and copy 2 a shunt current at the break
* between the divider tap and the amplifier input (double injection), so the
* loading of both sides is kept. Both tails are off until the loop-gain run,
* so the tanks cannot oscillate in the transient.
Vddl vddl 0 dc 1.13
Vtune vtune 0 0.55
Vvar vvar 0 0.9
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Vb2 b2 0 {vdd}

Irefl1 vddl irefl1 50u
Xloop1 vddl vss vref irefl1 vregl1 fbo1 fbi1 ldo_loop
Vz fbi1 fbo1 dc 0 ac 1
Irefv1 vddl irefv1 0
Xvco1 vregl1 vss vtune vvar b0 b1 b2 irefv1 outp1 outn1 vco
Xcoil1 outp1 outn1 vregl1 coil

Irefl2 vddl irefl2 50u
Xloop2 vddl vss vref irefl2 vregl2 fbo2 fbi2 ldo_loop
Vzi fbi2 fbo2 dc 0
Iz 0 fbi2 dc 0 ac 1
Irefv2 vddl irefv2 0
Xvco2 vregl2 vss vtune vvar b0 b1 b2 irefv2 outp2 outn2 vco
Xcoil2 outp2 outn2 vregl2 coil

.option method=trap
.control
* regulation at 0 and 6 mA, nominal supply
alter iload dc=0
op
let iq = -i(vdd)
print v(vreg) iq
alter iload dc=6m
op
let iq6 = -i(vdd) - 6m
print v(vreg) iq6

* load step 6, 0, 6 mA
tran 1n 10u
meas tran vhi max v(vreg) from=2u to=6u
meas tran vlo min v(vreg) from=6u to=10u
meas tran vend find v(vreg) at=10u
meas tran ripple6 pp v(vreg) from=9u to=10u
meas tran ripple0 pp v(vreg) from=5u to=6u

* dropout at 6 mA, taken where vreg has fallen 10 mV
dc vdd 1.3 0.9 -0.002
let vt = v(vreg)[0] - 0.01
meas dc vdrop when v(vreg)=vt fall=1
let dropout = vdrop - vt
print dropout

* supply rejection at 1.13 V, 6 mA, swept
alter vdd dc=1.13
ac dec 10 100k 10meg
let psrr = -vdb(vreg)
print psrr
meas ac psrr_100k find psrr at=100k
meas ac psrr_1m find psrr at=1meg
meas ac psrr_10m find psrr at=10meg
meas ac psrr_min min psrr
alter iload dc=0
ac dec 10 100k 10meg
let psrr0 = -vdb(vreg)
meas ac psrr0_min min psrr0

* loop gain with the tank as load
alter irefv1 dc=50u
alter irefv2 dc=50u
op
print v(vregl1) i(vddl)
alter vdd ac=0
ac dec 20 10k 1g
let tv = -v(fbo1)/v(fbi1)
let ti = i(vzi)/(1 - i(vzi))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=10k
meas ac crossover when loop_db=0
meas ac phase_at_crossover find loop_deg when loop_db=0
let phase_margin = 180 + phase_at_crossover
print phase_margin
.endc
.end
