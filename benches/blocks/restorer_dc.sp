restorer dc: node levels and saturation margin of every device
.include ../lib/fixtures.spice
.options method=gear reltol=1e-4

* SUPPLY, BIAS, INPUT
Vdd vdd 0 {vdd}
Iib vdd ib 10u
* The canceller output CM as the channel gives it (0.24 V at slow, 0.35 V at typ, 0.41 V at ffhot_low, 0.46 V at fast).
Bcm cmi 0 V = 0.0504 + 0.00136*temper + 0.225*{vdd}
Rsp cmi inp 5k
Rsn cmi inn 5k

* BLOCK AND LOAD
XR inp inn outp outn ib vdd 0 restorer
XL outp outn 0 output_load

.control
optran 1 1 1 0 1n 0
op
let out_cm_v = (v(outp) + v(outn))/2
let out_offset_mv = 1000*(v(outp) - v(outn))
let tail_v = v(xr.tail)
let vx_v = v(xr.vx)
let sense_tail_v = v(xr.sg)
let sense_cm_v = (v(xr.gp) + v(xr.gn))/2
let transconductor_tail_v = v(xr.st)
let ci_v = v(xr.ci)
let vr_v = v(xr.vr)
let supply_ua = -1e6*i(vdd) - 10
print out_cm_v out_offset_mv tail_v vx_v sense_tail_v sense_cm_v transconductor_tail_v ci_v vr_v supply_ua
let vsat_min = 10
let xmb0_vsat = @n.xr.xmb0.nsg13_lv_nmos[vsat]
if xmb0_vsat < vsat_min
  let vsat_min = xmb0_vsat
end
let xmb1_vsat = @n.xr.xmb1.nsg13_lv_nmos[vsat]
if xmb1_vsat < vsat_min
  let vsat_min = xmb1_vsat
end
let xmb2_vsat = @n.xr.xmb2.nsg13_lv_nmos[vsat]
if xmb2_vsat < vsat_min
  let vsat_min = xmb2_vsat
end
let xmp0_vsat = @n.xr.xmp0.nsg13_lv_pmos[vsat]
if xmp0_vsat < vsat_min
  let vsat_min = xmp0_vsat
end
let xmp1_vsat = @n.xr.xmp1.nsg13_lv_pmos[vsat]
if xmp1_vsat < vsat_min
  let vsat_min = xmp1_vsat
end
let xmt_vsat = @n.xr.xmt.nsg13_lv_pmos[vsat]
if xmt_vsat < vsat_min
  let vsat_min = xmt_vsat
end
let xm1_vsat = @n.xr.xm1.nsg13_lv_pmos[vsat]
if xm1_vsat < vsat_min
  let vsat_min = xm1_vsat
end
let xm2_vsat = @n.xr.xm2.nsg13_lv_pmos[vsat]
if xm2_vsat < vsat_min
  let vsat_min = xm2_vsat
end
let xmx_vsat = @n.xr.xmx.nsg13_lv_nmos[vsat]
if xmx_vsat < vsat_min
  let vsat_min = xmx_vsat
end
let xmg1_vsat = @n.xr.xmg1.nsg13_lv_nmos[vsat]
if xmg1_vsat < vsat_min
  let vsat_min = xmg1_vsat
end
let xmg2_vsat = @n.xr.xmg2.nsg13_lv_nmos[vsat]
if xmg2_vsat < vsat_min
  let vsat_min = xmg2_vsat
end
let xmglp_vsat = @n.xr.xmglp.nsg13_lv_pmos[vsat]
if xmglp_vsat < vsat_min
  let vsat_min = xmglp_vsat
end
let xmgln_vsat = @n.xr.xmgln.nsg13_lv_pmos[vsat]
if xmgln_vsat < vsat_min
  let vsat_min = xmgln_vsat
end
let xmz_vsat = @n.xr.xmz.nsg13_lv_nmos[vsat]
if xmz_vsat < vsat_min
  let vsat_min = xmz_vsat
end
let xmta_vsat = @n.xr.xmta.nsg13_lv_nmos[vsat]
if xmta_vsat < vsat_min
  let vsat_min = xmta_vsat
end
let xmtb_vsat = @n.xr.xmtb.nsg13_lv_nmos[vsat]
if xmtb_vsat < vsat_min
  let vsat_min = xmtb_vsat
end
let xmtt_vsat = @n.xr.xmtt.nsg13_lv_nmos[vsat]
if xmtt_vsat < vsat_min
  let vsat_min = xmtt_vsat
end
let xmpa_vsat = @n.xr.xmpa.nsg13_lv_pmos[vsat]
if xmpa_vsat < vsat_min
  let vsat_min = xmpa_vsat
end
let xmpc_vsat = @n.xr.xmpc.nsg13_lv_pmos[vsat]
if xmpc_vsat < vsat_min
  let vsat_min = xmpc_vsat
end
let xmpo_vsat = @n.xr.xmpo.nsg13_lv_pmos[vsat]
if xmpo_vsat < vsat_min
  let vsat_min = xmpo_vsat
end
let xmpd_vsat = @n.xr.xmpd.nsg13_lv_pmos[vsat]
if xmpd_vsat < vsat_min
  let vsat_min = xmpd_vsat
end
let xmnd_vsat = @n.xr.xmnd.nsg13_lv_nmos[vsat]
if xmnd_vsat < vsat_min
  let vsat_min = xmnd_vsat
end
let xmno_vsat = @n.xr.xmno.nsg13_lv_nmos[vsat]
if xmno_vsat < vsat_min
  let vsat_min = xmno_vsat
end
let xmrs_vsat = @n.xr.xmrs.nsg13_lv_pmos[vsat]
if xmrs_vsat < vsat_min
  let vsat_min = xmrs_vsat
end
let xmrd_vsat = @n.xr.xmrd.nsg13_lv_nmos[vsat]
if xmrd_vsat < vsat_min
  let vsat_min = xmrd_vsat
end
let xmrc_vsat = @n.xr.xmrc.nsg13_lv_nmos[vsat]
if xmrc_vsat < vsat_min
  let vsat_min = xmrc_vsat
end
let xmf1_vsat = @n.xr.xmf1.nsg13_lv_nmos[vsat]
if xmf1_vsat < vsat_min
  let vsat_min = xmf1_vsat
end
let xmf2_vsat = @n.xr.xmf2.nsg13_lv_nmos[vsat]
if xmf2_vsat < vsat_min
  let vsat_min = xmf2_vsat
end
print xmb0_vsat xmb1_vsat xmb2_vsat xmp0_vsat xmp1_vsat xmt_vsat xm1_vsat xm2_vsat xmx_vsat xmg1_vsat xmg2_vsat xmglp_vsat xmgln_vsat xmz_vsat xmta_vsat xmtb_vsat xmtt_vsat xmpa_vsat xmpc_vsat xmpo_vsat xmpd_vsat xmnd_vsat xmno_vsat xmrs_vsat xmrd_vsat xmrc_vsat xmf1_vsat xmf2_vsat
let restorer_vsat_min_v = vsat_min
print restorer_vsat_min_v
.endc
.end
