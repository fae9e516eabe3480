* bias: bandgap reference, PTAT core, output mirrors and reference voltages
* The bandgap uses the kit's npn13G2, so a deck that includes this cell must
* load the HBT corner section (cornerHBT.lib) in its header.
.subckt bias vdd vss iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar

* PTAT core, weak inversion, 2.5 uA a branch
XMP1 nb pb vdd vdd sg13_lv_pmos w=4u l=2u  ; long L for supply rejection
XMP2 pb pb vdd vdd sg13_lv_pmos w=4u l=2u  ; PMOS diode, matches XMP1
XMN1 nb nb vss vss sg13_lv_nmos w=8u l=1u ng=2  ; weak inversion at 2.5 uA
XMN2 pb nb ns vss sg13_lv_nmos w=64u l=1u ng=16  ; K = 8
XRS ns vss vss rppd w=0.5u l=58.8u b=0  ; 30 kohm, n Vt ln 8 at 2.5 uA
XCPB vdd pb cap_cmim w=10u l=10u  ; holds pb against supply steps

* core start-up
* XMS2 keeps stup high until the core conducts, then XMS3 pulls it down
* and XMS1 is left off. XMS3 is wide because nb sits near 0.2 V.
XMS1 pb stup vss vss sg13_lv_nmos w=0.5u l=1u  ; kick current into the PMOS diode
XMS2 stup vss vdd vdd sg13_lv_pmos w=0.5u l=20u  ; weak pull-up, well under 1 uA
XMS3 stup nb vss vss sg13_lv_nmos w=16u l=0.5u ng=2  ; overrides XMS2 at a weak-inversion nb

* bandgap core, 5 uA a branch
* XR2B is 5% below XR2A. With both HBTs off, va = vb for any current, and
* the imbalance makes the amplifier drive that state up to the working point.
* Self-heating is off on the HBTs. At 2 uW a device it is far below 0.1 K,
* and its thermal nodes kept whole-chip decks from an operating point at 105 C.
XMB1 va gbg vdd vdd sg13_lv_pmos w=8u l=2u  ; 5 uA
XMB2 vb gbg vdd vdd sg13_lv_pmos w=8u l=2u  ; matches XMB1
XQ1 va va vss vss npn13G2 Nx=1 selft=0  ; unit emitter
XQ2a ve ve vss vss npn13G2 Nx=1 selft=0  ; eight units against XQ1
XQ2b ve ve vss vss npn13G2 Nx=1 selft=0  ; unit
XQ2c ve ve vss vss npn13G2 Nx=1 selft=0  ; unit
XQ2d ve ve vss vss npn13G2 Nx=1 selft=0  ; unit
XQ2e ve ve vss vss npn13G2 Nx=1 selft=0  ; unit
XQ2f ve ve vss vss npn13G2 Nx=1 selft=0  ; unit
XQ2g ve ve vss vss npn13G2 Nx=1 selft=0  ; unit
XQ2h ve ve vss vss npn13G2 Nx=1 selft=0  ; unit
XR1 vb ve vss rppd w=0.5u l=65.7u b=0  ; 33.5 kohm, sets the PTAT share
XR2A va vss vss rppd w=0.5u l=440.7u b=0  ; 224 kohm, R2A / R1 cancels the Vbe slope
XR2B vb vss vss rppd w=0.5u l=419.1u b=0  ; 213 kohm

* bandgap amplifier
XMAT tba nb vss vss sg13_lv_nmos w=8u l=1u ng=2  ; 2.5 uA tail
XMA1 xa vb tba vss sg13_lv_nmos w=8u l=1u ng=2  ; input pair
XMA2 gbg va tba vss sg13_lv_nmos w=8u l=1u ng=2  ; input pair
XMAL1 xa xa vdd vdd sg13_lv_pmos w=2u l=2u  ; density of XMB1, so xa sits at gbg
XMAL2 gbg xa vdd vdd sg13_lv_pmos w=2u l=2u  ; matches XMAL1
XCBG vdd gbg cap_cmim w=100u l=100u  ; 20 pF, dominant pole, gate follows vdd

* bandgap start-up
XMS4 gbg stbg vss vss sg13_lv_nmos w=1u l=1u  ; pulls the bandgap gate down
XMS5 stbg vss vdd vdd sg13_lv_pmos w=0.5u l=10u  ; weak pull-up
XMS6 stbg va vss vss sg13_lv_nmos w=2u l=0.5u  ; releases once va reaches a Vbe

* vref
XMB3 vrefraw gbg vdd vdd sg13_lv_pmos w=8u l=2u  ; 5 uA
XR3 vrefraw vss vss rppd w=0.5u l=197.3u b=0  ; 100 kohm, 0.50 V
XRFR1 vrefraw vref1 vss rppd w=0.5u l=325u b=0  ; 165 kohm
XCFR1 vref1 vss cap_cmim w=57u l=57u  ; 4.9 pF
XRFR2 vref1 vref vss rppd w=0.5u l=325u b=0  ; 165 kohm
XCFR2 vref vss cap_cmim w=57u l=57u  ; 4.9 pF, second section

* vvar target
* A local loop holds vtv at vrefraw / 0.566. XMRF drops one follower Vsg
* from it, so vvar lands on vtv whatever the PMOS threshold does. The loop
* takes vrefraw rather than vref so that vvar does not wait for two filters
* at start-up. Its ripple is filtered on vgvar instead.
XMVT tv nb vss vss sg13_lv_nmos w=8u l=1u ng=2  ; 2.5 uA tail
XMV1 xv vtd tv vss sg13_lv_nmos w=8u l=1u ng=2  ; input pair
XMV2 gva vrefraw tv vss sg13_lv_nmos w=8u l=1u ng=2  ; matches XMV1
XMVL1 xv xv vdd vdd sg13_lv_pmos w=2u l=1u  ; mirror load
XMVL2 gva xv vdd vdd sg13_lv_pmos w=2u l=1u  ; matches XMVL1
XCVA vdd gva cap_cmim w=80u l=80u  ; 10 pF, dominant pole
XMVA vtv gva vdd vdd sg13_lv_pmos w=16u l=2u ng=2  ; 10 uA
XR5A vtv vtd vss rppd w=0.5u l=100.6u b=0  ; 51.2 kohm
XR5B vtd vss vss rppd w=0.5u l=131.1u b=0  ; 66.7 kohm, 7.5 uA divider
XMRF vgr vgr vtv vtv sg13_lv_pmos w=40u l=1u ng=4  ; half of XMFV at half its current
XMRK vgr nbv vss vss sg13_lv_nmos w=8u l=2u ng=2  ; 2.5 uA, half of XMSK
XRFV1 vgr vgv1 vss rppd w=0.5u l=492u b=0  ; 250 kohm
XCFV1 vgv1 vss cap_cmim w=57u l=57u  ; 4.9 pF
XRFV2 vgv1 vgvar vss rppd w=0.5u l=492u b=0  ; 250 kohm
XCFV2 vgvar vss cap_cmim w=57u l=57u  ; 4.9 pF, second section

* vvar follower
* The follower runs at a fixed 5 uA, and XMSH takes up the rest of the source
* current, so ripple on that current and the ladder load barely move vvar.
XMPV vvar gbg vdd vdd sg13_lv_pmos w=128u l=2u ng=16  ; 50 uA, ladder and step with margin at wcs
XMFV fold vgvar vvar vvar sg13_lv_pmos w=80u l=1u ng=8  ; own well
XMB5 nbg gbg vdd vdd sg13_lv_pmos w=8u l=2u  ; 5 uA
XMNB nbg nbg vss vss sg13_lv_nmos w=16u l=2u ng=4  ; diode for the follower current
XRFN nbg nbv vss rppd w=0.5u l=960u b=0  ; 500 kohm
XCFN nbv vss cap_cmim w=80u l=80u  ; 9.6 pF, keeps ripple off the follower current
XMSK fold nbv vss vss sg13_lv_nmos w=16u l=2u ng=4  ; 5 uA follower current
XMSH vvar fold vss vss sg13_lv_nmos w=4u l=1u  ; shunt, 15 to 30 uA without the step
XCFOLD fold vss cap_cmim w=20u l=20u  ; 0.6 pF, loop compensation
XCV vvar vss cap_cmim w=50u l=50u  ; 5 pF

* 50 uA outputs
* Bandgap branches plus one PTAT branch. The small PTAT share offsets the
* rppd temperature coefficient, so the corner spread stays that of rppd.
XMO1 iref_ldo gbg vdd vdd sg13_lv_pmos w=77.2u l=2u ng=12  ; 48 uA, 9.65 bandgap branches
XMO2 iref_vco gbg vdd vdd sg13_lv_pmos w=77.2u l=2u ng=12  ; matches XMO1
XMO3 iref_div gbg vdd vdd sg13_lv_pmos w=77.2u l=2u ng=12  ; matches XMO1
XMO4 iref_buf gbg vdd vdd sg13_lv_pmos w=77.2u l=2u ng=12  ; matches XMO1
XMT1 iref_ldo pb vdd vdd sg13_lv_pmos w=4u l=2u  ; 2.5 uA, matches XMP2
XMT2 iref_vco pb vdd vdd sg13_lv_pmos w=4u l=2u  ; matches XMT1
XMT3 iref_div pb vdd vdd sg13_lv_pmos w=4u l=2u  ; matches XMT1
XMT4 iref_buf pb vdd vdd sg13_lv_pmos w=4u l=2u  ; matches XMT1

* iref_cp
* The bandgap branch current is a flat voltage over rppd, so Icp follows
* 1/R like the loop's R1 and not the supply.
XMCP iref_cp gbg vdd vdd sg13_lv_pmos w=78u l=2u ng=8  ; 48 uA, 9.75 bandgap branches, pump code 1 times R1 = 1.215 V

* vmid: supply divider, about 20 kohm Thevenin
XRM1 vdd vmid vss rppd w=1u l=164u b=0  ; 43.3 kohm
XRM2 vmid vss vss rppd w=1u l=139u b=0  ; 36.7 kohm, 15 uA string

* wire estimate
Cwpb pb vss 10f
Cwnb nb vss 5f
Cwbg gbg vss 10f
Cwref vrefraw vss 2f
Cwvar vvar vss 10f
Cwmid vmid vss 10f
.ends bias
