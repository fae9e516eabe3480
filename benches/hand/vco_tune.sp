* vco at band 3, vtune 0.55 V: tail current, start-up margin, frequency and swing
.include header.spice
.include spice/vco.sp
.include spice/coil.sp

Vdd vdd 0 {vdd}
Vreg vreg 0 0.95
Vvar vvar 0 0.9
Vtune vtune 0 0.55
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 0
Iref vdd iref dc 50u
Xvco vreg 0 vtune vvar b0 b1 b2 iref outp outn vco
Xcoil outp outn vreg coil

* prescaler and output buffer input loads
Cpre_p outp 0 10f
Cpre_n outn 0 10f
Cbuf_p outp 0 25f
Cbuf_n outn 0 25f

* kick for the transient, 1 A ac probe for the tank admittance
Ikick outp outn pwl(0 0 10p 6m 110p 6m 120p 0) ac 1

.option method=trap
.control
op
let itail = -i(vreg)
print itail v(xvco.tail)

* start-up margin: tank conductance with the pair running and with it off
* The probe pulls its current out of outp, hence the sign of y.
ac lin 401 2.5G 3.6G
let y = -1/(v(outp) - v(outn))
let yr = real(y)
let yi = imag(y)
meas ac f0 when yi=0
meas ac g_on find yr at=f0
set resonance = "$&f0"
set conductance = "$&g_on"
alter iref dc = 0
ac lin 401 2.5G 3.6G
let y = -1/(v(outp) - v(outn))
let yr = real(y)
meas ac g_off find yr at=$resonance
let margin = (g_off - $conductance)/g_off
print margin
alter iref dc = 50u

* large signal at 50 steps a cycle
tran 5.5p 11n 0 5.5p
let vd = v(outp) - v(outn)
meas tran period_sum trig vd val=0 rise=6 targ vd val=0 rise=26
meas tran swing max vd from=5n
meas tran ivreg avg i(vreg) from=5n
let f = 20/period_sum
print f swing ivreg
.endc
.end
