.subckt preamp in out ib vdd vss

* BIAS
* The mirrors are large and the PMOS diodes run at 40 uA, because a mismatch between the halves'
* currents moves their supply pickup apart, and the pair rejects the supply only as well as the halves match.
XMib ib ib vss vss sg13_lv_nmos w=16u l=8u ng=2
XMnp bp ib vss vss sg13_lv_nmos w=64u l=8u ng=8
XMnc cp ib vss vss sg13_lv_nmos w=64u l=8u ng=8
XMpd bp bp vdd vdd sg13_lv_pmos w=37.6u l=0.5u ng=4
XMpc pc pc vdd vdd sg13_lv_pmos w=18.8u l=0.5u ng=2
XRc pc cp vdd rppd w=2u l=51u

* CASCODE GATE
XMpv vc bpf vdd vdd sg13_lv_pmos w=9.4u l=0.5u ng=1
XRvc vc vcr vss rppd w=0.5u l=44u
XMvca vcr vcr vm vss sg13_lv_nmos w=3.75u l=0.5u ng=2
XMvcb vm vcr vss vss sg13_lv_nmos w=3.75u l=0.5u ng=2
XCvc vc vss cap_cmim w=115u l=115u

* GATE FILTERS
* The load gates must follow vdd to a few parts in 10^4. MP1 has about 23 mS, so every 0.1% by which
* bpf lags vdd drives 23 uA/V into the drain. The caps to vdd are sized against the gate-drain overlaps.
XRib ib ibf vss rhigh w=0.5u l=70u
XCib ibf vss cap_cmim w=20u l=20u
XRbp bp bpf vss rhigh w=0.5u l=70u
XCbp bpf vdd cap_cmim w=120u l=120u
XRcp cp cpf vss rhigh w=0.5u l=70u
XCcp cpf vdd cap_cmim w=160u l=160u

* GAIN STAGE
* MP2 is kept narrow, since its drain overlap and junction are the capacitance from vdd into the
* drain. MP1 is wide to give back the headroom that costs.
XM0 x in vss vss sg13_lv_nmos w=300u l=0.5u ng=32
XMc d vc x vss sg13_lv_nmos w=400u l=1u ng=32
XMP1 s1 bpf vdd vdd sg13_lv_pmos w=1600u l=0.5u ng=160
XMP2 d cpf s1 s1 sg13_lv_pmos w=400u l=0.3u ng=40
XCd d vss cap_cmim w=16u l=16u

* DIODE LOAD
* M1 is four M0 fingers, two in series and two in parallel, for the same W/L with four times the area.
XM1a x1 fm m1 vss sg13_lv_nmos w=18.75u l=0.5u ng=2
XM1b m1 fm vss vss sg13_lv_nmos w=18.75u l=0.5u ng=2
XM1c d vc x1 vss sg13_lv_nmos w=12.5u l=1u ng=1

* FEEDBACK
* The sink at the tap lifts the drain by Is*Rf/3, the headroom of the cascode.
Vprobe_fb fb d 0
Iprobe_fb fb vss 0
XRfa fb fm vss rppd w=2u l=23.9u
XRfb1 fm f1 vss rppd w=2u l=23.9u
XRfb2 f1 in vss rppd w=2u l=23.9u
XCf fb in cap_cmim w=12.4u l=12.4u
XMsg fm ibf vss vss sg13_lv_nmos w=80u l=8u ng=8

* OUTPUT FOLLOWER
* MFc holds the follower's drain on a low-passed copy of vdd (about 40 kHz), so neither the follower's
* output conductance nor its gate-drain overlap sees the supply. Its gate draws no current.
XRq vdd vq vss rhigh w=0.5u l=300u
XCq vq vss cap_cmim w=60u l=60u
XMFc vdd vq fd vss sg13_lv_nmos w=40u l=0.5u ng=4
XMF fd d out vss sg13_lv_nmos w=40u l=0.5u ng=4
XRF out vss vss rppd w=1u l=3u
.ends preamp
