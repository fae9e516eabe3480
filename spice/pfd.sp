* pfd: tristate phase-frequency detector and early sampler
.subckt pfd vdd vss ref div en up upb dn dnb early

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
Xfr vdd vss clkr rstb yr nr yd nd enb pfd_flop
Xfd vdd vss clkd rstb yd nd yr nr enb pfd_flop

* complementary outputs
Xor yr vdd vss up upb pfd_out wn=4u wp=3u
Xod yd vdd vss dn dnb pfd_out wn=1u wp=6u

* reset once both flops are set
XMr1 nr yr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nor pull-up, series pair
XMr2 r0 yd nr vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nor pull-up, series pair
XMr3 r0 yr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor pull-down
XMr4 r0 yd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor pull-down
Xd1 r0 vdd vss r1 pfd_inv wn=0.3u wp=0.6u l=0.35u
* While the pump is off (en low) both flops are held in reset and no edge is kept
* for the release. The logic raises en just after ref's falling edge, so the first
* ref edge after it pairs with the nearest div edge and a phase within half a
* period is read the near way. rst = NAND(r1, en).
Xen en vdd vss enb pfd_inv wn=0.3u wp=0.6u
XMe1 rst r1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand pull-up, as the inverter it replaces
XMe2 rst en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand pull-up, static
XMe3 rst r1 e0 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair, twice the inverter's 0.5u; r1 next to the output as the moving input
XMe4 e0 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair, static input at the rail
Xd3 rst vdd vss rstb pfd_inv wn=2u wp=4u
Cwr0 r0 vss 2f $ wire estimate
Cwr1 r1 vss 2f $ wire estimate
Cwrst rst vss 1f $ wire estimate
Cwrsb rstb vss 8f $ wire estimate, runs to both flops
Cwen en vss 2f $ wire estimate, from the logic
Cwenb enb vss 2f $ wire estimate, runs to both flops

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

* Edge flop with D tied high. x is charged while clk is low, and the clk edge pulls
* y low through x. y holds until reset whatever clk does next, and reset only pulls
* y up. x is drained once y has fallen in this clk pulse (p remembers that y was
* high in it), so one edge sets y once. An edge that comes while y is still set is
* drained at once when the other side is idle (no = NAND of the other clk and x,
* yo the other y), as in a saturating detector. When the other edge is already in,
* the edge waits in x and sets y as the reset ends, and so does an edge that comes
* during reset, which fights the reset device and loses until then. No edge is
* lost in the reset time. While enb is high (pump off) x is drained whenever clk
* is high, so no edge waits for the release.
.subckt pfd_flop vdd vss clk rstb y n yo no enb
XMp x clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge while clk low
XMz x enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drain x while the pump is off, narrow: loses to the precharge while clk is low
XMs1 y x m vss sg13_lv_nmos w=1u l=0.13u ng=1 $ set stack, weak against the reset device
XMs2 m clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ set stack
XMc1 x q c1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drain x once set, narrow so x shares little charge with c1
XMc2 c1 p c2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ if y fell in this pulse
XMc6 c1 rstb c5 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ or with no reset, first so it cuts the branch off x
XMc4 c5 yo c4 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ and the other y clear
XMc5 c4 no c2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ and the other side holding no edge
XMc3 c2 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ only while clk high, no fight with precharge
XMpu p q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ p high whenever y is high
XMpd1 p clkb e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clear p when clk low with y set
XMpd2 e q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clear p when clk low with y set
XMib clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ clk inverse for p
XMin clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clk inverse for p
XMn1 n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ edge pending, for the other flop
XMn2 n x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ edge pending, for the other flop
XMn3 n clk f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ edge pending, for the other flop
XMn4 f x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ edge pending, for the other flop
XMr y rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ reset, holds y near vdd against the set stack
XMk1 q y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ state sense
XMk2 q y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ state sense
XMk3 y q vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ weak hold, the set stack overpowers it
XMk4 y q vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ weak hold, the reset device overpowers it
Cwx x vss 1f $ wire estimate
Cwy y vss 2f $ wire estimate
Cwq q vss 1f $ wire estimate
Cwp p vss 1f $ wire estimate
Cwn n vss 2f $ wire estimate, runs to the other flop
* Start in reset. At DC the reset loop holds both flops half set (y near 0.58 V),
* a point the first edges would clear but that skews the first cycles of a run.
* q at 0 V holds for every supply corner.
.ic v(q)=0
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
