.subckt integrator_b inp inn outp outn ib vdd vss

* BIAS
* The pin sits one rppd drop above the diode and biases the cascode under pf. The cap keeps the
* bias line's high-frequency ripple off that gate.
XCib ib vss cap_cmim w=30u l=30u                          ; 1.35 pF, keeps ripple off XMbc gate
XRb ib ibg vss rppd w=1u l=112u                           ; one rppd drop, sets XMbc gate
XMb ibg ibg vss vss sg13_lv_nmos w=6u l=1u                ; 6 um, matches every mirror finger
XMbc pf ib pfc vss sg13_lv_nmos w=6u l=1u                 ; cascodes the pf feed, unit finger
XMbp pfc ibg vss vss sg13_lv_nmos w=6u l=1u               ; 1:1 with XMb, feeds pf
XMpf pf pf vdd vdd sg13_lv_pmos w=12.8u l=2u              ; narrowed so mirrors keep their currents
* Both load gates must follow vdd above 10 MHz, where the load Cgd to the outputs would hold them back.
XCpf pf vdd cap_cmim w=70u l=70u                          ; pf follows vdd above 10 MHz
XCpc pc vdd cap_cmim w=20u l=20u                          ; 0.6 pF, for CMFB phase margin

* PAIR
XM1 outn inp sp vss sg13_lv_nmos w=60u l=0.5u ng=6        ; L = 0.5 um keeps integrator_a pole
XM2 outp inn sn vss sg13_lv_nmos w=60u l=0.5u ng=6        ; matches XM1
* The pair's gds couples the source and output nodes, so the two poles cannot come closer than a
* ratio of about 2.6. Rs, Cs, R_L and C_L sit on that limit at a pole sum of 3.3 ns (2.48 and 0.85 ns).
XRs sp sn vss rppd w=2u l=42.22u                          ; Rs, DC gain 0.727 with R_L
XCs sp sn cap_cmim w=49.97u l=49.97u                      ; Cs, 13.37 ns zero with XRs
XMt1 sp ibg vss vss sg13_lv_nmos w=192u l=1u ng=32        ; 32 x XMb, 320 uA per side
XMt2 sn ibg vss vss sg13_lv_nmos w=192u l=1u ng=32        ; matches XMt1

* LOADS
* Not cascoded, because at 1.08 V a cascode would leave under 100 mV per device above a 0.75 V output.
XMlfp outp pf vdd vdd sg13_lv_pmos w=288u l=2u ng=18      ; 22.5 x XMpf, about 2/3 of tail
XMlfn outn pf vdd vdd sg13_lv_pmos w=288u l=2u ng=18      ; matches XMlfp
XMlcp outp pc vdd vdd sg13_lv_pmos w=208u l=2u ng=13      ; CMFB-controlled rest, fingers as XMlfp
XMlcn outn pc vdd vdd sg13_lv_pmos w=208u l=2u ng=13      ; matches XMlcp
XRLp outp tap vss rppd w=2u l=14.08u                      ; R_L 1.89 kohm, output pole with XCLp
XRLn outn tap vss rppd w=2u l=14.08u                      ; matches XRLp
XCLp outp vss cap_cmim w=17.62u l=17.62u                  ; 0.85 ns output pole with R_L
XCLn outn vss cap_cmim w=17.62u l=17.62u                  ; matches XCLp

* Load centre tap to vss, so the output CM sees the load resistors above about 10 MHz.
XCt tap vss cap_cmim w=130u l=130u                        ; 25 pF, 8 MHz corner, CMFB phase margin

* CMFB
* The reference is one V_GS plus a mirrored ib in rppd. ib x rppd alone moved the CM from 0.59 to
* 1.04 V in the channel, because the bias generator's current is not constant over corners.
XMvr vref pf vdd vdd sg13_lv_pmos w=16u l=2u              ; 1.25 x XMpf current into XRvr
XRvr vref vrd vss rppd w=1u l=76u                         ; vref cut 25 mV for CMFB pair margin
XMvrd vrd vrd vss vss sg13_lv_nmos w=1.5u l=0.5u          ; one V_GS under vref, L as XMcb
XCvr vref vss cap_cmim w=40u l=40u                        ; 2.4 pF, filters vref
* The CM is sensed on its own resistors, because the load tap is filtered by XCt.
XRsp outp cm vss rppd w=1u l=150u                         ; 39 kohm CM sense, 21 x R_L
XRsn outn cm vss rppd w=1u l=150u                         ; matches XRsp
XMca da cm st vss sg13_lv_nmos w=3.5u l=0.5u             ; 3.5 um for CMFB phase margin
XMcb pc vref st vss sg13_lv_nmos w=3.5u l=0.5u            ; matches XMca
XMct st ibg vss vss sg13_lv_nmos w=24u l=1u ng=4          ; 4 x XMb, 40 uA CMFB tail
XMda da da vdd vdd sg13_lv_pmos w=32u l=2u ng=2           ; matches XMdb
XMdb pc pc vdd vdd sg13_lv_pmos w=32u l=2u ng=2           ; mirror 1:6.5 to XMlcp/XMlcn, L as loads
.ends integrator_b
