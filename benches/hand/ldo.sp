* ldo testbench
.include header.spice
.include spice/ldo.sp

.param vref=0.5015

Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Vref vref 0 {vref}
* iq below includes this 50 uA
Iref vdd iref 50u
Xldo vdd vss vref iref vreg ldo

* oscillator stand-in with its decoupling
Cdec vreg 0 100p
Iload vreg 0 dc 6m pwl(0 6m 2u 6m 2.05u 0 6u 0 6.05u 6m 10u 6m)

.option method=trap
.control
* regulation at 0 and 6 mA, nominal supply
alter iload dc=0
op
let iq = -i(vdd)
print v(vreg) iq
alter iload dc=6m
op
print v(vreg)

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

* supply rejection at 1.13 V
alter vdd dc=1.13
ac dec 10 100k 10meg
let psrr = -vdb(vreg)
meas ac psrr_100k find psrr at=100k
meas ac psrr_1m find psrr at=1meg
meas ac psrr_10m find psrr at=10meg
meas ac psrr_min min psrr
alter iload dc=0
ac dec 10 100k 10meg
let psrr0 = -vdb(vreg)
meas ac psrr0_min min psrr0

.endc
.end
