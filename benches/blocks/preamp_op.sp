preamp operating point and headroom
.include ../lib/fixtures.spice
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Xp in out ib vdd 0 preamp
Xl lad 0 straw_ladder
Cc lad in 4.7n
Cl out 0 320f
.control
* ngspice-45 needs all six optran words; a failed operating point then stops the run
optran 1 1 1 0 1n 0
op
let idd_ma = -1000*i(vdd)
echo "idd_ma = $&idd_ma"
echo "drain_v = $&v(xp.d)"
echo "x_v = $&v(xp.x)"
echo "vc_v = $&v(xp.vc)"
echo "s1_v = $&v(xp.s1)"
echo "in_v = $&v(in)"

* M1 sees the drain swing through the tap, two thirds of the way from the gate. M1 is a series stack
* at the density of M0, so its transconductance is taken as gm0 scaled by the current ratio.
let gm1 = @n.xp.xm0.nsg13_lv_nmos[gm]*@n.xp.xm1a.nsg13_lv_nmos[ids]/@n.xp.xm0.nsg13_lv_nmos[ids]
let a_open = @n.xp.xm0.nsg13_lv_nmos[gm]/(gm1*2/3 + @n.xp.xm0.nsg13_lv_nmos[gds]*@n.xp.xmc.nsg13_lv_nmos[gds]/@n.xp.xmc.nsg13_lv_nmos[gm] + @n.xp.xmp2.nsg13_lv_pmos[gds]*@n.xp.xmp1.nsg13_lv_pmos[gds]/@n.xp.xmp2.nsg13_lv_pmos[gm])
echo "a_open = $&a_open"
let gm0_ms = 1000*@n.xp.xm0.nsg13_lv_nmos[gm]
let gds0_ms = 1000*@n.xp.xm0.nsg13_lv_nmos[gds]
let gm1_ms = 1000*gm1
let gmp1_ms = 1000*@n.xp.xmp1.nsg13_lv_pmos[gm]
echo "gm0_ms = $&gm0_ms"
echo "gds0_ms = $&gds0_ms"
echo "gm1_ms = $&gm1_ms"
echo "gmp1_ms = $&gmp1_ms"

* V_DS - V_DSsat
let m_xm0 = abs(@n.xp.xm0.nsg13_lv_nmos[vds]) - abs(@n.xp.xm0.nsg13_lv_nmos[vdss])
echo "margin_m0 = $&m_xm0"
let m_xmc = abs(@n.xp.xmc.nsg13_lv_nmos[vds]) - abs(@n.xp.xmc.nsg13_lv_nmos[vdss])
echo "margin_mc = $&m_xmc"
* the lower half of the M1 stack works in triode by design, so only the upper half is read
let m_xm1 = abs(@n.xp.xm1a.nsg13_lv_nmos[vds]) - abs(@n.xp.xm1a.nsg13_lv_nmos[vdss])
echo "margin_m1 = $&m_xm1"
let m_xm1c = abs(@n.xp.xm1c.nsg13_lv_nmos[vds]) - abs(@n.xp.xm1c.nsg13_lv_nmos[vdss])
echo "margin_m1c = $&m_xm1c"
let m_xmsg = abs(@n.xp.xmsg.nsg13_lv_nmos[vds]) - abs(@n.xp.xmsg.nsg13_lv_nmos[vdss])
echo "margin_msg = $&m_xmsg"
let m_xmnp = abs(@n.xp.xmnp.nsg13_lv_nmos[vds]) - abs(@n.xp.xmnp.nsg13_lv_nmos[vdss])
echo "margin_mnp = $&m_xmnp"
let m_xmnc = abs(@n.xp.xmnc.nsg13_lv_nmos[vds]) - abs(@n.xp.xmnc.nsg13_lv_nmos[vdss])
echo "margin_mnc = $&m_xmnc"
let m_xmib = abs(@n.xp.xmib.nsg13_lv_nmos[vds]) - abs(@n.xp.xmib.nsg13_lv_nmos[vdss])
echo "margin_mib = $&m_xmib"
let m_xmp1 = abs(@n.xp.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xp.xmp1.nsg13_lv_pmos[vdss])
echo "margin_mp1 = $&m_xmp1"
let m_xmp2 = abs(@n.xp.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xp.xmp2.nsg13_lv_pmos[vdss])
echo "margin_mp2 = $&m_xmp2"
let m_xmf = abs(@n.xp.xmf.nsg13_lv_nmos[vds]) - abs(@n.xp.xmf.nsg13_lv_nmos[vdss])
echo "margin_mf = $&m_xmf"
let m_xmfc = abs(@n.xp.xmfc.nsg13_lv_nmos[vds]) - abs(@n.xp.xmfc.nsg13_lv_nmos[vdss])
echo "margin_mfc = $&m_xmfc"
let m_xmpd = abs(@n.xp.xmpd.nsg13_lv_pmos[vds]) - abs(@n.xp.xmpd.nsg13_lv_pmos[vdss])
echo "margin_mpd = $&m_xmpd"
let m_xmpc = abs(@n.xp.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xp.xmpc.nsg13_lv_pmos[vdss])
echo "margin_mpc = $&m_xmpc"
let m_xmpv = abs(@n.xp.xmpv.nsg13_lv_pmos[vds]) - abs(@n.xp.xmpv.nsg13_lv_pmos[vdss])
echo "margin_mpv = $&m_xmpv"
.endc
.end
