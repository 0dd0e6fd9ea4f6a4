integrator operating point

* SOURCE AND CHAIN
* The preamp outputs sit anywhere from 0.7 to 1.0 V; integrator_a is AC-coupled, so 0.85 V stands in.
Vsp src_p 0 dc 0.85
Vsn src_n 0 dc 0.85
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Iiba vdd iba 10u
Iibb vdd ibb 10u
Rsp src_p inp 300
Rsn src_n inn 300
Xa inp inn ap an iba vdd 0 integrator_a
XCwap ap 0 cparasitic c=20f
XCwan an 0 cparasitic c=20f
Xb ap an bp bn ibb vdd 0 integrator_b
XClbp bp 0 cparasitic c=50f
XClbn bn 0 cparasitic c=50f

* CM LEVELS AND DEVICE HEADROOM
* Each dev line gives ids, vds, vdss, gm and gds; headroom is |vds| - vdss.
.control
optran 1 1 1 0 1n 0
op
let supply_ma = -1000*i(vdd)
print supply_ma v(xa.gp) v(xa.vb) v(iba) v(ap) v(an) v(xa.vref) v(xb.sp) v(bp) v(bn) v(xb.vref)
echo "dev xa.XMb $&@n.xa.xmb.nsg13_lv_nmos[ids] $&@n.xa.xmb.nsg13_lv_nmos[vds] $&@n.xa.xmb.nsg13_lv_nmos[vdss] $&@n.xa.xmb.nsg13_lv_nmos[gm] $&@n.xa.xmb.nsg13_lv_nmos[gds]"
echo "dev xa.XMbp $&@n.xa.xmbp.nsg13_lv_nmos[ids] $&@n.xa.xmbp.nsg13_lv_nmos[vds] $&@n.xa.xmbp.nsg13_lv_nmos[vdss] $&@n.xa.xmbp.nsg13_lv_nmos[gm] $&@n.xa.xmbp.nsg13_lv_nmos[gds]"
echo "dev xa.XMpf $&@n.xa.xmpf.nsg13_lv_pmos[ids] $&@n.xa.xmpf.nsg13_lv_pmos[vds] $&@n.xa.xmpf.nsg13_lv_pmos[vdss] $&@n.xa.xmpf.nsg13_lv_pmos[gm] $&@n.xa.xmpf.nsg13_lv_pmos[gds]"
echo "dev xa.XMvb $&@n.xa.xmvb.nsg13_lv_pmos[ids] $&@n.xa.xmvb.nsg13_lv_pmos[vds] $&@n.xa.xmvb.nsg13_lv_pmos[vdss] $&@n.xa.xmvb.nsg13_lv_pmos[gm] $&@n.xa.xmvb.nsg13_lv_pmos[gds]"
echo "dev xa.XMvd $&@n.xa.xmvd.nsg13_lv_nmos[ids] $&@n.xa.xmvd.nsg13_lv_nmos[vds] $&@n.xa.xmvd.nsg13_lv_nmos[vdss] $&@n.xa.xmvd.nsg13_lv_nmos[gm] $&@n.xa.xmvd.nsg13_lv_nmos[gds]"
echo "dev xa.XM1 $&@n.xa.xm1.nsg13_lv_nmos[ids] $&@n.xa.xm1.nsg13_lv_nmos[vds] $&@n.xa.xm1.nsg13_lv_nmos[vdss] $&@n.xa.xm1.nsg13_lv_nmos[gm] $&@n.xa.xm1.nsg13_lv_nmos[gds]"
echo "dev xa.XM2 $&@n.xa.xm2.nsg13_lv_nmos[ids] $&@n.xa.xm2.nsg13_lv_nmos[vds] $&@n.xa.xm2.nsg13_lv_nmos[vdss] $&@n.xa.xm2.nsg13_lv_nmos[gm] $&@n.xa.xm2.nsg13_lv_nmos[gds]"
echo "dev xa.XMt1 $&@n.xa.xmt1.nsg13_lv_nmos[ids] $&@n.xa.xmt1.nsg13_lv_nmos[vds] $&@n.xa.xmt1.nsg13_lv_nmos[vdss] $&@n.xa.xmt1.nsg13_lv_nmos[gm] $&@n.xa.xmt1.nsg13_lv_nmos[gds]"
echo "dev xa.XMt2 $&@n.xa.xmt2.nsg13_lv_nmos[ids] $&@n.xa.xmt2.nsg13_lv_nmos[vds] $&@n.xa.xmt2.nsg13_lv_nmos[vdss] $&@n.xa.xmt2.nsg13_lv_nmos[gm] $&@n.xa.xmt2.nsg13_lv_nmos[gds]"
echo "dev xa.XMlfp $&@n.xa.xmlfp.nsg13_lv_pmos[ids] $&@n.xa.xmlfp.nsg13_lv_pmos[vds] $&@n.xa.xmlfp.nsg13_lv_pmos[vdss] $&@n.xa.xmlfp.nsg13_lv_pmos[gm] $&@n.xa.xmlfp.nsg13_lv_pmos[gds]"
echo "dev xa.XMlfn $&@n.xa.xmlfn.nsg13_lv_pmos[ids] $&@n.xa.xmlfn.nsg13_lv_pmos[vds] $&@n.xa.xmlfn.nsg13_lv_pmos[vdss] $&@n.xa.xmlfn.nsg13_lv_pmos[gm] $&@n.xa.xmlfn.nsg13_lv_pmos[gds]"
echo "dev xa.XMlcp $&@n.xa.xmlcp.nsg13_lv_pmos[ids] $&@n.xa.xmlcp.nsg13_lv_pmos[vds] $&@n.xa.xmlcp.nsg13_lv_pmos[vdss] $&@n.xa.xmlcp.nsg13_lv_pmos[gm] $&@n.xa.xmlcp.nsg13_lv_pmos[gds]"
echo "dev xa.XMlcn $&@n.xa.xmlcn.nsg13_lv_pmos[ids] $&@n.xa.xmlcn.nsg13_lv_pmos[vds] $&@n.xa.xmlcn.nsg13_lv_pmos[vdss] $&@n.xa.xmlcn.nsg13_lv_pmos[gm] $&@n.xa.xmlcn.nsg13_lv_pmos[gds]"
echo "dev xa.XMvr $&@n.xa.xmvr.nsg13_lv_pmos[ids] $&@n.xa.xmvr.nsg13_lv_pmos[vds] $&@n.xa.xmvr.nsg13_lv_pmos[vdss] $&@n.xa.xmvr.nsg13_lv_pmos[gm] $&@n.xa.xmvr.nsg13_lv_pmos[gds]"
echo "dev xa.XMbc $&@n.xa.xmbc.nsg13_lv_nmos[ids] $&@n.xa.xmbc.nsg13_lv_nmos[vds] $&@n.xa.xmbc.nsg13_lv_nmos[vdss] $&@n.xa.xmbc.nsg13_lv_nmos[gm] $&@n.xa.xmbc.nsg13_lv_nmos[gds]"
echo "dev xa.XMvrd $&@n.xa.xmvrd.nsg13_lv_nmos[ids] $&@n.xa.xmvrd.nsg13_lv_nmos[vds] $&@n.xa.xmvrd.nsg13_lv_nmos[vdss] $&@n.xa.xmvrd.nsg13_lv_nmos[gm] $&@n.xa.xmvrd.nsg13_lv_nmos[gds]"
echo "dev xa.XMca $&@n.xa.xmca.nsg13_lv_nmos[ids] $&@n.xa.xmca.nsg13_lv_nmos[vds] $&@n.xa.xmca.nsg13_lv_nmos[vdss] $&@n.xa.xmca.nsg13_lv_nmos[gm] $&@n.xa.xmca.nsg13_lv_nmos[gds]"
echo "dev xa.XMcb $&@n.xa.xmcb.nsg13_lv_nmos[ids] $&@n.xa.xmcb.nsg13_lv_nmos[vds] $&@n.xa.xmcb.nsg13_lv_nmos[vdss] $&@n.xa.xmcb.nsg13_lv_nmos[gm] $&@n.xa.xmcb.nsg13_lv_nmos[gds]"
echo "dev xa.XMct $&@n.xa.xmct.nsg13_lv_nmos[ids] $&@n.xa.xmct.nsg13_lv_nmos[vds] $&@n.xa.xmct.nsg13_lv_nmos[vdss] $&@n.xa.xmct.nsg13_lv_nmos[gm] $&@n.xa.xmct.nsg13_lv_nmos[gds]"
echo "dev xa.XMda $&@n.xa.xmda.nsg13_lv_pmos[ids] $&@n.xa.xmda.nsg13_lv_pmos[vds] $&@n.xa.xmda.nsg13_lv_pmos[vdss] $&@n.xa.xmda.nsg13_lv_pmos[gm] $&@n.xa.xmda.nsg13_lv_pmos[gds]"
echo "dev xa.XMdb $&@n.xa.xmdb.nsg13_lv_pmos[ids] $&@n.xa.xmdb.nsg13_lv_pmos[vds] $&@n.xa.xmdb.nsg13_lv_pmos[vdss] $&@n.xa.xmdb.nsg13_lv_pmos[gm] $&@n.xa.xmdb.nsg13_lv_pmos[gds]"
echo "dev xb.XMb $&@n.xb.xmb.nsg13_lv_nmos[ids] $&@n.xb.xmb.nsg13_lv_nmos[vds] $&@n.xb.xmb.nsg13_lv_nmos[vdss] $&@n.xb.xmb.nsg13_lv_nmos[gm] $&@n.xb.xmb.nsg13_lv_nmos[gds]"
echo "dev xb.XMbp $&@n.xb.xmbp.nsg13_lv_nmos[ids] $&@n.xb.xmbp.nsg13_lv_nmos[vds] $&@n.xb.xmbp.nsg13_lv_nmos[vdss] $&@n.xb.xmbp.nsg13_lv_nmos[gm] $&@n.xb.xmbp.nsg13_lv_nmos[gds]"
echo "dev xb.XMpf $&@n.xb.xmpf.nsg13_lv_pmos[ids] $&@n.xb.xmpf.nsg13_lv_pmos[vds] $&@n.xb.xmpf.nsg13_lv_pmos[vdss] $&@n.xb.xmpf.nsg13_lv_pmos[gm] $&@n.xb.xmpf.nsg13_lv_pmos[gds]"
echo "dev xb.XM1 $&@n.xb.xm1.nsg13_lv_nmos[ids] $&@n.xb.xm1.nsg13_lv_nmos[vds] $&@n.xb.xm1.nsg13_lv_nmos[vdss] $&@n.xb.xm1.nsg13_lv_nmos[gm] $&@n.xb.xm1.nsg13_lv_nmos[gds]"
echo "dev xb.XM2 $&@n.xb.xm2.nsg13_lv_nmos[ids] $&@n.xb.xm2.nsg13_lv_nmos[vds] $&@n.xb.xm2.nsg13_lv_nmos[vdss] $&@n.xb.xm2.nsg13_lv_nmos[gm] $&@n.xb.xm2.nsg13_lv_nmos[gds]"
echo "dev xb.XMt1 $&@n.xb.xmt1.nsg13_lv_nmos[ids] $&@n.xb.xmt1.nsg13_lv_nmos[vds] $&@n.xb.xmt1.nsg13_lv_nmos[vdss] $&@n.xb.xmt1.nsg13_lv_nmos[gm] $&@n.xb.xmt1.nsg13_lv_nmos[gds]"
echo "dev xb.XMt2 $&@n.xb.xmt2.nsg13_lv_nmos[ids] $&@n.xb.xmt2.nsg13_lv_nmos[vds] $&@n.xb.xmt2.nsg13_lv_nmos[vdss] $&@n.xb.xmt2.nsg13_lv_nmos[gm] $&@n.xb.xmt2.nsg13_lv_nmos[gds]"
echo "dev xb.XMlfp $&@n.xb.xmlfp.nsg13_lv_pmos[ids] $&@n.xb.xmlfp.nsg13_lv_pmos[vds] $&@n.xb.xmlfp.nsg13_lv_pmos[vdss] $&@n.xb.xmlfp.nsg13_lv_pmos[gm] $&@n.xb.xmlfp.nsg13_lv_pmos[gds]"
echo "dev xb.XMlfn $&@n.xb.xmlfn.nsg13_lv_pmos[ids] $&@n.xb.xmlfn.nsg13_lv_pmos[vds] $&@n.xb.xmlfn.nsg13_lv_pmos[vdss] $&@n.xb.xmlfn.nsg13_lv_pmos[gm] $&@n.xb.xmlfn.nsg13_lv_pmos[gds]"
echo "dev xb.XMlcp $&@n.xb.xmlcp.nsg13_lv_pmos[ids] $&@n.xb.xmlcp.nsg13_lv_pmos[vds] $&@n.xb.xmlcp.nsg13_lv_pmos[vdss] $&@n.xb.xmlcp.nsg13_lv_pmos[gm] $&@n.xb.xmlcp.nsg13_lv_pmos[gds]"
echo "dev xb.XMlcn $&@n.xb.xmlcn.nsg13_lv_pmos[ids] $&@n.xb.xmlcn.nsg13_lv_pmos[vds] $&@n.xb.xmlcn.nsg13_lv_pmos[vdss] $&@n.xb.xmlcn.nsg13_lv_pmos[gm] $&@n.xb.xmlcn.nsg13_lv_pmos[gds]"
echo "dev xb.XMvr $&@n.xb.xmvr.nsg13_lv_pmos[ids] $&@n.xb.xmvr.nsg13_lv_pmos[vds] $&@n.xb.xmvr.nsg13_lv_pmos[vdss] $&@n.xb.xmvr.nsg13_lv_pmos[gm] $&@n.xb.xmvr.nsg13_lv_pmos[gds]"
echo "dev xb.XMbc $&@n.xb.xmbc.nsg13_lv_nmos[ids] $&@n.xb.xmbc.nsg13_lv_nmos[vds] $&@n.xb.xmbc.nsg13_lv_nmos[vdss] $&@n.xb.xmbc.nsg13_lv_nmos[gm] $&@n.xb.xmbc.nsg13_lv_nmos[gds]"
echo "dev xb.XMvrd $&@n.xb.xmvrd.nsg13_lv_nmos[ids] $&@n.xb.xmvrd.nsg13_lv_nmos[vds] $&@n.xb.xmvrd.nsg13_lv_nmos[vdss] $&@n.xb.xmvrd.nsg13_lv_nmos[gm] $&@n.xb.xmvrd.nsg13_lv_nmos[gds]"
echo "dev xb.XMca $&@n.xb.xmca.nsg13_lv_nmos[ids] $&@n.xb.xmca.nsg13_lv_nmos[vds] $&@n.xb.xmca.nsg13_lv_nmos[vdss] $&@n.xb.xmca.nsg13_lv_nmos[gm] $&@n.xb.xmca.nsg13_lv_nmos[gds]"
echo "dev xb.XMcb $&@n.xb.xmcb.nsg13_lv_nmos[ids] $&@n.xb.xmcb.nsg13_lv_nmos[vds] $&@n.xb.xmcb.nsg13_lv_nmos[vdss] $&@n.xb.xmcb.nsg13_lv_nmos[gm] $&@n.xb.xmcb.nsg13_lv_nmos[gds]"
echo "dev xb.XMct $&@n.xb.xmct.nsg13_lv_nmos[ids] $&@n.xb.xmct.nsg13_lv_nmos[vds] $&@n.xb.xmct.nsg13_lv_nmos[vdss] $&@n.xb.xmct.nsg13_lv_nmos[gm] $&@n.xb.xmct.nsg13_lv_nmos[gds]"
echo "dev xb.XMda $&@n.xb.xmda.nsg13_lv_pmos[ids] $&@n.xb.xmda.nsg13_lv_pmos[vds] $&@n.xb.xmda.nsg13_lv_pmos[vdss] $&@n.xb.xmda.nsg13_lv_pmos[gm] $&@n.xb.xmda.nsg13_lv_pmos[gds]"
echo "dev xb.XMdb $&@n.xb.xmdb.nsg13_lv_pmos[ids] $&@n.xb.xmdb.nsg13_lv_pmos[vds] $&@n.xb.xmdb.nsg13_lv_pmos[vdss] $&@n.xb.xmdb.nsg13_lv_pmos[gm] $&@n.xb.xmdb.nsg13_lv_pmos[gds]"
.endc
.end
