integrator cmfb loop gains

* SOURCE AND CHAIN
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

* LOOP GAIN
* Tian's method on each block's Vprobe_cmfb and Iprobe_cmfb, v taken at the node cm.
.control
optran 1 1 1 0 1n 0
op
alter v.xa.vprobe_cmfb acmag=1
alter i.xa.iprobe_cmfb acmag=0
ac dec 40 1k 10g
let v1 = v(xa.cm)
let i1 = i(v.xa.vprobe_cmfb)
alter v.xa.vprobe_cmfb acmag=0
alter i.xa.iprobe_cmfb acmag=1
ac dec 40 1k 10g
let v2 = v(xa.cm)
let i2 = i(v.xa.vprobe_cmfb)
let tloop = -1/(1-1/(2*(ac1.v1*i2 - ac1.i1*v2) + ac1.v1 - i2))
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
meas ac xa_dc_loop_gain find tmag at=1k
meas ac xa_unity_hz when tmag=1 fall=1
meas ac xa_phase_at_unity find tph at=xa_unity_hz
let xa_pm_deg = 180 + xa_phase_at_unity
print xa_dc_loop_gain xa_unity_hz xa_pm_deg
alter v.xa.vprobe_cmfb acmag=0
alter i.xa.iprobe_cmfb acmag=0

alter v.xb.vprobe_cmfb acmag=1
alter i.xb.iprobe_cmfb acmag=0
ac dec 40 1k 10g
let v1 = v(xb.cm)
let i1 = i(v.xb.vprobe_cmfb)
alter v.xb.vprobe_cmfb acmag=0
alter i.xb.iprobe_cmfb acmag=1
ac dec 40 1k 10g
let v2 = v(xb.cm)
let i2 = i(v.xb.vprobe_cmfb)
let tloop = -1/(1-1/(2*(ac3.v1*i2 - ac3.i1*v2) + ac3.v1 - i2))
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
meas ac xb_dc_loop_gain find tmag at=1k
meas ac xb_unity_hz when tmag=1 fall=1
meas ac xb_phase_at_unity find tph at=xb_unity_hz
let xb_pm_deg = 180 + xb_phase_at_unity
print xb_dc_loop_gain xb_unity_hz xb_pm_deg
alter v.xb.vprobe_cmfb acmag=0
alter i.xb.iprobe_cmfb acmag=0
.endc
.end
