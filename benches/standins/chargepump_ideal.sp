* charge pump stand-in, ideal currents switched by the logic levels
.subckt chargepump_ideal vdd vss up upb dn dnb en icp0 icp1 bup bdn
+ bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 iref vcp ser
.param iunit=50u ilsb=1.6u shunt=16

* Each switch conducts in proportion to its level, so the 20 ps edges of the
* logic give trapezoidal current pulses rather than steps. Static inputs are
* read against half the supply.
Bcode code vss v={iunit}*(1 + u(v(icp0,vss) - v(vdd,vss)/2) + 2*u(v(icp1,vss) - v(vdd,vss)/2))*u(v(en,vss) - v(vdd,vss)/2)

* pump, 50 uA times (code + 1), off with en low
Bup vdd vcp i=v(code,vss)*min(max(v(up,vss)/v(vdd,vss), 0), 1)
Bdn vcp vss i=v(code,vss)*min(max(v(dn,vss)/v(vdd,vss), 0), 1)

* boost legs, series into ser and 1/16 of it into vcp
Bboost boost vss v={ilsb}*u(v(en,vss) - v(vdd,vss)/2)*(u(v(bst0,vss) - v(vdd,vss)/2)
+ + 2*u(v(bst1,vss) - v(vdd,vss)/2) + 4*u(v(bst2,vss) - v(vdd,vss)/2)
+ + 8*u(v(bst3,vss) - v(vdd,vss)/2) + 16*u(v(bst4,vss) - v(vdd,vss)/2)
+ + 32*u(v(bst5,vss) - v(vdd,vss)/2) + 64*u(v(bst6,vss) - v(vdd,vss)/2)
+ + 128*u(v(bst7,vss) - v(vdd,vss)/2))
Bserup vdd ser i=v(boost,vss)*min(max(v(bup,vss)/v(vdd,vss), 0), 1)
Bserdn ser vss i=v(boost,vss)*min(max(v(bdn,vss)/v(vdd,vss), 0), 1)
Bshup vdd vcp i=v(boost,vss)/{shunt}*min(max(v(bup,vss)/v(vdd,vss), 0), 1)
Bshdn vcp vss i=v(boost,vss)/{shunt}*min(max(v(bdn,vss)/v(vdd,vss), 0), 1)

* bias input, about 0.5 V at 50 uA
Riref iref vss 10k
.ends chargepump_ideal
