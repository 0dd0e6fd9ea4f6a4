.subckt bias ib_sig ib_dum ib_inta ib_intb ib_canc ib_rest vdd vss

* CORE
XMn1 vn vn vss vss sg13_lv_nmos w=4u l=2u                 ; unit, long for r_o and matching
XMn2 nd vn ns vss sg13_lv_nmos w=16u l=2u                 ; K = 4, sets I = f(1/R^2)
XRs ns vss vss rppd w=1u l=46u                            ; rppd so gm tracks the blocks' rppd loads
XMp1 vn vp vdd vdd sg13_lv_pmos w=8u l=2u                 ; 1:1 with XMp2, closes the loop
XMp2 vp vp vdd vdd sg13_lv_pmos w=8u l=2u                 ; diode on the K branch
XCvp vdd vp cap_cmim w=50u l=50u                          ; holds vp to vdd at high frequency

* START-UP
* The pull-up is long and narrow so that its standing current stays under 1 uA. While vn is low the
* kick device pulls vp down and the core starts; once vn rises the kick is switched off.
XMs1 su vss vdd vdd sg13_lv_pmos w=0.5u l=20u             ; weak pull-up, under 1 uA
XMs2 su vn vss vss sg13_lv_nmos w=2u l=0.5u               ; overpowers XMs1 once vn rises
XMs3 vp su vss vss sg13_lv_nmos w=1u l=1u                 ; kick, a small pull on vp starts the loop

* OUTPUTS
XMo1 ib_sig vp vdd vdd sg13_lv_pmos w=8u l=2u             ; 1:1 with XMp2, 10 uA to preamp
XMo2 ib_dum vp vdd vdd sg13_lv_pmos w=8u l=2u             ; 1:1 with XMp2, 10 uA to dummy
XMo3 ib_inta vp vdd vdd sg13_lv_pmos w=8u l=2u            ; 1:1 with XMp2, 10 uA to integrator_a
XMo4 ib_intb vp vdd vdd sg13_lv_pmos w=8u l=2u            ; 1:1 with XMp2, 10 uA to integrator_b
XMo5 ib_canc vp vdd vdd sg13_lv_pmos w=8u l=2u            ; 1:1 with XMp2, 10 uA to canceller
XMo6 ib_rest vp vdd vdd sg13_lv_pmos w=8u l=2u            ; 1:1 with XMp2, 10 uA to restorer

* CORE CASCODE
* XMn2 alone has a gm/gds near 36 at L = 2 um, and its drain follows vdd through vp, so without the
* cascode vp tracked vdd only to -29 dB. The gate bias is one V_GS plus the core current in rppd, which
* keeps XMn2 and XMnc saturated at slow, typ and fast. At ffhot_low XMnc drops into triode and only
* the rejection there is lost.
XMnc vp vcn nd vss sg13_lv_nmos w=16u l=1u                ; cascode, width of XMn2
XMo7 vcn vp vdd vdd sg13_lv_pmos w=8u l=2u                ; 1:1 with XMp2, core current into XRc
XRc vcn vcd vss rppd w=1u l=145u                          ; XMn2, XMnc saturated except ffhot_low
XMcd vcd vcd vss vss sg13_lv_nmos w=8u l=1u               ; one V_GS under vcn, L as XMnc
XCvn vn vss cap_cmim w=30u l=30u                          ; holds vn above a few MHz
.ends bias
