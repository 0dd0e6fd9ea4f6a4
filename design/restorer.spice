.subckt restorer inp inn outp outn ib vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=3u l=1u
XMB1 pb ib vss vss sg13_lv_nmos w=3u l=1u
XMP0 pb pb vdd vdd sg13_lv_pmos w=5u l=0.5u

* MAIN PAIR
XMT tail pb vdd vdd sg13_lv_pmos w=50u l=0.5u ng=5
XM1 outn inp tail tail sg13_lv_pmos w=40u l=0.2u ng=4
XM2 outp inn tail tail sg13_lv_pmos w=40u l=0.2u ng=4
XRLP outp vx vss rppd w=1u l=9.6u
XRLN outn vx vss rppd w=1u l=9.6u
XMX vx vx vss vss sg13_lv_nmos w=8u l=0.5u
XCLP outp vss cap_cmim w=20.6u l=20.6u
XCLN outn vss cap_cmim w=20.6u l=20.6u

* SENSE GAIN STAGE
Vprobe_blr_p outp bp 0 ac 0
Iprobe_blr_p outp vss 0 ac 0
Vprobe_blr_n outn bn 0 ac 0
Iprobe_blr_n outn vss 0 ac 0
XMG1 gn bp sg vss sg13_lv_nmos w=24u l=0.3u ng=4
XMG2 gp bn sg vss sg13_lv_nmos w=24u l=0.3u ng=4
XMGT sg ib vss vss sg13_lv_nmos w=26u l=1u ng=4
XMGLP gp pb vdd vdd sg13_lv_pmos w=26u l=0.5u ng=3
XMGLN gn pb vdd vdd sg13_lv_pmos w=26u l=0.5u ng=3
XRGP gp vz vss rppd w=0.5u l=46u
XRGN gn vz vss rppd w=0.5u l=46u
XMZ vz vz vss vss sg13_lv_nmos w=2u l=0.5u

* SATURATING TRANSCONDUCTOR AND INTEGRATOR
XMTA pm gp st vss sg13_lv_nmos w=8u l=0.3u
XMTB ci gn st vss sg13_lv_nmos w=8u l=0.3u
XMTT st ib vss vss sg13_lv_nmos w=3u l=1u
XMPA pm pm vdd vdd sg13_lv_pmos w=2u l=1u
XMPB ci pm vdd vdd sg13_lv_pmos w=2u l=1u
XCI ci vss cap_cmim w=40u l=40u

* BASELINE REFERENCE
XMRS vr pb vdd vdd sg13_lv_pmos w=5u l=0.5u
XRR vr vrd vss rppd w=0.5u l=56u
XMRD vrd vrd vss vss sg13_lv_nmos w=7.5u l=0.5u
XCR vr vss cap_cmim w=20u l=20u

* FEEDBACK PAIR
XMF1 outp ci sf vss sg13_lv_nmos w=7.5u l=0.5u
XMF2 outn vr sf vss sg13_lv_nmos w=7.5u l=0.5u
XMFT sf ib vss vss sg13_lv_nmos w=6u l=1u

.ends restorer
