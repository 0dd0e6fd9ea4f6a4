.subckt restorer inp inn outp outn ib vdd vss

* BIAS
* Mirrors keep one finger width per family, because this kit's current per micron moves with finger width.
XMB0 ib ib vss vss sg13_lv_nmos w=4u l=2u
XMB1 pb ib vss vss sg13_lv_nmos w=4u l=2u
XMB2 pl ib vss vss sg13_lv_nmos w=4u l=2u
XMP0 pb pb vdd vdd sg13_lv_pmos w=12u l=1u
* The tail's gate-drain overlap pulls pb away from vdd above a few MHz, and with an input offset
* the extra tail current reaches the outputs differentially. The cap holds pb on vdd.
XCPB pb vdd cap_cmim w=60u l=60u
XMP1 pl pl vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XCPL pl vdd cap_cmim w=30u l=30u

* MAIN PAIR
* The pair sits in its own well. This lowers the tail by about 45 mV, which XMT needs at ffhot_low,
* where the canceller output sits at 0.41 V. XMT is long and narrow to keep its gds, its drain
* junction and its share of the pb error small.
XMT tail pb vdd vdd sg13_lv_pmos w=204u l=1u ng=17
XM1 outn inp tail tail sg13_lv_pmos w=80u l=0.2u ng=8
XM2 outp inn tail tail sg13_lv_pmos w=80u l=0.2u ng=8
XRLP outp vx vss rppd w=2u l=15.7u
XRLN outn vx vss rppd w=2u l=15.7u
* The resistor under the diode restores the output CM that the larger feedback current takes away.
* It sets the sense-stage CM as well (about 5 mV there per mV here), so trim it with restorer_dc.
XMX vx vx vxs vss sg13_lv_nmos w=32u l=0.5u ng=4
XRX vxs vss vss rppd w=4u l=9.7u
XCLP outp vss cap_cmim w=17u l=17u
XCLN outn vss cap_cmim w=17u l=17u

* SENSE GAIN STAGE
Vprobe_blr_p outp bp 0 ac 0
Iprobe_blr_p outp vss 0 ac 0
Vprobe_blr_n outn bn 0 ac 0
Iprobe_blr_n outn vss 0 ac 0
XMG1 gn bp sg vss sg13_lv_nmos w=16u l=1u ng=2
XMG2 gp bn sg vss sg13_lv_nmos w=16u l=1u ng=2
* The tail is a resistor because sg sits at about 0.17 V, below what an NMOS source needs.
XRGT sg vss vss rppd w=1u l=14u
XMGLP gp pl vdd vdd sg13_lv_pmos w=39.5u l=1u ng=4
XMGLN gn pl vdd vdd sg13_lv_pmos w=39.5u l=1u ng=4
XRGP gp vz vss rppd w=0.5u l=120u
XRGN gn vz vss rppd w=0.5u l=120u
XRZ vz vzd vss rppd w=0.5u l=40u
XMZ vzd vzd vss vss sg13_lv_nmos w=2u l=1u

* SATURATING TRANSCONDUCTOR AND INTEGRATOR
XMTA pa gp st vss sg13_lv_nmos w=5u l=1u
XMTB pc gn st vss sg13_lv_nmos w=5u l=1u
* L = 4 um keeps the tail current from creeping up as st follows the higher gate, which would widen the zone.
XMTT st ib vss vss sg13_lv_nmos w=1.6u l=4u
XMPA pa pa vdd vdd sg13_lv_pmos w=6u l=1u
XMPC pc pc vdd vdd sg13_lv_pmos w=6u l=1u
XMPO ci pa vdd vdd sg13_lv_pmos w=6u l=1u
XMPD nd pc vdd vdd sg13_lv_pmos w=6u l=1u
XMND nd nd vss vss sg13_lv_nmos w=0.6u l=2u
XMNO ci nd vss vss sg13_lv_nmos w=0.6u l=2u
* C_I returns to vr, not vss, so any movement of vr reaches both feedback gates alike.
XCI ci vr cap_cmim w=46u l=46u

* BASELINE REFERENCE
* XMRC copies XMF1 and takes its current out of the vr diode, so vr moves
* against ci and XMF2 mirrors XMF1 around the rest point. The two sinks then draw nearly the same total
* current, and the correction range is that total in either direction. The replicas run at full size
* because the integrator current flows through the vr diode, and with the sinks unequal its impedance
* puts a right-half-plane zero into the loop.
XMRS vr pl vdd vdd sg13_lv_pmos w=128u l=1u ng=16
XMRD vr vr vrs vss sg13_lv_nmos w=16u l=0.5u ng=4
XRR vrs vss vss rppd w=1u l=8u
XMRC vr ci vrc vss sg13_lv_nmos w=16u l=0.5u ng=4
XRRC vrc vss vss rppd w=1u l=8u
XCR vr vss cap_cmim w=10u l=10u

* FEEDBACK PAIR
* L = 0.5 um keeps the gate capacitance on ci small next to C_I, so ci follows vr when vdd moves it.
XMF1 outp ci fp vss sg13_lv_nmos w=16u l=0.5u ng=4
XMF2 outn vr fn vss sg13_lv_nmos w=16u l=0.5u ng=4
XRFP fp vss vss rppd w=1u l=8u
XRFN fn vss vss rppd w=1u l=8u

.ends restorer
