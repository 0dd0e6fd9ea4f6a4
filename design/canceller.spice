.subckt canceller inp inn outp outn trim0 trim1 trim2 ib vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=6u l=1u                 ; ib diode, same L as its sinks
XMB1 pb ib vss vss sg13_lv_nmos w=6u l=1u                 ; 1:1 copy of XMB0 into pb
XMP0 pb pb vdd vdd sg13_lv_pmos w=10u l=1u                ; pb diode, unit for XMRF and XMCT
XCPB pb vdd cap_cmim w=40u l=40u                          ; holds pb on vdd above 1 MHz

* INPUT FOLLOWERS
XMFP vdd inp fp vss sg13_lv_nmos w=48u l=0.3u ng=4        ; wide, so fp leaves the sink 100 mV at slow
XMFN vdd inn fn vss sg13_lv_nmos w=48u l=0.3u ng=4        ; matches XMFP
XMSP fp ib vss vss sg13_lv_nmos w=120u l=1u ng=12         ; ratio 20 to XMB0, about 240 uA
XMSN fn ib vss vss sg13_lv_nmos w=120u l=1u ng=12         ; matches XMSP

* TRIM DECODE
XI0P t0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; static trim0 inverter, minimum L
XI0N t0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; trim0 inverter, half the PMOS width
XI1P t1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; matches XI0P, trim1
XI1N t1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; matches XI0N, trim1
XI2P t2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; matches XI0P, trim2
XI2N t2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; matches XI0N, trim2

* Switched segments sit next to the low-impedance ends (follower output for R1, vss for R2),
* widest switch outermost, because switch capacitance on a node that an open segment
* isolates from that end bends the response between the zero and the pole.
* NETWORK, P SIDE
XR1P1 fp r1pa vss rhigh w=0.5u l=1.34u                    ; R1 bit 0 unit, 4.654 kohm (0.0571 R)
XS1P1 fp t0b r1pa vss sg13_lv_nmos w=67.5u l=0.13u ng=9   ; bit 0 bypass, widest, outermost at fp
XR1P2A r1pa r1pa2 vss rhigh w=0.5u l=1.34u                ; R1 bit 1 unit, matches XR1P1
XR1P2B r1pa2 r1pb vss rhigh w=0.5u l=1.34u                ; R1 bit 1 unit, matches XR1P1
XS1P2 r1pa t1b r1pb vss sg13_lv_nmos w=33.5u l=0.13u ng=5 ; bit 1 bypass, 1/2 XS1P1 for 2 units
XR1P4A r1pb r1pb1 vss rhigh w=0.5u l=1.34u                ; R1 bit 2 unit, matches XR1P1
XR1P4B r1pb1 r1pb2 vss rhigh w=0.5u l=1.34u               ; R1 bit 2 unit, matches XR1P1
XR1P4C r1pb2 r1pb3 vss rhigh w=0.5u l=1.34u               ; R1 bit 2 unit, matches XR1P1
XR1P4D r1pb3 r1pc vss rhigh w=0.5u l=1.34u                ; R1 bit 2 unit, matches XR1P1
XS1P4 r1pb t2b r1pc vss sg13_lv_nmos w=15u l=0.13u ng=2   ; bit 2 bypass, 1/4 XS1P1 for 4 units
XR1PF r1pc np vss rhigh w=0.5u l=20.04u                   ; R1 fixed part, 0.8 R = 65.2 kohm
XC1P fp np cap_cmim w=36.48u l=36.48u                     ; C1 2.00 pF, 167.9 ns zero, code 4
XR2PF np r2pa vss rhigh w=0.89u l=21.8u                   ; R2 fixed 36.8 kohm, contact share as R1
XR2P4A r2pa r2pa1 vss rhigh w=0.89u l=1.46u               ; R2 bit 2 unit, 2.627 kohm (0.0571 R)
XR2P4B r2pa1 r2pa2 vss rhigh w=0.89u l=1.46u              ; R2 bit 2 unit, matches XR2P4A
XR2P4C r2pa2 r2pa3 vss rhigh w=0.89u l=1.46u              ; R2 bit 2 unit, matches XR2P4A
XR2P4D r2pa3 r2pb vss rhigh w=0.89u l=1.46u               ; R2 bit 2 unit, matches XR2P4A
XS2P4 r2pa t2b r2pb vss sg13_lv_nmos w=10u l=0.13u ng=2   ; bit 2 bypass, 1/4 XS2P1 for 4 units
XR2P2A r2pb r2pb2 vss rhigh w=0.89u l=1.46u               ; R2 bit 1 unit, matches XR2P4A
XR2P2B r2pb2 r2pc vss rhigh w=0.89u l=1.46u               ; R2 bit 1 unit, matches XR2P4A
XS2P2 r2pb t1b r2pc vss sg13_lv_nmos w=20u l=0.13u ng=3   ; bit 1 bypass, 1/2 XS2P1 for 2 units
XR2P1 r2pc vss vss rhigh w=0.89u l=1.46u                  ; R2 bit 0 unit, matches XR2P4A
XS2P1 r2pc t0b vss vss sg13_lv_nmos w=40u l=0.13u ng=7    ; bit 0 bypass, widest, outermost at vss

* NETWORK, N SIDE
XR1N1 fn r1na vss rhigh w=0.5u l=1.34u                    ; matches XR1P1
XS1N1 fn t0b r1na vss sg13_lv_nmos w=67.5u l=0.13u ng=9     ; matches XS1P1
XR1N2A r1na r1na2 vss rhigh w=0.5u l=1.34u                ; matches XR1P2A
XR1N2B r1na2 r1nb vss rhigh w=0.5u l=1.34u                ; matches XR1P2B
XS1N2 r1na t1b r1nb vss sg13_lv_nmos w=33.5u l=0.13u ng=5   ; matches XS1P2
XR1N4A r1nb r1nb1 vss rhigh w=0.5u l=1.34u                ; matches XR1P4A
XR1N4B r1nb1 r1nb2 vss rhigh w=0.5u l=1.34u               ; matches XR1P4B
XR1N4C r1nb2 r1nb3 vss rhigh w=0.5u l=1.34u               ; matches XR1P4C
XR1N4D r1nb3 r1nc vss rhigh w=0.5u l=1.34u                ; matches XR1P4D
XS1N4 r1nb t2b r1nc vss sg13_lv_nmos w=15u l=0.13u ng=2     ; matches XS1P4
XR1NF r1nc nn vss rhigh w=0.5u l=20.04u                   ; matches XR1PF
XC1N fn nn cap_cmim w=36.48u l=36.48u                     ; matches XC1P
XR2NF nn r2na vss rhigh w=0.89u l=21.8u                   ; matches XR2PF
XR2N4A r2na r2na1 vss rhigh w=0.89u l=1.46u               ; matches XR2P4A
XR2N4B r2na1 r2na2 vss rhigh w=0.89u l=1.46u              ; matches XR2P4B
XR2N4C r2na2 r2na3 vss rhigh w=0.89u l=1.46u              ; matches XR2P4C
XR2N4D r2na3 r2nb vss rhigh w=0.89u l=1.46u               ; matches XR2P4D
XS2N4 r2na t2b r2nb vss sg13_lv_nmos w=10u l=0.13u ng=2   ; matches XS2P4
XR2N2A r2nb r2nb2 vss rhigh w=0.89u l=1.46u               ; matches XR2P2A
XR2N2B r2nb2 r2nc vss rhigh w=0.89u l=1.46u               ; matches XR2P2B
XS2N2 r2nb t1b r2nc vss sg13_lv_nmos w=20u l=0.13u ng=3   ; matches XS2P2
XR2N1 r2nc vss vss rhigh w=0.89u l=1.46u                  ; matches XR2P1
XS2N1 r2nc t0b vss vss sg13_lv_nmos w=40u l=0.13u ng=7    ; matches XS2P1

* PMOS PAIR
XMT tail pc vdd vdd sg13_lv_pmos w=120u l=0.6u ng=12      ; 120 uA tail, long for low gds
XM1 outn np tail nw sg13_lv_pmos w=20u l=0.13u ng=6       ; gain 3.0 into 5.8 kohm, low V_DSsat
XM2 outp nn tail nw sg13_lv_pmos w=20u l=0.13u ng=6       ; matches XM1
* The pair's well sits on vdd through an RC filter (about 500 kHz). With the well on vdd itself,
* the body effect of the two mismatched devices turned supply ripple into a differential output.
XRNW vdd nw vss rhigh w=0.5u l=50u                        ; well RC, low R for OP convergence
XCNW nw vss cap_cmim w=36u l=36u                          ; 1.9 pF, well RC with XRNW
* Cross-coupled caps cancel the pair input capacitance, which would otherwise add to C1 in
* the network pole.
XCNP outp np cap_cmim w=4.15u l=4.15u                     ; 26 fF cancels C_in
XCNN outn nn cap_cmim w=4.15u l=4.15u                     ; matches XCNP
XRLP outp vss vss rppd w=1u l=21.9u                       ; 5.8 kohm, gain 3.0, CM 0.35 V
XRLN outn vss vss rppd w=1u l=21.9u                       ; matches XRLP
XCLP outp vss cap_cmim w=16.4u l=16.4u                    ; 0.41 pF, pair pole 2.28 ns with the pair drains
XCLN outn vss cap_cmim w=16.4u l=16.4u                    ; matches XCLP

* CMFB
XRSP outp cm vss rppd w=1u l=150u                         ; 40 kohm CM sense, about 7x R_L
XRSN outn cm vss rppd w=1u l=150u                         ; matches XRSP
XMCT ctail pb vdd vdd sg13_lv_pmos w=24u l=1u ng=2        ; CMFB tail, ratio 2.4 to XMP0
XMCC dc cm ctail ctail sg13_lv_pmos w=24u l=0.5u ng=2    ; CMFB input, own well for tail margin
XMCR dr vref ctail ctail sg13_lv_pmos w=24u l=0.5u ng=2   ; matches XMCC, vref side
XMDC dc dc vss vss sg13_lv_nmos w=6u l=0.5u               ; CMFB diode, 1:1 with XMDM
XMDR dr dr vss vss sg13_lv_nmos w=6u l=0.5u               ; matches XMDC, balances the pair
XMDM pc dc vss vss sg13_lv_nmos w=6u l=0.5u               ; 1:1 copy of XMDC into pc
XMPC pc pc vdd vdd sg13_lv_pmos w=12u l=0.6u ng=2         ; pc diode, 1/10 of XMT, same L
XCPC pc vdd cap_cmim w=70u l=70u                          ; CMFB dominant pole, pc on vdd at 22 MHz
XMRF vref pb vdd vdd sg13_lv_pmos w=10u l=1u              ; vref current, 1:1 with XMP0
XRRF vref vss vss rppd w=1u l=62u                         ; 16 kohm, vref 0.19 V for pair margin at ffhot_low
XCRF vref vss cap_cmim w=60u l=60u                        ; 5.4 pF, vref pole 1.2 MHz, below the CMFB band

.ends canceller
