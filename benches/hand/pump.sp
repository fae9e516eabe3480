chargepump static currents, boost legs and leakage
.include header.spice
.include spice/chargepump.sp
.option method=trap

Vdd vdd 0 {vdd}
Iref vdd iref 50u

* logic inputs, set from the control block
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 {vdd}
Vi0 icp0 0 {vdd}
Vi1 icp1 0 0
Vbup bup 0 0
Vbdn bdn 0 0
Vb0 bst0 0 0
Vb1 bst1 0 0
Vb2 bst2 0 0
Vb3 bst3 0 0
Vb4 bst4 0 0
Vb5 bst5 0 0
Vb6 bst6 0 0
Vb7 bst7 0 0

Xcp vdd 0 up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7
+ iref vcp ser chargepump

* Loop filter. vcp is held by Vcp and ser follows it through Eser, so R1 carries
* nothing and each source reads only the pump's own current.
XR1 vcp ser 0 rppd w=1u l=48u b=0
XC1 ser 0 cap_cmim w=190u l=190u
XC2 vcp 0 cap_cmim w=41u l=41u
XR3 vcp vtune 0 rppd w=1u l=19.2u b=0
XC3 vtune 0 cap_cmim w=14u l=14u
Vcp vcp 0 0.55
Eser ser 0 vcp 0 1

.control
op
let vsup = v(vdd)
set vsup = "$&vsup"
echo "supply $vsup"

* up and down current against vcp, each code
foreach code 0 1 2 3
  if $code = 0
    alter Vi0 dc = 0
    alter Vi1 dc = 0
  end
  if $code = 1
    alter Vi0 dc = $vsup
    alter Vi1 dc = 0
  end
  if $code = 2
    alter Vi0 dc = 0
    alter Vi1 dc = $vsup
  end
  if $code = 3
    alter Vi0 dc = $vsup
    alter Vi1 dc = $vsup
  end

  alter Vup dc = $vsup
  alter Vupb dc = 0
  alter Vdn dc = 0
  alter Vdnb dc = $vsup
  dc Vcp 0.3 0.8 0.05
  let iup = i(Vcp) * 1e6
  set iup = ( "$&iup" )
  echo "code $code up_uA $iup"
  let iup55 = iup[5]
  set iup55 = "$&iup55"

  alter Vup dc = 0
  alter Vupb dc = $vsup
  alter Vdn dc = $vsup
  alter Vdnb dc = 0
  dc Vcp 0.3 0.8 0.05
  let idn = -i(Vcp) * 1e6
  set idn = ( "$&idn" )
  echo "code $code dn_uA $idn"
  let idn55 = idn[5]
  let mismatch = 200 * ($iup55 - idn55) / ($iup55 + idn55)
  set mismatch = "$&mismatch"
  echo "code $code at 0.55 V: up $iup55 dn $&idn55 uA, mismatch $mismatch %"
end

* both on and both off at code 1: net current into vcp
alter Vi0 dc = $vsup
alter Vi1 dc = 0
alter Vup dc = $vsup
alter Vupb dc = 0
alter Vdn dc = $vsup
alter Vdnb dc = 0
op
let both_on = i(Vcp) * 1e6
set both_on = "$&both_on"
alter Vup dc = 0
alter Vupb dc = $vsup
alter Vdn dc = 0
alter Vdnb dc = $vsup
op
let both_off = i(Vcp)
set both_off = "$&both_off"
let both_off_na = both_off * 1e9
echo "code 1 net into vcp: both on $both_on uA, both off $&both_off_na nA"

* boost legs at a few codes
foreach bits 255 128 16 1
  let bitcode = $bits
  foreach k 0 1 2 3 4 5 6 7
    let level = (floor(bitcode / 2^$k) - 2 * floor(bitcode / 2^($k + 1))) * $vsup
    alter Vb$k dc = $&level
  end
  alter Vbdn dc = 0
  alter Vbup dc = $vsup
  op
  let ser_up = i(Eser) * 1e6
  let vcp_up = (i(Vcp) - $both_off) * 1e6
  let ratio_up = ser_up / vcp_up
  echo "boost $bits up: ser $&ser_up uA, vcp $&vcp_up uA, ratio $&ratio_up"
  alter Vbup dc = 0
  alter Vbdn dc = $vsup
  op
  let ser_dn = -i(Eser) * 1e6
  let vcp_dn = -(i(Vcp) - $both_off) * 1e6
  let ratio_dn = ser_dn / vcp_dn
  echo "boost $bits down: ser $&ser_dn uA, vcp $&vcp_dn uA, ratio $&ratio_dn"
end

* everything off with the boost code at full scale
alter Vb1 dc = $vsup
alter Vb2 dc = $vsup
alter Vb3 dc = $vsup
alter Vb4 dc = $vsup
alter Vb5 dc = $vsup
alter Vb6 dc = $vsup
alter Vb7 dc = $vsup
alter Vbdn dc = 0
alter Ven dc = 0
alter Vup dc = $vsup
alter Vupb dc = 0
op
let leak_vcp = i(Vcp) * 1e12
let leak_ser = i(Eser) * 1e12
let idd_full = (-i(Vdd) - 50u) * 1e6
echo "off, up high, boost code 255: into vcp $&leak_vcp pA, into ser $&leak_ser pA, supply $&idd_full uA"

* quiescent supply, code 1, boost code 0, both off
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
alter Vb6 dc = 0
alter Vb7 dc = 0
alter Ven dc = $vsup
alter Vup dc = 0
alter Vupb dc = $vsup
op
let idd = (-i(Vdd) - 50u) * 1e6
echo "quiescent supply, iref excluded: $&idd uA"
.endc
.end
