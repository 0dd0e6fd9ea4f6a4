canceller cmfb loop gain, Tian's method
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

.control
optran 1 1 1 0 1n 0
op
alter @v.xc.vprobe_cmfb[acmag]=1
ac dec 20 10k 10g
alter @v.xc.vprobe_cmfb[acmag]=0
alter @i.xc.iprobe_cmfb[acmag]=1
ac dec 20 10k 10g
let tv = -ac1.v(xc.cm)/ac1.v(xc.cmx)
let ix = ac2.i(v.xc.vprobe_cmfb)
let ti = -(1 + ix)/ix
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
let cmfb_dc_gain = loop_mag[0]
meas ac cmfb_ugf_hz when loop_mag=1 fall=1
meas ac cmfb_phase find loop_phase at=cmfb_ugf_hz
let cmfb_pm_deg = 180 + cmfb_phase
print cmfb_dc_gain cmfb_ugf_hz cmfb_pm_deg
.endc
.end
