* prescaler and counter stand-ins, XSPICE logic, together divide by 30 + a

* divide by 2 (mc low) or 3 (mc high)
* out is Q1. mc is sampled one input cycle after out rises.
.subckt prescaler_ideal vdd vss inp inn mc iref out
Ain [%vd(inp inn)] [clk] pre_sine
Amc [mc] [mcd] pre_in
Aq1 d1 clk NULL NULL q1 NULL pre_ff
Aq2 d2 clk NULL NULL q2 NULL pre_ff
Anor [q1 q2] d1 pre_nor
Aand [q1 mcd] d2 pre_and
Aout [q1] [out] pre_out
Riref iref vss 10k
.model pre_sine adc_bridge(in_low=-1m in_high=1m rise_delay=1p fall_delay=1p)
.model pre_in adc_bridge(in_low={vdd/2-0.001} in_high={vdd/2+0.001} rise_delay=1p fall_delay=1p)
.model pre_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model pre_nor d_nor(rise_delay=1p fall_delay=1p)
.model pre_and d_and(rise_delay=1p fall_delay=1p)
.model pre_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends prescaler_ideal

* pulse swallow, M = 15 prescaler cycles a frame, the first a of them by 3
* The count runs 0 to 14. mc is high in count 0 when a is high, and div is
* high for counts 0 to 6, registered on clk, so about 5 ns.
.subckt counter_ideal vdd vss clk a mc div
Ain [clk a] [clkd ad] cnt_in
Ac0 n0 clkd NULL NULL c0 NULL cnt_ff
Ac1 n1 clkd NULL NULL c1 NULL cnt_ff
Ac2 n2 clkd NULL NULL c2 NULL cnt_ff
Ac3 n3 clkd NULL NULL c3 NULL cnt_ff

* next count, in[0] is the LSB of the table index
An0 [c0 c1 c2 c3] n0 cnt_next0
An1 [c0 c1 c2 c3] n1 cnt_next1
An2 [c0 c1 c2 c3] n2 cnt_next2
An3 [c0 c1 c2 c3] n3 cnt_next3

Amc [c0 c1 c2 c3 ad] mcq cnt_swallow
Adecode [c0 c1 c2 c3] divn cnt_high
Adiv divn clkd NULL NULL divq NULL cnt_ff
Aout [mcq divq] [mc div] cnt_out

.model cnt_in adc_bridge(in_low={vdd/2-0.001} in_high={vdd/2+0.001} rise_delay=1p fall_delay=1p)
.model cnt_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model cnt_next0 d_lut(table_values="1010101010101000" rise_delay=1p fall_delay=1p)
.model cnt_next1 d_lut(table_values="0110011001100100" rise_delay=1p fall_delay=1p)
.model cnt_next2 d_lut(table_values="0001111000011100" rise_delay=1p fall_delay=1p)
.model cnt_next3 d_lut(table_values="0000000111111100" rise_delay=1p fall_delay=1p)
.model cnt_swallow d_lut(table_values="00000000000000001000000000000000" rise_delay=1p fall_delay=1p)
.model cnt_high d_lut(table_values="1111111000000000" rise_delay=1p fall_delay=1p)
.model cnt_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends counter_ideal
