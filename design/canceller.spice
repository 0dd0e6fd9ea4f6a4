.subckt canceller inp inn outp outn trim0 trim1 trim2 ib vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=6u l=1u
XMB1 pb ib vss vss sg13_lv_nmos w=6u l=1u
XMP0 pb pb vdd vdd sg13_lv_pmos w=10u l=1u
XCPB pb vdd cap_cmim w=40u l=40u                  ; holds pb on vdd above 1 MHz

* INPUT FOLLOWERS
XMFP vdd inp fp vss sg13_lv_nmos w=16u l=0.3u ng=2
XMFN vdd inn fn vss sg13_lv_nmos w=16u l=0.3u ng=2
XMSP fp ib vss vss sg13_lv_nmos w=120u l=1u ng=12
XMSN fn ib vss vss sg13_lv_nmos w=120u l=1u ng=12

* TRIM DECODE
XI0P t0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI0N t0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1P t1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI1N t1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI2P t2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N t2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* Switched segments sit next to the low-impedance ends (follower output for R1, vss for R2),
* widest switch outermost, because switch capacitance on a node that an open segment
* isolates from that end bends the response between the zero and the pole.
* NETWORK, P SIDE
XR1P1 fp r1pa vss rhigh w=0.5u l=1.3384u
XS1P1 fp t0b r1pa vss sg13_lv_nmos w=56u l=0.13u ng=9
XR1P2A r1pa r1pa2 vss rhigh w=0.5u l=1.3384u
XR1P2B r1pa2 r1pb vss rhigh w=0.5u l=1.3384u
XS1P2 r1pa t1b r1pb vss sg13_lv_nmos w=28u l=0.13u ng=5
XR1P4A r1pb r1pb1 vss rhigh w=0.5u l=1.3384u
XR1P4B r1pb1 r1pb2 vss rhigh w=0.5u l=1.3384u
XR1P4C r1pb2 r1pb3 vss rhigh w=0.5u l=1.3384u
XR1P4D r1pb3 r1pc vss rhigh w=0.5u l=1.3384u
XS1P4 r1pb t2b r1pc vss sg13_lv_nmos w=14u l=0.13u ng=2
XR1PF r1pc np vss rhigh w=0.5u l=20.036u
XC1P fp np cap_cmim w=36.48u l=36.48u
XR2PF np r2pa vss rhigh w=0.886u l=21.703u
XR2P4A r2pa r2pa1 vss rhigh w=0.886u l=1.4498u
XR2P4B r2pa1 r2pa2 vss rhigh w=0.886u l=1.4498u
XR2P4C r2pa2 r2pa3 vss rhigh w=0.886u l=1.4498u
XR2P4D r2pa3 r2pb vss rhigh w=0.886u l=1.4498u
XS2P4 r2pa t2b r2pb vss sg13_lv_nmos w=10u l=0.13u ng=2
XR2P2A r2pb r2pb2 vss rhigh w=0.886u l=1.4498u
XR2P2B r2pb2 r2pc vss rhigh w=0.886u l=1.4498u
XS2P2 r2pb t1b r2pc vss sg13_lv_nmos w=20u l=0.13u ng=3
XR2P1 r2pc vss vss rhigh w=0.886u l=1.4498u
XS2P1 r2pc t0b vss vss sg13_lv_nmos w=40u l=0.13u ng=7

* NETWORK, N SIDE
XR1N1 fn r1na vss rhigh w=0.5u l=1.3384u
XS1N1 fn t0b r1na vss sg13_lv_nmos w=56u l=0.13u ng=9
XR1N2A r1na r1na2 vss rhigh w=0.5u l=1.3384u
XR1N2B r1na2 r1nb vss rhigh w=0.5u l=1.3384u
XS1N2 r1na t1b r1nb vss sg13_lv_nmos w=28u l=0.13u ng=5
XR1N4A r1nb r1nb1 vss rhigh w=0.5u l=1.3384u
XR1N4B r1nb1 r1nb2 vss rhigh w=0.5u l=1.3384u
XR1N4C r1nb2 r1nb3 vss rhigh w=0.5u l=1.3384u
XR1N4D r1nb3 r1nc vss rhigh w=0.5u l=1.3384u
XS1N4 r1nb t2b r1nc vss sg13_lv_nmos w=14u l=0.13u ng=2
XR1NF r1nc nn vss rhigh w=0.5u l=20.036u
XC1N fn nn cap_cmim w=36.48u l=36.48u
XR2NF nn r2na vss rhigh w=0.886u l=21.703u
XR2N4A r2na r2na1 vss rhigh w=0.886u l=1.4498u
XR2N4B r2na1 r2na2 vss rhigh w=0.886u l=1.4498u
XR2N4C r2na2 r2na3 vss rhigh w=0.886u l=1.4498u
XR2N4D r2na3 r2nb vss rhigh w=0.886u l=1.4498u
XS2N4 r2na t2b r2nb vss sg13_lv_nmos w=10u l=0.13u ng=2
XR2N2A r2nb r2nb2 vss rhigh w=0.886u l=1.4498u
XR2N2B r2nb2 r2nc vss rhigh w=0.886u l=1.4498u
XS2N2 r2nb t1b r2nc vss sg13_lv_nmos w=20u l=0.13u ng=3
XR2N1 r2nc vss vss rhigh w=0.886u l=1.4498u
XS2N1 r2nc t0b vss vss sg13_lv_nmos w=40u l=0.13u ng=7

* PMOS PAIR
XMT tail pc vdd vdd sg13_lv_pmos w=120u l=0.6u ng=12
XM1 outn np tail nw sg13_lv_pmos w=13u l=0.13u ng=4
XM2 outp nn tail nw sg13_lv_pmos w=13u l=0.13u ng=4
* The pair's well sits on vdd through an RC filter (about 600 kHz). With the well on vdd itself,
* the body effect of the two mismatched devices turned supply ripple into a differential output.
XRNW vdd nw vss rhigh w=0.5u l=50u
XCNW nw vss cap_cmim w=36u l=36u
* Cross-coupled caps cancel the pair input capacitance, which would otherwise add to C1 in
* the network pole.
XCNP outp np cap_cmim w=3.35u l=3.35u
XCNN outn nn cap_cmim w=3.35u l=3.35u
XRLP outp vss vss rppd w=1u l=21.9u
XRLN outn vss vss rppd w=1u l=21.9u
XCLP outp vss cap_cmim w=16.8u l=16.8u
XCLN outn vss cap_cmim w=16.8u l=16.8u

* CMFB
XRSP outp cm vss rppd w=1u l=150u
XRSN outn cm vss rppd w=1u l=150u
Vprobe_cmfb cm cmx 0 ac 0
Iprobe_cmfb cm vss 0 ac 0
XMCT ctail pb vdd vdd sg13_lv_pmos w=24u l=1u ng=2
XMCC dc cmx ctail ctail sg13_lv_pmos w=24u l=0.5u ng=2
XMCR dr vref ctail ctail sg13_lv_pmos w=24u l=0.5u ng=2
XMDC dc dc vss vss sg13_lv_nmos w=4u l=0.5u
XMDR dr dr vss vss sg13_lv_nmos w=4u l=0.5u
XMDM pc dc vss vss sg13_lv_nmos w=4u l=0.5u
XMPC pc pc vdd vdd sg13_lv_pmos w=12u l=0.6u ng=2
XCPC pc vdd cap_cmim w=50u l=50u                  ; dominant pole of the CMFB loop
XMRF vref pb vdd vdd sg13_lv_pmos w=10u l=1u
XRRF vref vss vss rppd w=1u l=96u
XCRF vref vss cap_cmim w=10u l=10u

.ends canceller
