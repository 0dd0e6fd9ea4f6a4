.subckt preamp in out ib vdd vss

* BIAS
* The mirrors are large and the PMOS diodes run at 40 uA, because a mismatch between the halves'
* currents moves their supply pickup apart, and the pair rejects the supply only as well as the halves match.
XMib ib ib vss vss sg13_lv_nmos w=16u l=8u ng=2           ; 10 uA diode, large for matching
XMnp bp ib vss vss sg13_lv_nmos w=64u l=8u ng=8           ; mirror ratio 4, 40 uA into XMpd
XMnc cp ib vss vss sg13_lv_nmos w=64u l=8u ng=8           ; mirror ratio 4, 40 uA into XMpc
XMpd bp bp vdd vdd sg13_lv_pmos w=37.6u l=0.5u ng=4       ; 40 uA diode for MP1, ratio 42.6
XMpc pc pc vdd vdd sg13_lv_pmos w=18.8u l=0.5u ng=2       ; 40 uA diode for MP2, half XMpd
XRc pc cp vdd rppd w=2u l=51u                             ; 0.27 V shift, sets MP1 V_DS

* CASCODE GATE
XMpv vc bpf vdd vdd sg13_lv_pmos w=9.4u l=0.5u ng=1       ; 1/4 of XMpd, 10 uA to vc
XRvc vc vcr vss rppd w=0.5u l=44u                         ; 0.24 V shift, sets M0 V_DS
XMvca vcr vcr vm vss sg13_lv_nmos w=3.75u l=0.5u ng=2     ; with XMvcb, 1 um long like Mc
XMvcb vm vcr vss vss sg13_lv_nmos w=3.75u l=0.5u ng=2     ; same as XMvca, series stack
XCvc vc vss cap_cmim w=115u l=115u                        ; 19.9 pF, holds Mc gate to vss

* GATE FILTERS
* The load gates must follow vdd to a few parts in 10^4. MP1 has about 23 mS, so every 0.1% by which
* bpf lags vdd drives 23 uA/V into the drain. The caps to vdd are sized against the gate-drain overlaps.
XRib ib ibf vss rhigh w=0.5u l=70u                        ; 227 kohm, 137 ns with XCib
XCib ibf vss cap_cmim w=20u l=20u                         ; 0.6 pF, filters ib for Msg
XRbp bp bpf vss rhigh w=0.5u l=70u                        ; 227 kohm, 4.9 us with XCbp
XCbp bpf vdd cap_cmim w=120u l=120u                       ; 21.6 pF, bpf lags vdd 0.11%
XRcp cp cpf vss rhigh w=0.5u l=70u                        ; 227 kohm, 8.7 us with XCcp
XCcp cpf vdd cap_cmim w=160u l=160u                       ; 38.4 pF, cpf lags vdd 0.52%

* GAIN STAGE
* MP2 is kept narrow, since its drain overlap and junction are the capacitance from vdd into the
* drain. MP1 is wide to give back the headroom that costs.
XM0 x in vss vss sg13_lv_nmos w=300u l=0.5u ng=32         ; input, W0/W1 32 for A 48
XMc d vc x vss sg13_lv_nmos w=400u l=1u ng=32             ; cascode, 32 fingers like M0
XMP1 s1 bpf vdd vdd sg13_lv_pmos w=1600u l=0.5u ng=160    ; ratio 42.6 to XMpd, wide for headroom
XMP2 d cpf s1 s1 sg13_lv_pmos w=400u l=0.3u ng=40         ; narrow, less vdd capacitance into d
XCd d vss cap_cmim w=16u l=16u                            ; 387 fF, holds Zin at 100 MHz

* DIODE LOAD
* M1 is four M0 fingers, two in series and two in parallel, for the same W/L with four times the area.
XM1a x1 fm m1 vss sg13_lv_nmos w=18.75u l=0.5u ng=2       ; two M0 fingers, same current density
XM1b m1 fm vss vss sg13_lv_nmos w=18.75u l=0.5u ng=2      ; two M0 fingers, triode by design
XM1c d vc x1 vss sg13_lv_nmos w=12.5u l=1u ng=1           ; one Mc finger, cascode of M1

* FEEDBACK
* The sink at the tap lifts the drain by Is*Rf/3, the headroom of the cascode.
XRfa d fm vss rppd w=2u l=23.9u                          ; Rf/3 above tap, 0.17 V lift
XRfb1 fm f1 vss rppd w=2u l=23.9u                         ; matches XRfa, tap at one third
XRfb2 f1 in vss rppd w=2u l=23.9u                         ; matches XRfa, 9.4 kohm in total
XCf d in cap_cmim w=12.4u l=12.4u                        ; 233 fF, 2.2 ns with Rf
XMsg fm ibf vss vss sg13_lv_nmos w=80u l=8u ng=8          ; mirror ratio 5, 50 uA tap sink

* OUTPUT FOLLOWER
* MFc holds the follower's drain on a low-passed copy of vdd (about 30 kHz), so neither the follower's
* output conductance nor its gate-drain overlap sees the supply. Its gate draws no current.
XRq vdd vq vss rhigh w=0.5u l=300u                        ; low-passes vdd to vq with XCq
XCq vq vss cap_cmim w=60u l=60u                           ; 5.4 pF, vq filter with XRq
XMFc vdd vq fd vss sg13_lv_nmos w=40u l=0.5u ng=4         ; cascode of MF, same size
XMF fd d out vss sg13_lv_nmos w=40u l=0.5u ng=4           ; follower, 0.2 mA into XRF
XRF out vss vss rppd w=1u l=3u                            ; about 850 ohm, 0.2 mA pull-down
.ends preamp
