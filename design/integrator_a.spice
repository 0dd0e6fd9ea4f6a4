.subckt integrator_a inp inn outp outn ib vdd vss

* BIAS
XMb ib ib vss vss sg13_lv_nmos w=6u l=1u
XMbp pf ib vss vss sg13_lv_nmos w=6u l=1u
XMpf pf pf vdd vdd sg13_lv_pmos w=8u l=1u

* INPUT COUPLING
XCcp inp gp cap_cmim w=45u l=45u
XCcn inn gn cap_cmim w=45u l=45u
XRbp gp vb vss rhigh w=0.5u l=1800u
XRbn gn vb vss rhigh w=0.5u l=1800u

* GATE BIAS
XMvb vb pf vdd vdd sg13_lv_pmos w=8u l=1u
XRvb vb vbd vss rppd w=1u l=115u
XMvd vbd vbd vss vss sg13_lv_nmos w=2u l=0.5u

* PAIR
XM1 outn gp sp vss sg13_lv_nmos w=60u l=0.5u ng=6
XM2 outp gn sn vss sg13_lv_nmos w=60u l=0.5u ng=6
XRs sp sn vss rppd w=4u l=8u
XMt1 sp ib vss vss sg13_lv_nmos w=192u l=1u ng=32
XMt2 sn ib vss vss sg13_lv_nmos w=192u l=1u ng=32

* LOADS
* Not cascoded, because at 1.08 V a cascode would leave under 100 mV per device above a 0.75 V output.
XMlfp outp pf vdd vdd sg13_lv_pmos w=144u l=1u ng=18
XMlfn outn pf vdd vdd sg13_lv_pmos w=144u l=1u ng=18
XMlcp outp pc vdd vdd sg13_lv_pmos w=104u l=1u ng=13
XMlcn outn pc vdd vdd sg13_lv_pmos w=104u l=1u ng=13
XRLp outp cm vss rppd w=2u l=27.7u
XRLn outn cm vss rppd w=2u l=27.7u
XCLp outp vss cap_cmim w=19.5u l=19.5u
XCLn outn vss cap_cmim w=19.5u l=19.5u

* CMFB
* The reference is one V_GS plus a mirrored ib in rppd. ib x rppd alone moved the CM from 0.59 to
* 1.04 V in the channel, because the bias generator's current is not constant over corners.
XMvr vref pf vdd vdd sg13_lv_pmos w=8u l=1u
XRvr vref vrd vss rppd w=1u l=92u
XMvrd vrd vrd vss vss sg13_lv_nmos w=1.5u l=0.5u
Vprobe_cmfb cm cmx 0
Iprobe_cmfb cm vss 0
XMca da cmx st vss sg13_lv_nmos w=3.5u l=0.5u
XMcb pc vref st vss sg13_lv_nmos w=3.5u l=0.5u
XMct st ib vss vss sg13_lv_nmos w=24u l=1u ng=4
XMda da da vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMdb pc pc vdd vdd sg13_lv_pmos w=16u l=1u ng=2
.ends integrator_a
