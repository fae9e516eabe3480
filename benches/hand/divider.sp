divider testbench: prescaler and counter at 3.0 and 3.1 GHz, a = 0 and 1
.include header.spice
.include spice/prescaler.sp
.include spice/counter.sp

.param fin=3.0g aval=0

* one supply per block so that each current can be read, vddb feeds the stand-ins
Vddp vddp 0 {vdd}
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}

* bias block stand-in
Iref vddb iref 50u

* tank stand-in, 0.45 V peak per side around 0.95 V through 50 ohm
Vinp tp 0 sin(0.95 0.45 {fin})
Vinn tn 0 sin(0.95 -0.45 {fin})
Rinp tp inp 50
Rinn tn inn 50

* swallow input through 1 kohm
Va as 0 {aval*vdd}
Ra as a 1k

Xpre vddp 0 inp inn mc iref pclk prescaler
Xcnt vddc 0 pclk a mc div counter

* PFD input stand-in, 10 fF and a minimum inverter
Cdiv div 0 10f
XMlp divb div vddb vddb sg13_lv_pmos w=1.12u l=0.13u ng=1
XMln divb div 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1

.option method=trap
.control
* loop variables are made before the first analysis so they stay visible
let fmax = 0
let fs = 3.24e9
let ts = 0
let tstop = 0
let margin = 0
let fl = 3.24e9
let av = 0
let vth = @vddp[dc] / 2
let fins = vector(2)
let fins[0] = 3.0e9
let fins[1] = 3.1e9
let avals = vector(2)
let avals[1] = 1
let ia = 0
while ia < 2
  let jf = 0
  while jf < 2
    let f = fins[jf]
    let av = avals[ia]
    alterparam fin = $&f
    alterparam aval = $&av
    reset
    * At least 50 steps per input cycle (6.45 ps at 3.1 GHz), 5 ps used. Every
    * run starts from zero (uic) because the operating point with a high does
    * not converge at the fast corner. The first two div periods still carry the
    * start-up drift, so the periods are measured from the third rising edge.
    tran 5p 52n 0 5p uic
    let r2 = -1
    let r3 = -1
    let r4 = -1
    let f2 = -1
    let f3 = -1
    let ip = 0
    let ic = 0
    meas tran r2 when v(div)=$&vth rise=3
    meas tran r3 when v(div)=$&vth rise=4
    meas tran r4 when v(div)=$&vth rise=5
    meas tran f2 when v(div)=$&vth fall=3
    meas tran f3 when v(div)=$&vth fall=4
    meas tran ip avg i(vddp) from=r2 to=r4
    meas tran ic avg i(vddc) from=r2 to=r4
    * the first falling edge can come before the first counted rise
    let high = f2 - r2
    if f2 < r2
      let high = f3 - r2
    end
    if r4 < 0 or f3 < 0 or high < 0 or high > (r3 - r2)
      echo FAIL: a = $&av fin = $&f div edges missing
    else
      let p1 = (r3 - r2) * f
      let p2 = (r4 - r3) * f
      let ipre = -ip
      let icnt = -ic
      let per = r4 - r3
      let want = 30 + av
      if abs(p1 - want) > 0.01 or abs(p2 - want) > 0.01 or high < 2e-9
        echo FAIL: a = $&av fin = $&f ratio or high time wrong
      end
      echo RESULT a = $&av fin = $&f ratio = $&p1 $&p2 period = $&per high = $&high ipre = $&ipre icnt = $&icnt
    end
    let jf = jf + 1
  end
  let ia = ia + 1
end
* highest input frequency with a = 1, 0.1 GHz steps from 3.24 GHz
let av = 1
alterparam aval = $&av
while fs < 4.45e9
  alterparam fin = $&fs
  reset
  let ts = 1 / (60 * fs)
  let tstop = 8e-9 + 4.3 * 31 / fs
  tran $&ts $&tstop 0 $&ts uic
  let r2 = -1
  let r3 = -1
  let r4 = -1
  meas tran r2 when v(div)=$&vth rise=3
  meas tran r3 when v(div)=$&vth rise=4
  meas tran r4 when v(div)=$&vth rise=5
  let p1 = (r3 - r2) * fs
  let p2 = (r4 - r3) * fs
  if r4 < 0 or abs(p1 - 31) > 0.01 or abs(p2 - 31) > 0.01
    echo SCAN fin = $&fs fails, ratio = $&p1 $&p2
    break
  end
  echo SCAN fin = $&fs ratio = $&p1 $&p2
  let fmax = fs
  let fs = fs + 0.1e9
end
echo RESULT highest input frequency dividing by 31 = $&fmax
* mc loop margin at 3.24 GHz with a = 1: time from mcb settling to the next
* input edge that samples it (the rising clock edge just before Q1 falls)
alterparam fin = $&fl
alterparam aval = 1
reset
tran 3p 40n 0 3p uic
let tb = -1
let tq = -1
let tc = -1
meas tran tb when v(xpre.mcb)=$&vth fall=3
meas tran tq when v(xpre.q1p)=v(xpre.q1n) fall=1 from=tb
meas tran tc when v(xpre.ckp)=v(xpre.ckn) rise=1 from=tb
if tb < 0 or tq < 0 or tc < 0
  echo FAIL: mc loop edges missing
else
  let tsample = tc + floor((tq - tc) * fl) / fl
  let margin = tsample - tb
  echo RESULT mc loop margin at 3.24 GHz = $&margin
end
.endc
.end
