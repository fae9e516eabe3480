behavioural loop with the loop filter
.include header.spice
.include spice/loopfilter.sp
.include benches/standins/pfd_ideal.sp
.include benches/standins/chargepump_ideal.sp
.include benches/standins/vco_ideal.sp
.include benches/standins/divider_ideal.sp

* rate 0 is 3.0 GHz (N = 30, band 5, lock at 0.50 V), rate 1 is 3.1 GHz
* (N = 31, band 3, lock at 0.60 V). step = 1 switches from rate 0 to rate 1
* at the ref edge at tstep. boost is the boost code, 0 for a plain step.
.param rate=0 step=0 boost=0 tstep=200n
.param vlock={0.5 + 0.1*rate}

* The first div edge comes one VCO cycle after time 0 and later ones every
* 10 ns from about 28 ps (at 2 ps steps), so ref rises lead before each of
* them. The pump is enabled at 15 ns, after the first ref edge has cleared
* the PFD.
.param lead=100p
.param tref={10n + 28p - lead}

Vdd vdd 0 {vdd}
Vreg vreg 0 0.95
Vvar vvar 0 0.7

* vmid and preset through 100 ohm
* An ideal source straight on vmid stops the run at a ref edge with a time
* step too small, because the preset switch charges then load a source branch.
Vmid vmidsrc 0 0.55
Rmid vmidsrc vmid 100
Vpreset presetsrc 0 0
Rpreset presetsrc preset 100
Ven enable 0 pwl(0 0 15n 0 15.05n {vdd})
Ren enable en 100
Iref_cp vdd iref_cp 50u
Iref_vco vdd iref_vco 50u
Iref_div vdd iref_div 50u

* reference, 100 MHz with 50 ps edges through 100 ohm
Vref refsrc 0 pulse(0 {vdd} {tref - 25p} 50p 50p {5n - 50p} 10n)
Rref refsrc ref 100
Cref ref 0 10f

* rate controls, switched 200 ps after the ref edge at tstep
.param tsw={tstep + tref + 200p}
.param afinal={rate + step*(1 - rate)}
Va a 0 pwl(0 {rate*vdd} {tsw} {rate*vdd} {tsw + 50p} {afinal*vdd})
Vb0 b0 0 {vdd}
Vb1 b1 0 pwl(0 {rate*vdd} {tsw} {rate*vdd} {tsw + 50p} {afinal*vdd})
Vb2 b2 0 pwl(0 {(1 - rate)*vdd} {tsw} {(1 - rate)*vdd} {tsw + 50p} {(1 - afinal)*vdd})

* boost pulses, up for 8 ref cycles, 2 cycles gap, down for 2 cycles
Vbup bup 0 pwl(0 0 {tsw} 0 {tsw + 50p} {vdd*step} {tsw + 80n} {vdd*step} {tsw + 80.05n} 0)
Vbdn bdn 0 pwl(0 0 {tsw + 100n} 0 {tsw + 100.05n} {vdd*step} {tsw + 120n} {vdd*step} {tsw + 120.05n} 0)
Vbst0 bst0 0 {vdd*(floor(boost/1) - 2*floor(boost/2))}
Vbst1 bst1 0 {vdd*(floor(boost/2) - 2*floor(boost/4))}
Vbst2 bst2 0 {vdd*(floor(boost/4) - 2*floor(boost/8))}
Vbst3 bst3 0 {vdd*(floor(boost/8) - 2*floor(boost/16))}
Vbst4 bst4 0 {vdd*(floor(boost/16) - 2*floor(boost/32))}
Vbst5 bst5 0 {vdd*(floor(boost/32) - 2*floor(boost/64))}
Vbst6 bst6 0 {vdd*(floor(boost/64) - 2*floor(boost/128))}
Vbst7 bst7 0 {vdd*(floor(boost/128) - 2*floor(boost/256))}
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 0

* loop
Xpfd vdd 0 ref div en up upb dn dnb early pfd_ideal
Xcp vdd 0 up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7
+ iref_cp vcp ser chargepump_ideal
Xlf vcp ser vtune 0 preset vmid loopfilter
Cvar vtune 0 0.6p
Xvco vreg 0 vtune vvar b0 b1 b2 iref_vco outp outn vco_ideal
Xpre vdd 0 outp outn mc iref_div pclk prescaler_ideal
Xcnt vdd 0 pclk a mc div counter_ideal

* outbuf and div loads
Cclkp outp 0 200f
Cclkn outn 0 200f
Cdiv div 0 10f

.ic v(vcp)={vlock} v(ser)={vlock} v(vtune)={vlock}
.option method=trap

.control
save v(ref) v(div) v(vtune) v(vcp) v(ser) v(xvco.phase) v(xvco.deviation) v(up) v(dn)
set tmax = 2p

* Cases: locked at each rate for 500 ns and for 3 us, then the step without
* pulses, with code 42 (the first pulse alone moves C1 by the 0.1 V step) and
* with code 52 (best of a sweep from 34 to 62). The steps start in lock with
* no phase error. Vectors live in each run's own plot, so the case settings
* are shell variables.
foreach case 0 1 2 3 4 5 6
  set rate = 0
  set step = 0
  set boost = 0
  set tstop = 500n
  set stride = 1
  if $case = 1
    set rate = 1
  end
  if $case = 2
    set tstop = 3u
    set stride = 10
  end
  if $case = 3
    set rate = 1
    set tstop = 3u
    set stride = 10
  end
  set lead = 100p
  if $case > 3
    set lead = 0
    set step = 1
    set tstop = 3.2u
    set stride = 10
  end
  if $case = 5
    set boost = 42
  end
  if $case = 6
    set boost = 52
  end
  alterparam rate = $rate
  alterparam step = $step
  alterparam boost = $boost
  alterparam lead = $lead
  reset
  echo "case $case: rate $rate, step $step, boost $boost, lead $lead, stop $tstop"
  tran 1p $tstop 0 $tmax
  rusage trantime
  rusage tranpoints

* The ref edge of cycle k is at k*10 ns + 28 ps - lead and pairs with div
* rise k+1.
* A meas result keeps seven digits, so phase errors are taken as trig-targ
* differences and frequencies as averages of the error, never as differences
* of two large results.
  let ncyc = floor($tstop/10n) - 1
  let n = 30 + $rate + $step
  let ferr = v(xvco.deviation) + 3.05e9 - n*100e6
  let k = 2
  while k <= ncyc
    let kd = k + 1
    let pe = -1
    meas tran pe trig v(ref) val=0.6 rise=$&k targ v(div) val=0.6 rise=$&kd
    let peps = pe*1e12
    if pe = -1
      echo "cycle $&k: measure failed"
    else
      echo "cycle $&k: phase error $&peps ps"
    end
    let k = k + $stride
  end

* mean phase error over the last five cycles
  let sum = 0
  let k = ncyc - 4
  while k <= ncyc
    let kd = k + 1
    meas tran pe trig v(ref) val=0.6 rise=$&k targ v(div) val=0.6 rise=$&kd
    let sum = sum + pe
    let k = k + 1
  end
  let pemean = sum/5*1e12
  let ratio = pemean/100
  echo "mean phase error over the last five cycles $&pemean ps, ratio to 100 ps $&ratio"

* VCO frequency over the last ten ref cycles
  let k1 = ncyc - 10
  meas tran t1 when v(ref)=0.6 rise=$&k1
  meas tran t2 when v(ref)=0.6 rise=$&ncyc
  meas tran fe avg ferr from=$&t1 to=$&t2
  let ppm = fe/(n*100e6)*1e6
  echo "last ten cycles: error $&fe Hz, $&ppm ppm"

* settling after a step: end of the last ref cycle whose mean frequency is
* more than 100 kHz from 3.1 GHz
  if $step > 0
    let kstep = 21
    let klast = kstep
    let k = kstep
    while k < ncyc
      let kb = k + 1
      let ta = -1
      let tb = -1
      meas tran ta when v(ref)=0.6 rise=$&k
      meas tran tb when v(ref)=0.6 rise=$&kb
      meas tran fk avg ferr from=$&ta to=$&tb
      if ta < 0 | tb < 0
        echo "cycle $&k: measure failed"
        let klast = ncyc
      end
      if abs(fk) > 100e3
        let klast = k + 1
      end
      let fkk = fk/1e3
      let kmod = k - 10*floor(k/10)
      if kmod = 0
        echo "cycle $&k: frequency error $&fkk kHz"
      end
      let k = k + 1
    end
    let tsettle = (klast - kstep)*10n
    echo "settled within 100 kHz $&tsettle s after the step"
  end
end
.endc
.end
