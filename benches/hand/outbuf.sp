* outbuf testbench
.include header.spice
.include spice/outbuf.sp

.param freq=3.1g amp=0.45 rsrc=150

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 50u

* tank stand-in, a differential sine around 0.95 V through the source resistance
Vp sp 0 sin(0.95 {amp} {freq} 0 0 0)
Vn sn 0 sin(0.95 {amp} {freq} 0 0 180)
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}

Xbuf vdd vss inp inn iref outp outn outbuf

* ADC clock input
Cadcp outp 0 200f
Cadcn outn 0 200f

.option method=trap
.control
foreach f 3.0g 3.1g
  alterparam freq=$f
  reset
  let period = 1/$f
  let tstep = period/64
  let tstop = 40*period
  let tstart = 30*period
  tran $&tstep $&tstop $&tstart
  let vd = v(outp) - v(outn)
  meas tran swing pp vd
  meas tran tr1 when vd=0 rise=2
  meas tran tf1 when vd=0 fall=2
  meas tran tr2 when vd=0 rise=3
  let duty = 100*(tf1 - tr1)/(tr2 - tr1)
  if tf1 < tr1
    let duty = 100 - 100*(tr1 - tf1)/(tr2 - tr1)
  end
  meas tran isup avg i(vdd)
  let idd = -isup - 50u
  meas tran vtop max v(outp)
  meas tran vbot min v(outp)
  print $f swing duty idd vtop vbot
end
.endc
.end
