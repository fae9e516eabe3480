linearised loop gain with the loop filter
.include header.spice
.include spice/loopfilter.sp

.param icp=100u kvco={2*3.14159265*160e6}
.option method=trap

* one radian of phase error into the pump, filter preset released
Ipd vmid vcp dc 0 ac {icp/(2*3.14159265)}
Vmid vmid 0 0.55
Vpre preset 0 0
Xlf vcp ser vtune 0 preset vmid loopfilter
Cvar vtune 0 0.6p

* pump output resistance, it also sets vcp at the operating point
Rout vcp vmid 100meg

* VCO as an integrator, referenced to the operating point of vtune
* The reference is vtune through a 1 GOhm, 1 F low pass, so the DC term cancels
* and the AC term is not affected.
Ebuf vbuf 0 vtune 0 1
Rlp vbuf vref 1g
Clp vref 0 1
Gvco 0 phase vtune vref {kvco}
Cphase phase 0 1
Rphase phase 0 1e15

* divider, N = 30 and 31
Ediv30 pdiv30 0 phase 0 {1/30}
Ediv31 pdiv31 0 phase 0 {1/31}

* half reference period of sampling delay, 5 ns as a matched line
* The line halves the level, so each driver has a gain of 2.
Eline30 drv30 0 pdiv30 0 2
Rsrc30 drv30 in30 50
Tline30 in30 0 out30 0 z0=50 td=5n
Rload30 out30 0 50
Eline31 drv31 0 pdiv31 0 2
Rsrc31 drv31 in31 50
Tline31 in31 0 out31 0 z0=50 td=5n
Rload31 out31 0 50

* R1 replica, so the pump current can follow 1/R1 as the bias block makes it
Vrep rep 0 1
XRrep rep 0 0 rppd w=2u l=96.5u b=0

.control
op
let r1 = 1/(-i(vrep))
let track = 12500/r1
echo "R1 at this corner: $&r1 ohm"
ac dec 400 10k 100meg
let track = op1.track

* Gain against Icp = 100 uA: fixed, following 1/R1, and following 1/R1 with
* the Icp*R1 (7%) and Kvco (10%) budgets at their low and high ends.
let gains = vector(4)
let gains[0] = 1
let gains[1] = track
let gains[2] = track*0.93*0.9
let gains[3] = track*1.07*1.1
foreach case 0 1 2 3
  let g = gains[$case]
  let thr = -20*log10(g)
  foreach n 30 31
    let fc = -1
    meas ac fc when vdb(out$n)=$&thr
    let ph = 180/pi*cph(v(out$n))
    let phc = -1000
    meas ac phc find ph at=$&fc
    let pm = 180 + phc
    let fcm = fc/1e6
    if fc < 0 | phc < -999
      echo "case $case N $n: measure failed"
    else
      echo "case $case gain $&g N $n: crossover $&fcm MHz, phase margin $&pm deg"
    end
  end
end
.endc
.end
