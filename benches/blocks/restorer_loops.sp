restorer baseline loop gain, Tian's method, differential injection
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
XWP outp 0 cparasitic c=20f
XWN outn 0 cparasitic c=20f

.control
optran 1 1 1 0 1n 0
op
alter @v.xr.vprobe_blr_p[acmag]=1
alter @v.xr.vprobe_blr_n[acmag]=1
alter @v.xr.vprobe_blr_n[acphase]=180
ac dec 20 10k 10g
alter @v.xr.vprobe_blr_p[acmag]=0
alter @v.xr.vprobe_blr_n[acmag]=0
alter @i.xr.iprobe_blr_p[acmag]=1
alter @i.xr.iprobe_blr_n[acmag]=1
alter @i.xr.iprobe_blr_n[acphase]=180
ac dec 20 10k 10g
let tv = -(ac1.v(outp) - ac1.v(outn))/(ac1.v(xr.bp) - ac1.v(xr.bn))
let ix = (ac2.i(v.xr.vprobe_blr_p) - ac2.i(v.xr.vprobe_blr_n))/2
let ti = (1 + ix)/ix
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
let blr_dc_gain = loop_mag[0]
meas ac blr_ugf_hz when loop_mag=1 fall=1
meas ac blr_phase find loop_phase at=blr_ugf_hz
let blr_pm_deg = 180 + blr_phase
let blr_tau_ns = 1e9/(2*pi*blr_ugf_hz)
print blr_dc_gain blr_ugf_hz blr_tau_ns blr_pm_deg
.endc
.end
