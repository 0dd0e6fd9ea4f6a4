preamp operating point and headroom
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Xp in out ib vdd 0 preamp
Xl lad 0 straw_ladder
Cc lad in 4.7n
Cl out 0 80f
.control
* ngspice-45 rejects the three-word optran, and a zero step keeps the transient operating point off
optran 1 1 1 0 0 0
op
let idd_ma = -1000*i(vdd)
echo "idd_ma = $&idd_ma"
echo "drain_v = $&v(xp.d)"
echo "out_v = $&v(out)"
echo "x_v = $&v(xp.x)"
echo "vc_v = $&v(xp.vc)"
echo "t1_v = $&v(xp.t1)"
echo "in_v = $&v(in)"
let a_open = @n.xp.xm0.nsg13_lv_nmos[gm]/(@n.xp.xm1.nsg13_lv_nmos[gm] + @n.xp.xm0.nsg13_lv_nmos[gds]*@n.xp.xmc.nsg13_lv_nmos[gds]/@n.xp.xmc.nsg13_lv_nmos[gm] + @n.xp.xmp2.nsg13_lv_pmos[gds]*@n.xp.xmp1.nsg13_lv_pmos[gds]/@n.xp.xmp2.nsg13_lv_pmos[gm])
let a_err_pct = 100*(a_open/32 - 1)
echo "a_open = $&a_open"
echo "a_err_pct = $&a_err_pct"
let gm0_ms = 1000*@n.xp.xm0.nsg13_lv_nmos[gm]
let gds0_ms = 1000*@n.xp.xm0.nsg13_lv_nmos[gds]
let gm1_ms = 1000*@n.xp.xm1.nsg13_lv_nmos[gm]
echo "gm0_ms = $&gm0_ms"
echo "gds0_ms = $&gds0_ms"
echo "gm1_ms = $&gm1_ms"
let m_xm0 = abs(@n.xp.xm0.nsg13_lv_nmos[vds]) - abs(@n.xp.xm0.nsg13_lv_nmos[vdss])
echo "margin_m0 = $&m_xm0"
let m_xmc = abs(@n.xp.xmc.nsg13_lv_nmos[vds]) - abs(@n.xp.xmc.nsg13_lv_nmos[vdss])
echo "margin_mc = $&m_xmc"
let m_xm1 = abs(@n.xp.xm1.nsg13_lv_nmos[vds]) - abs(@n.xp.xm1.nsg13_lv_nmos[vdss])
echo "margin_m1 = $&m_xm1"
let m_xm1c = abs(@n.xp.xm1c.nsg13_lv_nmos[vds]) - abs(@n.xp.xm1c.nsg13_lv_nmos[vdss])
echo "margin_m1c = $&m_xm1c"
let m_xmp1 = abs(@n.xp.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xp.xmp1.nsg13_lv_pmos[vdss])
echo "margin_mp1 = $&m_xmp1"
let m_xmp2 = abs(@n.xp.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xp.xmp2.nsg13_lv_pmos[vdss])
echo "margin_mp2 = $&m_xmp2"
let m_xmf = abs(@n.xp.xmf.nsg13_lv_pmos[vds]) - abs(@n.xp.xmf.nsg13_lv_pmos[vdss])
echo "margin_mf = $&m_xmf"
let m_xmfs = abs(@n.xp.xmfs.nsg13_lv_pmos[vds]) - abs(@n.xp.xmfs.nsg13_lv_pmos[vdss])
echo "margin_mfs = $&m_xmfs"
let m_xmsg = abs(@n.xp.xmsg.nsg13_lv_nmos[vds]) - abs(@n.xp.xmsg.nsg13_lv_nmos[vdss])
echo "margin_msg = $&m_xmsg"
let m_xmsm = abs(@n.xp.xmsm.nsg13_lv_nmos[vds]) - abs(@n.xp.xmsm.nsg13_lv_nmos[vdss])
echo "margin_msm = $&m_xmsm"
let m_xmnp = abs(@n.xp.xmnp.nsg13_lv_nmos[vds]) - abs(@n.xp.xmnp.nsg13_lv_nmos[vdss])
echo "margin_mnp = $&m_xmnp"
let m_xmnc = abs(@n.xp.xmnc.nsg13_lv_nmos[vds]) - abs(@n.xp.xmnc.nsg13_lv_nmos[vdss])
echo "margin_mnc = $&m_xmnc"
let m_xmpd = abs(@n.xp.xmpd.nsg13_lv_pmos[vds]) - abs(@n.xp.xmpd.nsg13_lv_pmos[vdss])
echo "margin_mpd = $&m_xmpd"
let m_xmpc = abs(@n.xp.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xp.xmpc.nsg13_lv_pmos[vdss])
echo "margin_mpc = $&m_xmpc"
let m_xmpv = abs(@n.xp.xmpv.nsg13_lv_pmos[vds]) - abs(@n.xp.xmpv.nsg13_lv_pmos[vdss])
echo "margin_mpv = $&m_xmpv"
let m_xmvc = abs(@n.xp.xmvc.nsg13_lv_nmos[vds]) - abs(@n.xp.xmvc.nsg13_lv_nmos[vdss])
echo "margin_mvc = $&m_xmvc"
let m_xmib = abs(@n.xp.xmib.nsg13_lv_nmos[vds]) - abs(@n.xp.xmib.nsg13_lv_nmos[vdss])
echo "margin_mib = $&m_xmib"
.endc
.end
