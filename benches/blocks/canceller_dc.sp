canceller dc: node levels and saturation margin of every device
.options method=gear reltol=1e-4

* SUPPLY, BIAS, INPUT
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Vcm cmi 0 0.8
Rsp cmi inp 2k
Rsn cmi inn 2k
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}

* BLOCK AND LOAD
XC inp inn outp outn trim0 trim1 trim2 ib vdd 0 canceller
XR outp outn routp routn ib2 vdd 0 restorer
Iib2 vdd ib2 10u
XWP outp 0 cparasitic c=20f
XWN outn 0 cparasitic c=20f

* Trim switches and inverters run in triode by design and are left out of the margin.
.control
optran 1 1 1 0 1n 0
op
let fp_v = v(xc.fp)
let np_v = v(xc.np)
let tail_v = v(xc.tail)
let out_cm_v = (v(outp) + v(outn))/2
let out_offset_mv = 1000*(v(outp) - v(outn))
let vref_v = v(xc.vref)
let supply_ua = -1e6*i(vdd) - 10
print fp_v np_v tail_v out_cm_v out_offset_mv vref_v supply_ua
let vsat_min = 10
let xmb0_vsat = @n.xc.xmb0.nsg13_lv_nmos[vsat]
if xmb0_vsat < vsat_min
  let vsat_min = xmb0_vsat
end
let xmb1_vsat = @n.xc.xmb1.nsg13_lv_nmos[vsat]
if xmb1_vsat < vsat_min
  let vsat_min = xmb1_vsat
end
let xmp0_vsat = @n.xc.xmp0.nsg13_lv_pmos[vsat]
if xmp0_vsat < vsat_min
  let vsat_min = xmp0_vsat
end
let xmfp_vsat = @n.xc.xmfp.nsg13_lv_nmos[vsat]
if xmfp_vsat < vsat_min
  let vsat_min = xmfp_vsat
end
let xmfn_vsat = @n.xc.xmfn.nsg13_lv_nmos[vsat]
if xmfn_vsat < vsat_min
  let vsat_min = xmfn_vsat
end
let xmsp_vsat = @n.xc.xmsp.nsg13_lv_nmos[vsat]
if xmsp_vsat < vsat_min
  let vsat_min = xmsp_vsat
end
let xmsn_vsat = @n.xc.xmsn.nsg13_lv_nmos[vsat]
if xmsn_vsat < vsat_min
  let vsat_min = xmsn_vsat
end
let xmt_vsat = @n.xc.xmt.nsg13_lv_pmos[vsat]
if xmt_vsat < vsat_min
  let vsat_min = xmt_vsat
end
let xm1_vsat = @n.xc.xm1.nsg13_lv_pmos[vsat]
if xm1_vsat < vsat_min
  let vsat_min = xm1_vsat
end
let xm2_vsat = @n.xc.xm2.nsg13_lv_pmos[vsat]
if xm2_vsat < vsat_min
  let vsat_min = xm2_vsat
end
let xmct_vsat = @n.xc.xmct.nsg13_lv_pmos[vsat]
if xmct_vsat < vsat_min
  let vsat_min = xmct_vsat
end
let xmcc_vsat = @n.xc.xmcc.nsg13_lv_pmos[vsat]
if xmcc_vsat < vsat_min
  let vsat_min = xmcc_vsat
end
let xmcr_vsat = @n.xc.xmcr.nsg13_lv_pmos[vsat]
if xmcr_vsat < vsat_min
  let vsat_min = xmcr_vsat
end
let xmdc_vsat = @n.xc.xmdc.nsg13_lv_nmos[vsat]
if xmdc_vsat < vsat_min
  let vsat_min = xmdc_vsat
end
let xmdr_vsat = @n.xc.xmdr.nsg13_lv_nmos[vsat]
if xmdr_vsat < vsat_min
  let vsat_min = xmdr_vsat
end
let xmdm_vsat = @n.xc.xmdm.nsg13_lv_nmos[vsat]
if xmdm_vsat < vsat_min
  let vsat_min = xmdm_vsat
end
let xmpc_vsat = @n.xc.xmpc.nsg13_lv_pmos[vsat]
if xmpc_vsat < vsat_min
  let vsat_min = xmpc_vsat
end
let xmrf_vsat = @n.xc.xmrf.nsg13_lv_pmos[vsat]
if xmrf_vsat < vsat_min
  let vsat_min = xmrf_vsat
end
print xmb0_vsat xmb1_vsat xmp0_vsat xmfp_vsat xmfn_vsat xmsp_vsat xmsn_vsat xmt_vsat xm1_vsat xm2_vsat xmct_vsat xmcc_vsat xmcr_vsat xmdc_vsat xmdr_vsat xmdm_vsat xmpc_vsat xmrf_vsat
let canceller_vsat_min_v = vsat_min
print canceller_vsat_min_v
.endc
.end
