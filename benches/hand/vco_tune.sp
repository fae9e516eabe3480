* vco fed by the bias block: tail current and its noise, start-up margin, swing and pushing
.include header.spice
.include spice/vco.sp
.include spice/coil.sp
.include spice/bias.sp

* The bias block has its own supply so that the tail can be switched off.
Vdd vdd 0 {vdd}
Vbias vddb 0 {vdd}
Vreg vregs 0 0.95
Vsense vregs vreg 0
Vvar vvar 0 0.9
Vtune vtune 0 0.55
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 0

* bias block, other outputs into receiving diodes
Xbias vddb 0 icp ildo iref idiv ibuf vref vmid vvarb bias
XDcp icp icp 0 0 sg13_lv_nmos w=2u l=1u
XDldo ildo ildo 0 0 sg13_lv_nmos w=2u l=1u
XDdiv idiv idiv 0 0 sg13_lv_nmos w=2u l=1u
XDbuf ibuf ibuf 0 0 sg13_lv_nmos w=2u l=1u

Xvco vreg 0 vtune vvar b0 b1 b2 iref outp outn vco
Xcoil outp outn vreg coil

* prescaler and output buffer input loads
Cpre_p outp 0 10f
Cpre_n outn 0 10f
Cbuf_p outp 0 25f
Cbuf_n outn 0 25f

* vco supply current as a voltage, 1 V per A
* The probe is noiseless, so .noise reads the tail current alone.
Hprobe itail 0 Vsense 1

* kick for the transient, 1 A ac probe for the tank admittance
Ikick outp outn pwl(0 0 10p 6m 110p 6m 120p 0) ac 1

.option method=trap
.control
op
let itail_ma = v(itail)*1e3
set high = "$&v(b0)"
print itail_ma v(xvco.tail)
print v(xvco.tgate)

* tail current noise
* Spot values at 10 kHz, 100 kHz, 1 MHz and 10 MHz, and the total from
* 1 MHz to 50 MHz, above the loop bandwidth.
noise v(itail) ikick dec 10 1meg 50meg
setplot noise2
let in_total_na = onoise_total*1e9
print in_total_na
noise v(itail) ikick dec 10 1k 100meg
setplot noise3
let in_na = onoise_spectrum*1e9
print in_na[10] in_na[20] in_na[30] in_na[40]
setplot const

* start-up margin: tank conductance with the pair running and with it off
* The probe pulls its current out of outp, hence the sign of y.
ac lin 401 2.5G 3.6G
let y = -1/(v(outp) - v(outn))
let yr = real(y)
let yi = imag(y)
let f0 = 0
meas ac f0 when yi=0
if f0 <= 0
  echo "no tank resonance found"
  quit 1
end
meas ac g_on find yr at=f0
set resonance = "$&f0"
set conductance = "$&g_on"
alter vbias dc = 0
ac lin 401 2.5G 3.6G
let y = -1/(v(outp) - v(outn))
let yr = real(y)
meas ac g_off find yr at=$resonance
let margin = (g_off - $conductance)/g_off
print margin
alter vbias dc = $high

* large signal at 50 steps a cycle
tran 5.5p 11n 0 5.5p
let vd = v(outp) - v(outn)
let period_sum = 0
let swing = 0
meas tran period_sum trig vd val=0 rise=6 targ vd val=0 rise=26
meas tran swing max vd from=5n
meas tran ivreg avg v(itail) from=5n
if period_sum <= 0 or swing < 0.1
  echo "no oscillation at band 3"
  quit 1
end
let f = 20/period_sum
print f swing ivreg

* pushing on band 5 at vtune 0.55 V, held runs at +-10 mV
* A failed meas keeps the value it is given first, so each run clears its
* period and swing and checks them before the period is used.
alter vb1 dc = 0
alter vb2 dc = $high

alter vreg dc = 0.94
alter vvar dc = 0.9
tran 5.5p 11n 0 5.5p
let vd = v(outp) - v(outn)
let period_sum = 0
let swing = 0
meas tran period_sum trig vd val=0 rise=6 targ vd val=0 rise=26
meas tran swing max vd from=5n
if period_sum <= 0 or swing < 0.1
  echo "pushing run 0: no oscillation"
  quit 1
end
set period0 = "$&period_sum"

alter vreg dc = 0.96
alter vvar dc = 0.9
tran 5.5p 11n 0 5.5p
let vd = v(outp) - v(outn)
let period_sum = 0
let swing = 0
meas tran period_sum trig vd val=0 rise=6 targ vd val=0 rise=26
meas tran swing max vd from=5n
if period_sum <= 0 or swing < 0.1
  echo "pushing run 1: no oscillation"
  quit 1
end
set period1 = "$&period_sum"

alter vreg dc = 0.95
alter vvar dc = 0.89
tran 5.5p 11n 0 5.5p
let vd = v(outp) - v(outn)
let period_sum = 0
let swing = 0
meas tran period_sum trig vd val=0 rise=6 targ vd val=0 rise=26
meas tran swing max vd from=5n
if period_sum <= 0 or swing < 0.1
  echo "pushing run 2: no oscillation"
  quit 1
end
set period2 = "$&period_sum"

alter vreg dc = 0.95
alter vvar dc = 0.91
tran 5.5p 11n 0 5.5p
let vd = v(outp) - v(outn)
let period_sum = 0
let swing = 0
meas tran period_sum trig vd val=0 rise=6 targ vd val=0 rise=26
meas tran swing max vd from=5n
if period_sum <= 0 or swing < 0.1
  echo "pushing run 3: no oscillation"
  quit 1
end
set period3 = "$&period_sum"

let f_band5_mhz = 20/$period0/1e6
let pushing_vreg_mhz_per_v = (20/$period1 - 20/$period0)/0.02/1e6
let pushing_vvar_mhz_per_v = (20/$period3 - 20/$period2)/0.02/1e6
print f_band5_mhz pushing_vreg_mhz_per_v pushing_vvar_mhz_per_v
.endc
.end
