.subckt preamp in out ib vdd vss

* BIAS
XMib ib ib vss vss sg13_lv_nmos w=8u l=4u ng=1
XMnp bp ib vss vss sg13_lv_nmos w=8u l=4u ng=1
XMnc cp ib vss vss sg13_lv_nmos w=8u l=4u ng=1
XMpd bp bp vdd vdd sg13_lv_pmos w=4.7u l=0.5u ng=1
XMpc pc pc vdd vdd sg13_lv_pmos w=4.7u l=0.5u ng=1
XRc pc cp vdd rppd w=0.5u l=55u

* CASCODE GATE
XMpv vc bpf vdd vdd sg13_lv_pmos w=4.7u l=0.5u ng=1
XRvc vc vcr vss rppd w=0.5u l=44u
XMvc vcr vcr vss vss sg13_lv_nmos w=1.875u l=0.5u ng=1
XCvc vc vss cap_cmim w=80u l=80u

* GATE FILTERS
XRib ib ibf vss rhigh w=0.5u l=70u
XCib ibf vss cap_cmim w=20u l=20u
XRbp bp bpf vss rhigh w=0.5u l=70u
XCbp bpf vdd cap_cmim w=60u l=60u
XRbf bp bff vss rhigh w=0.5u l=70u
XCbf bff vdd cap_cmim w=15u l=15u
XRcp cp cpf vss rhigh w=0.5u l=70u
XCcp cpf vdd cap_cmim w=80u l=80u

* GAIN STAGE
XM0 x in vss vss sg13_lv_nmos w=300u l=0.5u ng=32
XMc d vc x vss sg13_lv_nmos w=400u l=1u ng=32
XMP1 s1 bpf vdd vdd sg13_lv_pmos w=800u l=0.5u ng=80
XMP2 d cpf s1 vdd sg13_lv_pmos w=800u l=0.3u ng=80
XCd d vss cap_cmim w=23u l=23u

* DIODE LOAD
* Rm carries the same current as Rfa, so M1 sits one Rfa drop below the drain, at M0's gate level and density.
XRm d t1 vss rppd w=2u l=23.9u
XM1 x1 t1 vss vss sg13_lv_nmos w=9.375u l=0.5u ng=1
XM1c d vc x1 vss sg13_lv_nmos w=12.5u l=1u ng=1
XMsm t1 ibf vss vss sg13_lv_nmos w=43.2u l=4u ng=4

* FEEDBACK
* The sink at the middle of Rf lifts the drain by Is*Rf/2, which is the headroom of the cascode.
Vprobe_fb fb d 0
Iprobe_fb fb vss 0
XRfa fb fm vss rppd w=2u l=23.9u
XRfb fm in vss rppd w=2u l=23.9u
XCf fb in cap_cmim w=14.4u l=14.4u
XMsg fm ibf vss vss sg13_lv_nmos w=43.2u l=4u ng=4

* OUTPUT FOLLOWER
XMF vss t1 out out sg13_lv_pmos w=60u l=0.5u ng=6
XMFs out bff vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6
.ends preamp
