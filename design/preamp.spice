.subckt preamp in out ib vdd vss

* BIAS
XMib ib ib vss vss sg13_lv_nmos w=8u l=4u ng=1
XMnp bp ib vss vss sg13_lv_nmos w=8u l=4u ng=1
XMnc cp ib vss vss sg13_lv_nmos w=8u l=4u ng=1
XMpd bp bp vdd vdd sg13_lv_pmos w=4.7u l=0.5u ng=1
XMpc pc pc vdd vdd sg13_lv_pmos w=4.7u l=0.5u ng=1
XRc pc cp vdd rppd w=0.5u l=47u

* CASCODE GATE
XMpv vc bpf vdd vdd sg13_lv_pmos w=4.7u l=0.5u ng=1
XRvc vc vcr vss rppd w=0.5u l=44u
XMvc vcr vcr vss vss sg13_lv_nmos w=1.875u l=0.5u ng=1
XCvc vc vss cap_cmim w=115u l=115u

* GATE FILTERS
* The cascode gates take 20 pF each because their Cgd divides the drain swing onto them, and every
* percent that reaches x or s1 costs about 3% of A.
XRib ib ibf vss rhigh w=0.5u l=70u
XCib ibf vss cap_cmim w=20u l=20u
XRbp bp bpf vss rhigh w=0.5u l=70u
XCbp bpf vdd cap_cmim w=60u l=60u
XRcp cp cpf vss rhigh w=0.5u l=70u
XCcp cpf vdd cap_cmim w=115u l=115u

* GAIN STAGE
* MP2 sits in its own n-well tied to s1, so its drain junction does not couple vdd into the drain.
XM0 x in vss vss sg13_lv_nmos w=300u l=0.5u ng=32
XMc d vc x vss sg13_lv_nmos w=400u l=1u ng=32
XMP1 s1 bpf vdd vdd sg13_lv_pmos w=800u l=0.5u ng=80
XMP2 d cpf s1 s1 sg13_lv_pmos w=800u l=0.3u ng=80
XCd d vss cap_cmim w=14.5u l=14.5u

* DIODE LOAD
* The gate of M1 sits on the tap of Rf, which carries no DC current towards in, so M1 has the
* V_GS and density of M0 and sees two thirds of the drain swing (A = 1.5 W0/W1).
XM1 x1 fm vss vss sg13_lv_nmos w=9.375u l=0.5u ng=1
XM1c d vc x1 vss sg13_lv_nmos w=12.5u l=1u ng=1

* FEEDBACK
* The sink at the tap lifts the drain by Is*Rf/3, the headroom of the cascode.
Vprobe_fb fb d 0
Iprobe_fb fb vss 0
XRfa fb fm vss rppd w=2u l=23.9u
XRfb1 fm f1 vss rppd w=2u l=23.9u
XRfb2 f1 in vss rppd w=2u l=23.9u
XCf fb in cap_cmim w=12.4u l=12.4u
XMsg fm ibf vss vss sg13_lv_nmos w=40u l=4u ng=4

* OUTPUT FOLLOWER
* An NMOS follower with an rppd pull-down, not a current source: its output sits only 0.1 to 0.2 V
* above vss over the corners, and integrator_a AC-couples it, so the level costs nothing.
XMF vdd d out vss sg13_lv_nmos w=40u l=0.5u ng=4
XRF out vss vss rppd w=1u l=3u
.ends preamp
