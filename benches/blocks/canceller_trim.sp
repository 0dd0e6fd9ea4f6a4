canceller trim: zero, pole and gain for every code
.options method=gear reltol=1e-4

* SUPPLY, BIAS, INPUT
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Vcm cmi 0 0.8
Vip ips cmi dc 0 ac 0.5
Vin ins cmi dc 0 ac 0.5 180
Rsp ips inp 2k
Rsn ins inn 2k
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0

* BLOCK AND LOAD
XC inp inn outp outn trim0 trim1 trim2 ib vdd 0 canceller
XR outp outn routp routn ib2 vdd 0 restorer
Iib2 vdd ib2 10u
XWP outp 0 cparasitic c=20f
XWN outn 0 cparasitic c=20f

* CORNER REFERENCES
* Copies of the fixed parts and of C1 give this corner's R1, R2 and C1.
Vr1 ra1 0 0.3
XRA1 ra1 ra1b 0 rhigh w=0.5u l=20.036u
Vr1s ra1b 0 0
XRA2 ra1 ra2b 0 rhigh w=0.886u l=21.703u
Vr2s ra2b 0 0
Vca ca 0 0 ac 1
XCA ca 0 cap_cmim w=36.48u l=36.48u

.control
optran 1 1 1 0 1n 0
op
ac lin 1 1meg 1meg
setplot const
let r1c = op1.v(ra1)/op1.i(vr1s)/0.8
let r2c = op1.v(ra1)/op1.i(vr2s)/0.8
let vd = op1.v(vdd)
let c1c = abs(ac1.i(vca))/(2*pi*1e6)
print r1c r2c c1c
let worst_z = 0
let worst_p = 0
let worst_g = 0
let worst_ov = 10
let worst_ron = 0

* CODE 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
op
setplot const
let ov = @n.xc.xs1p1.nsg13_lv_nmos[vgs] - @n.xc.xs1p1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1p1.nsg13_lv_nmos[gds]*0.0571*1*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1n1.nsg13_lv_nmos[vgs] - @n.xc.xs1n1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1n1.nsg13_lv_nmos[gds]*0.0571*1*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2p1.nsg13_lv_nmos[vgs] - @n.xc.xs2p1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2p1.nsg13_lv_nmos[gds]*0.0571*1*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2n1.nsg13_lv_nmos[vgs] - @n.xc.xs2n1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2n1.nsg13_lv_nmos[gds]*0.0571*1*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1p2.nsg13_lv_nmos[vgs] - @n.xc.xs1p2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1p2.nsg13_lv_nmos[gds]*0.0571*2*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1n2.nsg13_lv_nmos[vgs] - @n.xc.xs1n2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1n2.nsg13_lv_nmos[gds]*0.0571*2*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2p2.nsg13_lv_nmos[vgs] - @n.xc.xs2p2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2p2.nsg13_lv_nmos[gds]*0.0571*2*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2n2.nsg13_lv_nmos[vgs] - @n.xc.xs2n2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2n2.nsg13_lv_nmos[gds]*0.0571*2*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1p4.nsg13_lv_nmos[vgs] - @n.xc.xs1p4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1p4.nsg13_lv_nmos[gds]*0.0571*4*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1n4.nsg13_lv_nmos[vgs] - @n.xc.xs1n4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1n4.nsg13_lv_nmos[gds]*0.0571*4*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2p4.nsg13_lv_nmos[vgs] - @n.xc.xs2p4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2p4.nsg13_lv_nmos[gds]*0.0571*4*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2n4.nsg13_lv_nmos[vgs] - @n.xc.xs2n4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2n4.nsg13_lv_nmos[gds]*0.0571*4*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
ac dec 10 10 1g
setplot const
let hn = ac2.v(xc.np) - ac2.v(xc.nn)
let hf = ac2.v(xc.fp) - ac2.v(xc.fn)
let ho = ac2.v(outp) - ac2.v(outn)
let fr = real(ac2.frequency)
let hn = hn/hf
let ho = ho/hf
let kn = real(hn[0])
let kf = real(hf[0])
let ko = real(ho[0])
let w = 2*pi*fr[52]
let gn = hn[52]/kn
let tp = (real(gn) - 1)/(imag(gn)*w)
let tz = (imag(gn) + real(gn)*w*tp)/w
let ap = ko/kn
let w2 = 2*pi*fr[63]
let t2 = imag(ap*hn[63]/ho[63])/w2
let go = ho[52]*(1 + j(w*t2))/ko
let tpo = (real(go) - 1)/(imag(go)*w)
let tzo = (imag(go) + real(go)*w*tpo)/w
let tzt = r1c*(0.8 + 0.0571*0)*c1c
let tpt = r1c*r2c/(r1c + r2c)*(0.8 + 0.0571*0)*c1c
let code0_zero_ns = tz*1e9
let code0_pole_ns = tp*1e9
let code0_zero_err_pct = 100*(tz/tzt - 1)
let code0_pole_err_pct = 100*(tp/tpt - 1)
let code0_out_zero_err_pct = 100*(tzo/tzt - 1)
let code0_out_pole_err_pct = 100*(tpo/tpt - 1)
let code0_net_dc = kn
let code0_out_dc = ko*kf
let code0_follower_gain = kf
let code0_pair_gain = ap
let code0_pair_pole_ns = t2*1e9
print code0_zero_ns code0_pole_ns code0_zero_err_pct code0_pole_err_pct code0_out_zero_err_pct code0_out_pole_err_pct code0_net_dc code0_follower_gain code0_out_dc code0_pair_gain code0_pair_pole_ns
if abs(code0_zero_err_pct) > worst_z
  let worst_z = abs(code0_zero_err_pct)
end
if abs(code0_pole_err_pct) > worst_p
  let worst_p = abs(code0_pole_err_pct)
end
if abs(code0_out_zero_err_pct) > worst_z
  let worst_z = abs(code0_out_zero_err_pct)
end
if abs(code0_out_pole_err_pct) > worst_p
  let worst_p = abs(code0_out_pole_err_pct)
end
* CODE 1
alter vt0 dc = $&vd
alter vt1 dc = 0
alter vt2 dc = 0
op
setplot const
let ov = @n.xc.xs1p2.nsg13_lv_nmos[vgs] - @n.xc.xs1p2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1p2.nsg13_lv_nmos[gds]*0.0571*2*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1n2.nsg13_lv_nmos[vgs] - @n.xc.xs1n2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1n2.nsg13_lv_nmos[gds]*0.0571*2*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2p2.nsg13_lv_nmos[vgs] - @n.xc.xs2p2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2p2.nsg13_lv_nmos[gds]*0.0571*2*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2n2.nsg13_lv_nmos[vgs] - @n.xc.xs2n2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2n2.nsg13_lv_nmos[gds]*0.0571*2*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1p4.nsg13_lv_nmos[vgs] - @n.xc.xs1p4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1p4.nsg13_lv_nmos[gds]*0.0571*4*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1n4.nsg13_lv_nmos[vgs] - @n.xc.xs1n4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1n4.nsg13_lv_nmos[gds]*0.0571*4*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2p4.nsg13_lv_nmos[vgs] - @n.xc.xs2p4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2p4.nsg13_lv_nmos[gds]*0.0571*4*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2n4.nsg13_lv_nmos[vgs] - @n.xc.xs2n4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2n4.nsg13_lv_nmos[gds]*0.0571*4*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
ac dec 10 10 1g
setplot const
let hn = ac3.v(xc.np) - ac3.v(xc.nn)
let hf = ac3.v(xc.fp) - ac3.v(xc.fn)
let ho = ac3.v(outp) - ac3.v(outn)
let fr = real(ac3.frequency)
let hn = hn/hf
let ho = ho/hf
let kn = real(hn[0])
let kf = real(hf[0])
let ko = real(ho[0])
let w = 2*pi*fr[52]
let gn = hn[52]/kn
let tp = (real(gn) - 1)/(imag(gn)*w)
let tz = (imag(gn) + real(gn)*w*tp)/w
let ap = ko/kn
let w2 = 2*pi*fr[63]
let t2 = imag(ap*hn[63]/ho[63])/w2
let go = ho[52]*(1 + j(w*t2))/ko
let tpo = (real(go) - 1)/(imag(go)*w)
let tzo = (imag(go) + real(go)*w*tpo)/w
let tzt = r1c*(0.8 + 0.0571*1)*c1c
let tpt = r1c*r2c/(r1c + r2c)*(0.8 + 0.0571*1)*c1c
let code1_zero_ns = tz*1e9
let code1_pole_ns = tp*1e9
let code1_zero_err_pct = 100*(tz/tzt - 1)
let code1_pole_err_pct = 100*(tp/tpt - 1)
let code1_out_zero_err_pct = 100*(tzo/tzt - 1)
let code1_out_pole_err_pct = 100*(tpo/tpt - 1)
let code1_net_dc = kn
let code1_out_dc = ko*kf
let code1_follower_gain = kf
let code1_pair_gain = ap
let code1_pair_pole_ns = t2*1e9
print code1_zero_ns code1_pole_ns code1_zero_err_pct code1_pole_err_pct code1_out_zero_err_pct code1_out_pole_err_pct code1_net_dc code1_follower_gain code1_out_dc code1_pair_gain code1_pair_pole_ns
if abs(code1_zero_err_pct) > worst_z
  let worst_z = abs(code1_zero_err_pct)
end
if abs(code1_pole_err_pct) > worst_p
  let worst_p = abs(code1_pole_err_pct)
end
if abs(code1_out_zero_err_pct) > worst_z
  let worst_z = abs(code1_out_zero_err_pct)
end
if abs(code1_out_pole_err_pct) > worst_p
  let worst_p = abs(code1_out_pole_err_pct)
end
* CODE 2
alter vt0 dc = 0
alter vt1 dc = $&vd
alter vt2 dc = 0
op
setplot const
let ov = @n.xc.xs1p1.nsg13_lv_nmos[vgs] - @n.xc.xs1p1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1p1.nsg13_lv_nmos[gds]*0.0571*1*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1n1.nsg13_lv_nmos[vgs] - @n.xc.xs1n1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1n1.nsg13_lv_nmos[gds]*0.0571*1*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2p1.nsg13_lv_nmos[vgs] - @n.xc.xs2p1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2p1.nsg13_lv_nmos[gds]*0.0571*1*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2n1.nsg13_lv_nmos[vgs] - @n.xc.xs2n1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2n1.nsg13_lv_nmos[gds]*0.0571*1*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1p4.nsg13_lv_nmos[vgs] - @n.xc.xs1p4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1p4.nsg13_lv_nmos[gds]*0.0571*4*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1n4.nsg13_lv_nmos[vgs] - @n.xc.xs1n4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1n4.nsg13_lv_nmos[gds]*0.0571*4*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2p4.nsg13_lv_nmos[vgs] - @n.xc.xs2p4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2p4.nsg13_lv_nmos[gds]*0.0571*4*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2n4.nsg13_lv_nmos[vgs] - @n.xc.xs2n4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2n4.nsg13_lv_nmos[gds]*0.0571*4*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
ac dec 10 10 1g
setplot const
let hn = ac4.v(xc.np) - ac4.v(xc.nn)
let hf = ac4.v(xc.fp) - ac4.v(xc.fn)
let ho = ac4.v(outp) - ac4.v(outn)
let fr = real(ac4.frequency)
let hn = hn/hf
let ho = ho/hf
let kn = real(hn[0])
let kf = real(hf[0])
let ko = real(ho[0])
let w = 2*pi*fr[52]
let gn = hn[52]/kn
let tp = (real(gn) - 1)/(imag(gn)*w)
let tz = (imag(gn) + real(gn)*w*tp)/w
let ap = ko/kn
let w2 = 2*pi*fr[63]
let t2 = imag(ap*hn[63]/ho[63])/w2
let go = ho[52]*(1 + j(w*t2))/ko
let tpo = (real(go) - 1)/(imag(go)*w)
let tzo = (imag(go) + real(go)*w*tpo)/w
let tzt = r1c*(0.8 + 0.0571*2)*c1c
let tpt = r1c*r2c/(r1c + r2c)*(0.8 + 0.0571*2)*c1c
let code2_zero_ns = tz*1e9
let code2_pole_ns = tp*1e9
let code2_zero_err_pct = 100*(tz/tzt - 1)
let code2_pole_err_pct = 100*(tp/tpt - 1)
let code2_out_zero_err_pct = 100*(tzo/tzt - 1)
let code2_out_pole_err_pct = 100*(tpo/tpt - 1)
let code2_net_dc = kn
let code2_out_dc = ko*kf
let code2_follower_gain = kf
let code2_pair_gain = ap
let code2_pair_pole_ns = t2*1e9
print code2_zero_ns code2_pole_ns code2_zero_err_pct code2_pole_err_pct code2_out_zero_err_pct code2_out_pole_err_pct code2_net_dc code2_follower_gain code2_out_dc code2_pair_gain code2_pair_pole_ns
if abs(code2_zero_err_pct) > worst_z
  let worst_z = abs(code2_zero_err_pct)
end
if abs(code2_pole_err_pct) > worst_p
  let worst_p = abs(code2_pole_err_pct)
end
if abs(code2_out_zero_err_pct) > worst_z
  let worst_z = abs(code2_out_zero_err_pct)
end
if abs(code2_out_pole_err_pct) > worst_p
  let worst_p = abs(code2_out_pole_err_pct)
end
* CODE 3
alter vt0 dc = $&vd
alter vt1 dc = $&vd
alter vt2 dc = 0
op
setplot const
let ov = @n.xc.xs1p4.nsg13_lv_nmos[vgs] - @n.xc.xs1p4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1p4.nsg13_lv_nmos[gds]*0.0571*4*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1n4.nsg13_lv_nmos[vgs] - @n.xc.xs1n4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1n4.nsg13_lv_nmos[gds]*0.0571*4*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2p4.nsg13_lv_nmos[vgs] - @n.xc.xs2p4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2p4.nsg13_lv_nmos[gds]*0.0571*4*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2n4.nsg13_lv_nmos[vgs] - @n.xc.xs2n4.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2n4.nsg13_lv_nmos[gds]*0.0571*4*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
ac dec 10 10 1g
setplot const
let hn = ac5.v(xc.np) - ac5.v(xc.nn)
let hf = ac5.v(xc.fp) - ac5.v(xc.fn)
let ho = ac5.v(outp) - ac5.v(outn)
let fr = real(ac5.frequency)
let hn = hn/hf
let ho = ho/hf
let kn = real(hn[0])
let kf = real(hf[0])
let ko = real(ho[0])
let w = 2*pi*fr[52]
let gn = hn[52]/kn
let tp = (real(gn) - 1)/(imag(gn)*w)
let tz = (imag(gn) + real(gn)*w*tp)/w
let ap = ko/kn
let w2 = 2*pi*fr[63]
let t2 = imag(ap*hn[63]/ho[63])/w2
let go = ho[52]*(1 + j(w*t2))/ko
let tpo = (real(go) - 1)/(imag(go)*w)
let tzo = (imag(go) + real(go)*w*tpo)/w
let tzt = r1c*(0.8 + 0.0571*3)*c1c
let tpt = r1c*r2c/(r1c + r2c)*(0.8 + 0.0571*3)*c1c
let code3_zero_ns = tz*1e9
let code3_pole_ns = tp*1e9
let code3_zero_err_pct = 100*(tz/tzt - 1)
let code3_pole_err_pct = 100*(tp/tpt - 1)
let code3_out_zero_err_pct = 100*(tzo/tzt - 1)
let code3_out_pole_err_pct = 100*(tpo/tpt - 1)
let code3_net_dc = kn
let code3_out_dc = ko*kf
let code3_follower_gain = kf
let code3_pair_gain = ap
let code3_pair_pole_ns = t2*1e9
print code3_zero_ns code3_pole_ns code3_zero_err_pct code3_pole_err_pct code3_out_zero_err_pct code3_out_pole_err_pct code3_net_dc code3_follower_gain code3_out_dc code3_pair_gain code3_pair_pole_ns
if abs(code3_zero_err_pct) > worst_z
  let worst_z = abs(code3_zero_err_pct)
end
if abs(code3_pole_err_pct) > worst_p
  let worst_p = abs(code3_pole_err_pct)
end
if abs(code3_out_zero_err_pct) > worst_z
  let worst_z = abs(code3_out_zero_err_pct)
end
if abs(code3_out_pole_err_pct) > worst_p
  let worst_p = abs(code3_out_pole_err_pct)
end
* CODE 4
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $&vd
op
setplot const
let ov = @n.xc.xs1p1.nsg13_lv_nmos[vgs] - @n.xc.xs1p1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1p1.nsg13_lv_nmos[gds]*0.0571*1*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1n1.nsg13_lv_nmos[vgs] - @n.xc.xs1n1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1n1.nsg13_lv_nmos[gds]*0.0571*1*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2p1.nsg13_lv_nmos[vgs] - @n.xc.xs2p1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2p1.nsg13_lv_nmos[gds]*0.0571*1*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2n1.nsg13_lv_nmos[vgs] - @n.xc.xs2n1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2n1.nsg13_lv_nmos[gds]*0.0571*1*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1p2.nsg13_lv_nmos[vgs] - @n.xc.xs1p2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1p2.nsg13_lv_nmos[gds]*0.0571*2*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1n2.nsg13_lv_nmos[vgs] - @n.xc.xs1n2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1n2.nsg13_lv_nmos[gds]*0.0571*2*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2p2.nsg13_lv_nmos[vgs] - @n.xc.xs2p2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2p2.nsg13_lv_nmos[gds]*0.0571*2*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2n2.nsg13_lv_nmos[vgs] - @n.xc.xs2n2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2n2.nsg13_lv_nmos[gds]*0.0571*2*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
ac dec 10 10 1g
setplot const
let hn = ac6.v(xc.np) - ac6.v(xc.nn)
let hf = ac6.v(xc.fp) - ac6.v(xc.fn)
let ho = ac6.v(outp) - ac6.v(outn)
let fr = real(ac6.frequency)
let hn = hn/hf
let ho = ho/hf
let kn = real(hn[0])
let kf = real(hf[0])
let ko = real(ho[0])
let w = 2*pi*fr[52]
let gn = hn[52]/kn
let tp = (real(gn) - 1)/(imag(gn)*w)
let tz = (imag(gn) + real(gn)*w*tp)/w
let ap = ko/kn
let w2 = 2*pi*fr[63]
let t2 = imag(ap*hn[63]/ho[63])/w2
let go = ho[52]*(1 + j(w*t2))/ko
let tpo = (real(go) - 1)/(imag(go)*w)
let tzo = (imag(go) + real(go)*w*tpo)/w
let tzt = r1c*(0.8 + 0.0571*4)*c1c
let tpt = r1c*r2c/(r1c + r2c)*(0.8 + 0.0571*4)*c1c
let code4_zero_ns = tz*1e9
let code4_pole_ns = tp*1e9
let code4_zero_err_pct = 100*(tz/tzt - 1)
let code4_pole_err_pct = 100*(tp/tpt - 1)
let code4_out_zero_err_pct = 100*(tzo/tzt - 1)
let code4_out_pole_err_pct = 100*(tpo/tpt - 1)
let code4_net_dc = kn
let code4_out_dc = ko*kf
let code4_follower_gain = kf
let code4_pair_gain = ap
let code4_pair_pole_ns = t2*1e9
print code4_zero_ns code4_pole_ns code4_zero_err_pct code4_pole_err_pct code4_out_zero_err_pct code4_out_pole_err_pct code4_net_dc code4_follower_gain code4_out_dc code4_pair_gain code4_pair_pole_ns
if abs(code4_zero_err_pct) > worst_z
  let worst_z = abs(code4_zero_err_pct)
end
if abs(code4_pole_err_pct) > worst_p
  let worst_p = abs(code4_pole_err_pct)
end
if abs(code4_out_zero_err_pct) > worst_z
  let worst_z = abs(code4_out_zero_err_pct)
end
if abs(code4_out_pole_err_pct) > worst_p
  let worst_p = abs(code4_out_pole_err_pct)
end
* CODE 5
alter vt0 dc = $&vd
alter vt1 dc = 0
alter vt2 dc = $&vd
op
setplot const
let ov = @n.xc.xs1p2.nsg13_lv_nmos[vgs] - @n.xc.xs1p2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1p2.nsg13_lv_nmos[gds]*0.0571*2*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1n2.nsg13_lv_nmos[vgs] - @n.xc.xs1n2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1n2.nsg13_lv_nmos[gds]*0.0571*2*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2p2.nsg13_lv_nmos[vgs] - @n.xc.xs2p2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2p2.nsg13_lv_nmos[gds]*0.0571*2*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2n2.nsg13_lv_nmos[vgs] - @n.xc.xs2n2.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2n2.nsg13_lv_nmos[gds]*0.0571*2*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
ac dec 10 10 1g
setplot const
let hn = ac7.v(xc.np) - ac7.v(xc.nn)
let hf = ac7.v(xc.fp) - ac7.v(xc.fn)
let ho = ac7.v(outp) - ac7.v(outn)
let fr = real(ac7.frequency)
let hn = hn/hf
let ho = ho/hf
let kn = real(hn[0])
let kf = real(hf[0])
let ko = real(ho[0])
let w = 2*pi*fr[52]
let gn = hn[52]/kn
let tp = (real(gn) - 1)/(imag(gn)*w)
let tz = (imag(gn) + real(gn)*w*tp)/w
let ap = ko/kn
let w2 = 2*pi*fr[63]
let t2 = imag(ap*hn[63]/ho[63])/w2
let go = ho[52]*(1 + j(w*t2))/ko
let tpo = (real(go) - 1)/(imag(go)*w)
let tzo = (imag(go) + real(go)*w*tpo)/w
let tzt = r1c*(0.8 + 0.0571*5)*c1c
let tpt = r1c*r2c/(r1c + r2c)*(0.8 + 0.0571*5)*c1c
let code5_zero_ns = tz*1e9
let code5_pole_ns = tp*1e9
let code5_zero_err_pct = 100*(tz/tzt - 1)
let code5_pole_err_pct = 100*(tp/tpt - 1)
let code5_out_zero_err_pct = 100*(tzo/tzt - 1)
let code5_out_pole_err_pct = 100*(tpo/tpt - 1)
let code5_net_dc = kn
let code5_out_dc = ko*kf
let code5_follower_gain = kf
let code5_pair_gain = ap
let code5_pair_pole_ns = t2*1e9
print code5_zero_ns code5_pole_ns code5_zero_err_pct code5_pole_err_pct code5_out_zero_err_pct code5_out_pole_err_pct code5_net_dc code5_follower_gain code5_out_dc code5_pair_gain code5_pair_pole_ns
if abs(code5_zero_err_pct) > worst_z
  let worst_z = abs(code5_zero_err_pct)
end
if abs(code5_pole_err_pct) > worst_p
  let worst_p = abs(code5_pole_err_pct)
end
if abs(code5_out_zero_err_pct) > worst_z
  let worst_z = abs(code5_out_zero_err_pct)
end
if abs(code5_out_pole_err_pct) > worst_p
  let worst_p = abs(code5_out_pole_err_pct)
end
* CODE 6
alter vt0 dc = 0
alter vt1 dc = $&vd
alter vt2 dc = $&vd
op
setplot const
let ov = @n.xc.xs1p1.nsg13_lv_nmos[vgs] - @n.xc.xs1p1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1p1.nsg13_lv_nmos[gds]*0.0571*1*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs1n1.nsg13_lv_nmos[vgs] - @n.xc.xs1n1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs1n1.nsg13_lv_nmos[gds]*0.0571*1*r1c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2p1.nsg13_lv_nmos[vgs] - @n.xc.xs2p1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2p1.nsg13_lv_nmos[gds]*0.0571*1*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
let ov = @n.xc.xs2n1.nsg13_lv_nmos[vgs] - @n.xc.xs2n1.nsg13_lv_nmos[vth]
let ron = 100/(@n.xc.xs2n1.nsg13_lv_nmos[gds]*0.0571*1*r2c)
if ov < worst_ov
  let worst_ov = ov
end
if ron > worst_ron
  let worst_ron = ron
end
ac dec 10 10 1g
setplot const
let hn = ac8.v(xc.np) - ac8.v(xc.nn)
let hf = ac8.v(xc.fp) - ac8.v(xc.fn)
let ho = ac8.v(outp) - ac8.v(outn)
let fr = real(ac8.frequency)
let hn = hn/hf
let ho = ho/hf
let kn = real(hn[0])
let kf = real(hf[0])
let ko = real(ho[0])
let w = 2*pi*fr[52]
let gn = hn[52]/kn
let tp = (real(gn) - 1)/(imag(gn)*w)
let tz = (imag(gn) + real(gn)*w*tp)/w
let ap = ko/kn
let w2 = 2*pi*fr[63]
let t2 = imag(ap*hn[63]/ho[63])/w2
let go = ho[52]*(1 + j(w*t2))/ko
let tpo = (real(go) - 1)/(imag(go)*w)
let tzo = (imag(go) + real(go)*w*tpo)/w
let tzt = r1c*(0.8 + 0.0571*6)*c1c
let tpt = r1c*r2c/(r1c + r2c)*(0.8 + 0.0571*6)*c1c
let code6_zero_ns = tz*1e9
let code6_pole_ns = tp*1e9
let code6_zero_err_pct = 100*(tz/tzt - 1)
let code6_pole_err_pct = 100*(tp/tpt - 1)
let code6_out_zero_err_pct = 100*(tzo/tzt - 1)
let code6_out_pole_err_pct = 100*(tpo/tpt - 1)
let code6_net_dc = kn
let code6_out_dc = ko*kf
let code6_follower_gain = kf
let code6_pair_gain = ap
let code6_pair_pole_ns = t2*1e9
print code6_zero_ns code6_pole_ns code6_zero_err_pct code6_pole_err_pct code6_out_zero_err_pct code6_out_pole_err_pct code6_net_dc code6_follower_gain code6_out_dc code6_pair_gain code6_pair_pole_ns
if abs(code6_zero_err_pct) > worst_z
  let worst_z = abs(code6_zero_err_pct)
end
if abs(code6_pole_err_pct) > worst_p
  let worst_p = abs(code6_pole_err_pct)
end
if abs(code6_out_zero_err_pct) > worst_z
  let worst_z = abs(code6_out_zero_err_pct)
end
if abs(code6_out_pole_err_pct) > worst_p
  let worst_p = abs(code6_out_pole_err_pct)
end
* CODE 7
alter vt0 dc = $&vd
alter vt1 dc = $&vd
alter vt2 dc = $&vd
op
setplot const
ac dec 10 10 1g
setplot const
let hn = ac9.v(xc.np) - ac9.v(xc.nn)
let hf = ac9.v(xc.fp) - ac9.v(xc.fn)
let ho = ac9.v(outp) - ac9.v(outn)
let fr = real(ac9.frequency)
let hn = hn/hf
let ho = ho/hf
let kn = real(hn[0])
let kf = real(hf[0])
let ko = real(ho[0])
let w = 2*pi*fr[52]
let gn = hn[52]/kn
let tp = (real(gn) - 1)/(imag(gn)*w)
let tz = (imag(gn) + real(gn)*w*tp)/w
let ap = ko/kn
let w2 = 2*pi*fr[63]
let t2 = imag(ap*hn[63]/ho[63])/w2
let go = ho[52]*(1 + j(w*t2))/ko
let tpo = (real(go) - 1)/(imag(go)*w)
let tzo = (imag(go) + real(go)*w*tpo)/w
let tzt = r1c*(0.8 + 0.0571*7)*c1c
let tpt = r1c*r2c/(r1c + r2c)*(0.8 + 0.0571*7)*c1c
let code7_zero_ns = tz*1e9
let code7_pole_ns = tp*1e9
let code7_zero_err_pct = 100*(tz/tzt - 1)
let code7_pole_err_pct = 100*(tp/tpt - 1)
let code7_out_zero_err_pct = 100*(tzo/tzt - 1)
let code7_out_pole_err_pct = 100*(tpo/tpt - 1)
let code7_net_dc = kn
let code7_out_dc = ko*kf
let code7_follower_gain = kf
let code7_pair_gain = ap
let code7_pair_pole_ns = t2*1e9
print code7_zero_ns code7_pole_ns code7_zero_err_pct code7_pole_err_pct code7_out_zero_err_pct code7_out_pole_err_pct code7_net_dc code7_follower_gain code7_out_dc code7_pair_gain code7_pair_pole_ns
if abs(code7_zero_err_pct) > worst_z
  let worst_z = abs(code7_zero_err_pct)
end
if abs(code7_pole_err_pct) > worst_p
  let worst_p = abs(code7_pole_err_pct)
end
if abs(code7_out_zero_err_pct) > worst_z
  let worst_z = abs(code7_out_zero_err_pct)
end
if abs(code7_out_pole_err_pct) > worst_p
  let worst_p = abs(code7_out_pole_err_pct)
end
let trim_zero_err_max_pct = worst_z
let trim_pole_err_max_pct = worst_p
let switch_overdrive_min_v = worst_ov
let switch_ron_max_pct = worst_ron
print trim_zero_err_max_pct trim_pole_err_max_pct switch_overdrive_min_v switch_ron_max_pct
.endc
.end
