* bias: constant-gm core, output mirrors and reference voltages
.subckt bias vdd vss iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar

* constant-gm core, 5 uA a branch
XMP1 nb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2  ; long L for supply rejection
XMP2 pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2  ; PMOS diode, matches XMP1
XMN1 nb nb vss vss sg13_lv_nmos w=1u l=2u  ; moderate inversion at 5 uA
XMN2 pb nb ns vss sg13_lv_nmos w=4u l=2u  ; K = 4
XRS ns vss vss rppd w=1u l=105u b=0  ; sets gm of XMN1 near 1/RS
XCPB vdd pb cap_cmim w=10u l=10u  ; holds pb against supply steps

* start-up
* XMS2 keeps stup high until the core conducts, then XMS3 pulls it down
* and XMS1 is left off.
XMS1 pb stup vss vss sg13_lv_nmos w=1u l=0.5u  ; kick current into the PMOS diode
XMS2 stup vss vdd vdd sg13_lv_pmos w=0.5u l=10u  ; weak pull-up, under 1 uA
XMS3 stup nb vss vss sg13_lv_nmos w=2u l=0.5u  ; overrides XMS2 once nb rises

* 50 uA outputs
XMO1 iref_ldo pb vdd vdd sg13_lv_pmos w=80u l=2u ng=16  ; 10x core
XMO2 iref_vco pb vdd vdd sg13_lv_pmos w=80u l=2u ng=16  ; matches XMO1
XMO3 iref_div pb vdd vdd sg13_lv_pmos w=80u l=2u ng=16  ; matches XMO1
XMO4 iref_buf pb vdd vdd sg13_lv_pmos w=80u l=2u ng=16  ; matches XMO1

* reference stack: two PMOS diodes at the core current
* At this low current density the drop barely moves over the corners (about
* 3%), much less than any I*R node of the core.
XMPF vrefraw pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2  ; 1x core
XMDR1 vrefraw vhalf vhalf vrefraw sg13_lv_pmos w=80u l=1u ng=8  ; own well, near weak inversion
XMDR2 vhalf vss vss vhalf sg13_lv_pmos w=80u l=1u ng=8  ; own well, matches XMDR1

* tap string across the stack, 57 mV a segment at 0.68 V
XRL12 vrefraw s11 vss rppd w=0.5u l=144u b=0  ; 75 kohm
XRL11 s11 s10 vss rppd w=0.5u l=144u b=0  ; 75 kohm
XRL10 s10 s9 vss rppd w=0.5u l=144u b=0  ; 75 kohm
XRL9 s9 s8 vss rppd w=0.5u l=144u b=0  ; 75 kohm
XRL8 s8 s7 vss rppd w=0.5u l=144u b=0  ; 75 kohm
XRL7 s7 s6 vss rppd w=0.5u l=144u b=0  ; 75 kohm
XRL6 s6 s5 vss rppd w=0.5u l=144u b=0  ; 75 kohm
XRL5 s5 s4 vss rppd w=0.5u l=144u b=0  ; 75 kohm
XRL4 s4 s3 vss rppd w=0.5u l=144u b=0  ; 75 kohm
XRL3 s3 s2 vss rppd w=0.5u l=144u b=0  ; 75 kohm
XRL2 s2 s1 vss rppd w=0.5u l=144u b=0  ; 75 kohm
XRL1 s1 vss vss rppd w=0.5u l=144u b=0  ; 75 kohm

* vref, filtered
XRFR s9 vref vss rppd w=0.5u l=192u b=0  ; 100 kohm, 270 kohm with the string
XCFR vref vss cap_cmim w=80u l=80u  ; 9.6 pF, 60 kHz

* vvar: filtered string tap into a flipped voltage follower
* vvar sits one diode drop (0.34 V) above the tap. Move XRFV to another tap
* to shift it by 57 mV a segment.
* The follower runs at a fixed 5 uA, and XMSH takes up the rest of the source
* current, so ripple on that current and the ladder load barely move vvar.
XRFV s10 vgvar vss rppd w=0.5u l=480u b=0  ; 250 kohm
XCFV vgvar vss cap_cmim w=57u l=57u  ; 4.9 pF, 70 kHz with the string
XMPV vvar pb vdd vdd sg13_lv_pmos w=64u l=2u ng=8  ; 40 uA, 20 uA ladder plus shunt margin
XMFV fold vgvar vvar vvar sg13_lv_pmos w=80u l=1u ng=8  ; own well, matches XMDR1
XRFN nb nbv vss rppd w=0.5u l=960u b=0  ; 500 kohm
XCFN nbv vss cap_cmim w=80u l=80u  ; 9.6 pF, keeps core ripple off the follower current
XMSK fold nbv vss vss sg13_lv_nmos w=1u l=2u  ; 5 uA follower current
XMSH vvar fold vss vss sg13_lv_nmos w=4u l=1u  ; shunt, up to 35 uA
XCFOLD fold vss cap_cmim w=20u l=20u  ; 0.6 pF, loop compensation
XCV vvar vss cap_cmim w=30u l=30u  ; 1.35 pF

* vmid: supply divider, about 20 kohm Thevenin
XRM1 vdd vmid vss rppd w=1u l=164u b=0  ; 43.3 kohm
XRM2 vmid vss vss rppd w=1u l=139u b=0  ; 36.7 kohm, 15 uA string

* iref_cp: vmid over RCP, so the current follows 1/R like the loop's R1
XRFX vmid vx vss rppd w=0.5u l=192u b=0  ; 100 kohm
XCFX vx vss cap_cmim w=40u l=40u  ; 2.4 pF
XMT tail nb vss vss sg13_lv_nmos w=1u l=2u  ; 5 uA tail
XMA oa ycp tail vss sg13_lv_nmos w=4u l=1u  ; input pair, 2.5 uA each
XMB ocp vx tail vss sg13_lv_nmos w=4u l=1u  ; input pair
XML1 oa oa vdd vdd sg13_lv_pmos w=2u l=1u  ; mirror load
XML2 ocp oa vdd vdd sg13_lv_pmos w=2u l=1u  ; mirror load
XCC vdd ocp cap_cmim w=30u l=30u  ; 1.35 pF, dominant pole
XMCP ycp ocp vdd vdd sg13_lv_pmos w=8u l=2u ng=2  ; 12.5 uA into RCP
XRCP ycp vss vss rppd w=1u l=167u b=0  ; 44 kohm, 0.55 V at 12.5 uA
XMCPO iref_cp ocp vdd vdd sg13_lv_pmos w=32u l=2u ng=8  ; 4x XMCP

* wire estimate
Cwpb pb vss 10f  ; wire estimate
Cwnb nb vss 5f  ; wire estimate
Cwref vrefraw vss 2f  ; wire estimate
Cwvar vvar vss 10f  ; wire estimate
Cwmid vmid vss 10f  ; wire estimate
.ends bias
