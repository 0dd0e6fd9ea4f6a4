.subckt integrator_b inp inn outp outn ib vdd vss

* BIAS
* The pin sits one rppd drop above the diode and biases the cascode under pf. The cap keeps the
* bias line's high-frequency ripple off that gate.
XCib ib vss cap_cmim w=30u l=30u
XRb ib ibg vss rppd w=1u l=112u
XMb ibg ibg vss vss sg13_lv_nmos w=6u l=1u
XMbc pf ib pfc vss sg13_lv_nmos w=6u l=1u
XMbp pfc ibg vss vss sg13_lv_nmos w=6u l=1u
XMpf pf pf vdd vdd sg13_lv_pmos w=12.8u l=2u
* Both load gates must follow vdd above 10 MHz, where the load Cgd to the outputs would hold them back.
XCpf pf vdd cap_cmim w=70u l=70u
XCpc pc vdd cap_cmim w=20u l=20u

* PAIR
XM1 outn inp sp vss sg13_lv_nmos w=60u l=0.5u ng=6
XM2 outp inn sn vss sg13_lv_nmos w=60u l=0.5u ng=6
XRs sp sn vss rppd w=2u l=32.64u
XCs sp sn cap_cmim w=54.5u l=54.5u
XMt1 sp ibg vss vss sg13_lv_nmos w=192u l=1u ng=32
XMt2 sn ibg vss vss sg13_lv_nmos w=192u l=1u ng=32

* LOADS
* Not cascoded, because at 1.08 V a cascode would leave under 100 mV per device above a 0.75 V output.
XMlfp outp pf vdd vdd sg13_lv_pmos w=288u l=2u ng=18
XMlfn outn pf vdd vdd sg13_lv_pmos w=288u l=2u ng=18
XMlcp outp pc vdd vdd sg13_lv_pmos w=208u l=2u ng=13
XMlcn outn pc vdd vdd sg13_lv_pmos w=208u l=2u ng=13
XRLp outp tap vss rppd w=2u l=11.94u
XRLn outn tap vss rppd w=2u l=11.94u
XCLp outp vss cap_cmim w=22.5u l=22.5u
XCLn outn vss cap_cmim w=22.5u l=22.5u

* Load centre tap to vss, so the output CM sees the load resistors above about 10 MHz.
XCt tap vss cap_cmim w=130u l=130u

* CMFB
* The reference is one V_GS plus a mirrored ib in rppd. ib x rppd alone moved the CM from 0.59 to
* 1.04 V in the channel, because the bias generator's current is not constant over corners.
XMvr vref pf vdd vdd sg13_lv_pmos w=16u l=2u
XRvr vref vrd vss rppd w=1u l=76u
XMvrd vrd vrd vss vss sg13_lv_nmos w=1.5u l=0.5u
XCvr vref vss cap_cmim w=40u l=40u
* The CM is sensed on its own resistors, because the load tap is filtered by XCt.
XRsp outp cm vss rppd w=1u l=150u
XRsn outn cm vss rppd w=1u l=150u
Vprobe_cmfb cm cmx 0
Iprobe_cmfb cm vss 0
XMca da cmx st vss sg13_lv_nmos w=3.5u l=0.5u
XMcb pc vref st vss sg13_lv_nmos w=3.5u l=0.5u
XMct st ibg vss vss sg13_lv_nmos w=24u l=1u ng=4
XMda da da vdd vdd sg13_lv_pmos w=32u l=2u ng=2
XMdb pc pc vdd vdd sg13_lv_pmos w=32u l=2u ng=2
.ends integrator_b
