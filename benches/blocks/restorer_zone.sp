restorer zone: transconductor output current against outp - outn
.include ../lib/fixtures.spice
.options method=gear reltol=1e-4

* SUPPLY, BIAS, INPUT
Vdd vdd 0 {vdd}
Iib vdd ib 10u
* The canceller output CM as the channel gives it (0.24 V at slow, 0.35 V at typ, 0.41 V at ffhot_low, 0.46 V at fast).
Bcm cmi 0 V = 0.0504 + 0.00136*temper + 0.225*{vdd}
Vdp ips cmi dc 0
Edn ins cmi ips cmi -1
Rsp ips inp 5k
Rsn ins inn 5k

* BLOCK AND LOAD
XR inp inn outp outn ib vdd 0 restorer
XL outp outn 0 output_load

* The integrator node is held at the baseline reference, so the source current is the
* transconductor output and the loop is open at DC.
Vhold xr.ci xr.vr 0

.control
optran 1 1 1 0 1n 0
dc vdp -0.06 0.06 0.0002
let x = v(outp) - v(outn)
let iout = i(vhold)
let imax = vecmax(iout)
let imin = vecmin(iout)
let imid = (imax + imin)/2
let ihalf = (imax - imin)/2
let ir = (iout - imid)/ihalf
meas dc x_hi find x when ir=0.9
meas dc x_lo find x when ir=-0.9
meas dc x_0 find x when ir=0
let zone_mv = 1000*(x_hi - x_lo)/2
let zone_offset_mv = 1000*x_0
let i_limit_ua = 1e6*ihalf
print zone_mv zone_offset_mv i_limit_ua
.endc
.end
