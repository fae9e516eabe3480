* phase-frequency detector stand-in, XSPICE flip-flops
.subckt pfd_ideal vdd vss ref div en up upb dn dnb early

* input thresholds at half supply
Ain [ref div en] [refd divd end] pfd_in
Aone one pfd_one

* tristate core with a 150 ps reset, held in reset while en is low
Aup one refd NULL reset upq upqb pfd_ff
Adn one divd NULL reset dnq dnqb pfd_ff
Aboth [upq dnq] both pfd_and
Aoff end off pfd_not
Areset [both off] reset pfd_or

* early: div sampled on the rising edge of ref
Aearly divd refd NULL NULL earlyq NULL pfd_ff

Aout [upq upqb dnq dnqb earlyq] [up upb dn dnb early] pfd_out

* XSPICE defaults to 1 ns delays, so every delay is set here.
.model pfd_in adc_bridge(in_low={vdd/2-0.001} in_high={vdd/2+0.001} rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup
.model pfd_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model pfd_and d_and(rise_delay=150p fall_delay=1p)
.model pfd_not d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends pfd_ideal
