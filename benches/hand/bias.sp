* bias testbench

* The bandgap needs the kit's cornerHBT.lib section in header.spice.
.include header.spice
.include spice/bias.sp

.param rload=35k
.param tramp=20u

Vdd vdd 0 dc {vdd} ac 1 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Xbias vdd vss cp ldo vco div buf vref vmid vvar bias

* receiving diodes
Vmcp cp dcp 0
Vmldo ldo dldo 0
Vmvco vco dvco 0
Vmdiv div ddiv 0
Vmbuf buf dbuf 0
XDcp dcp dcp vss vss sg13_lv_nmos w=2u l=1u
XDldo dldo dldo vss vss sg13_lv_nmos w=2u l=1u
XDvco dvco dvco vss vss sg13_lv_nmos w=2u l=1u
XDdiv ddiv ddiv vss vss sg13_lv_nmos w=2u l=1u
XDbuf dbuf dbuf vss vss sg13_lv_nmos w=2u l=1u

* varactor ladder, 20 uA at 0.7 V
Rladder vvar vss {rload}

* 10 uA step on vvar at 46 us
Istep vvar vss pwl(0 0 46u 0 46.05u 10u)

* loop filter preset, 54 pF from 0 V switched onto vmid at 40 us
Sp vmid c1 sw 0 swm
Vsw sw 0 pwl(0 0 40u 0 40.01u 1)
.model swm sw vt=0.5 vh=0.1 ron=500 roff=1g
C1 c1 0 54p

* R1 of the loop filter, for the Icp*R1 product
XR1 r1 0 0 rppd w=2u l=96.5u b=0
Vr1 r1 0 1

.option method=trap
.control
op
let icp = i(vmcp)
let ir1 = -i(vr1)
let ildo = i(vmldo)
let ivco = i(vmvco)
let idiv = i(vmdiv)
let ibuf = i(vmbuf)
let isupply = -i(vdd)
let r1 = 1/ir1
let icp_r1 = icp*r1
print icp ildo ivco idiv ibuf isupply
print v(vref) v(vmid) v(vvar) r1 icp_r1

ac dec 20 10k 20meg
meas ac vvar_db find vdb(vvar) at=0.7meg
meas ac vref_db find vdb(vref) at=0.7meg
meas ac vmid_db find vdb(vmid) at=0.7meg

* supply to the oscillator's tail reference, uA/V
let ivco_ac = mag(i(vmvco))*1e6
meas ac ivco_ac_100k find ivco_ac at=0.1meg
meas ac ivco_ac_1m find ivco_ac at=1meg
meas ac ivco_ac_10m find ivco_ac at=10meg

tran 10n 50u
meas tran icp_end find i(vmcp) at=39u
meas tran ivco_end find i(vmvco) at=39u
meas tran vvar_30u find v(vvar) at=30u
meas tran vref_30u find v(vref) at=30u
meas tran vvar_end find v(vvar) at=39u
meas tran vref_end find v(vref) at=39u
meas tran vmid_end find v(vmid) at=39u
meas tran settle when v(c1)='vmid_end-5m' rise=1
let settle_us = (settle - 40u)*1e6
print settle_us
meas tran vvar_pre find v(vvar) at=45.9u
meas tran vref_pre find v(vref) at=45.9u

* start-up, last time each reference is 1% off its value before the step
meas tran vref_up when v(vref)='0.99*vref_pre' cross=last from=0 to=45.9u
meas tran vvar_up when v(vvar)='0.99*vvar_pre' cross=last from=0 to=45.9u
let vref_up_us = vref_up*1e6
let vvar_up_us = vvar_up*1e6
print vref_up_us vvar_up_us
meas tran vvar_min min v(vvar) from=46u to=50u
meas tran vvar_post find v(vvar) at=50u
.endc
.end
