* pfd: tristate phase-frequency detector and early sampler
.subckt pfd vdd vss ref div up upb dn dnb early

* input buffers, one pair per path so ref and div see identical loads
Xinr ref vdd vss refb pfd_inv wn=1u wp=2u
Xind div vdd vss divb pfd_inv wn=1u wp=2u
Xckr refb vdd vss clkr pfd_inv wn=2u wp=4u
Xckd divb vdd vss clkd pfd_inv wn=2u wp=4u
Xsar ref vdd vss srefb pfd_inv wn=0.6u wp=1.2u
Xsad div vdd vss sdivb pfd_inv wn=0.6u wp=1.2u
Xscr srefb vdd vss sref pfd_inv wn=1u wp=2u
Xsdd sdivb vdd vss sdiv pfd_inv wn=1u wp=2u

* edge flops
Xfr vdd vss clkr rst yr pfd_flop
Xfd vdd vss clkd rst yd pfd_flop

* complementary outputs
Xor yr vdd vss up upb pfd_out wn=4u wp=3u
Xod yd vdd vss dn dnb pfd_out wn=1u wp=6u

* reset once both flops are set
XMr1 nr yr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nor pull-up, series pair
XMr2 r0 yd nr vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nor pull-up, series pair
XMr3 r0 yr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor pull-down
XMr4 r0 yd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor pull-down
Xd1 r0 vdd vss r1 pfd_inv wn=0.3u wp=0.6u l=0.2u
Xd2 r1 vdd vss rst pfd_inv wn=1u wp=2u
Cwr0 r0 vss 2f $ wire estimate
Cwr1 r1 vss 2f $ wire estimate
Cwrst rst vss 8f $ wire estimate, runs to both flops

* early sampler. An arbiter latch decides which rising edge came first, so its flip
* sits at zero phase by symmetry; a TSPC flop clocked 0.3 ns after ref captures the
* decision while both inputs are still high. Every node on the div side carries the
* same load as its twin on the ref side.
Xarb vdd vss sref sdiv won wond pfd_arbiter
Xdl1 sref vdd vss dl1 pfd_inv wn=0.5u wp=1u
Xdlx sdiv vdd vss dlx pfd_inv wn=0.5u wp=1u
Xdl2 dl1 vdd vss dl2 pfd_inv wn=0.3u wp=0.6u l=0.3u
Xdl3 dl2 vdd vss dl3 pfd_inv wn=0.3u wp=0.6u l=0.3u
Xdl4 dl3 vdd vss capclk pfd_inv wn=1u wp=2u
Xsmp vdd vss capclk won sq pfd_tspc
Xso sq vdd vss early pfd_inv wn=1u wp=2u
Cwdx dlx vss 2f $ dummy load, as dl1 sees
Cwd1 dl1 vss 1f $ wire estimate
Cwd2 dl2 vss 1f $ wire estimate
Cwd3 dl3 vss 1f $ wire estimate
Cwcp capclk vss 2f $ wire estimate

Cwrf ref vss 3f $ wire estimate
Cwdv div vss 3f $ wire estimate
Cwcr clkr vss 2f $ wire estimate
Cwcd clkd vss 2f $ wire estimate
Cwsr sref vss 2f $ wire estimate
Cwsv sdiv vss 2f $ wire estimate
Cwup up vss 10f $ wire estimate, to pump
Cwub upb vss 10f $ wire estimate, to pump
Cwdn dn vss 10f $ wire estimate, to pump
Cwdb dnb vss 10f $ wire estimate, to pump
Cwea early vss 10f $ wire estimate, to logic
.ends pfd

.subckt pfd_inv a vdd vss y wn=0.5u wp=1u l=0.13u
XMp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 $ twice n for equal edges, sized per instance
XMn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 $ sized per instance
.ends pfd_inv

* Edge flop with D tied high. x is dynamic: charged while clk is low, cleared by rst,
* and left floating while clk is high. Leakage at 105 C moves it far too little to
* matter within one 10 ns cycle. y is NAND(x, clk), so q = not y.
.subckt pfd_flop vdd vss clk rst y
XM1 a rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge, off during reset
XM2 x clk a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge while clk low
XM3 x rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ clear
XM4 y clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand pull-up
XM5 y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand pull-up, resets y
XM6 y x m vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand series pair
XM7 m clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand series pair
Cwx x vss 1f $ wire estimate
Cwy y vss 2f $ wire estimate
.ends pfd_flop

* q and qb from y: a pass gate in one leg matches the inverter in the other
.subckt pfd_out y vdd vss q qb wn=3u wp=6u
XMtn yt vdd y vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ pass gate, delay matched to inverter
XMtp yt vss y vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 $ pass gate, delay matched to inverter
Xyi y vdd vss yi pfd_inv wn=1u wp=2u
Xq yt vdd vss q pfd_inv wn={wn} wp={wp}
Xqb yi vdd vss qb pfd_inv wn={wn} wp={wp}
Cwt yt vss 1f $ wire estimate
Cwi yi vss 1f $ wire estimate
.ends pfd_out

* arbiter: won goes high if ref rose first and stays low if div rose first, and the
* decision holds while both inputs stay high. Both latch nodes drive equal inverters.
.subckt pfd_arbiter vdd vss ref div won wond
XMa1 wonb ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand, ref side
XMa2 wonb wond vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand, ref side
XMa3 wonb ref ma vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nand, ref side
XMa4 ma wond vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nand, ref side
XMb1 wond div vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand, div side, twin of the ref side
XMb2 wond wonb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand, div side
XMb3 wond div mb vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nand, div side
XMb4 mb wonb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nand, div side
Xbo wonb vdd vss won pfd_inv wn=0.5u wp=1u
Xbd wond vdd vss wondb pfd_inv wn=0.5u wp=1u
Cwa wonb vss 1f $ wire estimate
Cwb wond vss 1f $ wire estimate
Cwo won vss 2f $ wire estimate
Cwd wondb vss 2f $ dummy load, as won sees
.ends pfd_arbiter

* TSPC positive-edge flop, q = d at the rising clock
.subckt pfd_tspc vdd vss clk d q
XM1 n1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 pull-up
XM2 a clk n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 pull-up
XM3 a d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 1 pull-down
XM4 b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 2 precharge
XM5 b a n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stage 2 evaluate
XM6 n2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stage 2 evaluate
XM7 qb b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 3 pull-up
XM8 qb clk n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stage 3 pull-down
XM9 n3 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stage 3 pull-down
Xo qb vdd vss q pfd_inv wn=0.5u wp=1u
Cwa a vss 1f $ wire estimate
Cwb b vss 1f $ wire estimate
Cwq qb vss 1f $ wire estimate
.ends pfd_tspc
