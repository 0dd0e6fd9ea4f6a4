restorer ac: gain and pole with the baseline loop open
.include ../lib/fixtures.spice
.options method=gear reltol=1e-4

* SUPPLY, BIAS, INPUT
Vdd vdd 0 {vdd}
Iib vdd ib 10u
* The canceller output CM as the channel gives it (0.24 V at slow, 0.35 V at typ, 0.41 V at ffhot_low, 0.46 V at fast).
Bcm cmi 0 V = 0.0504 + 0.00136*temper + 0.225*{vdd}
Vip ips cmi dc 0 ac 0.5
Vin ins cmi dc 0 ac 0.5 180
Rsp ips inp 5k
Rsn ins inn 5k

* BLOCK AND LOAD
XR inp inn outp outn ib vdd 0 restorer
XL outp outn 0 output_load
XWP outp 0 cparasitic c=20f
XWN outn 0 cparasitic c=20f

.control
optran 1 1 1 0 1n 0
op
ac dec 40 1k 1g
let hc = v(outp) - v(outn)
let hcmag = abs(hc)
meas ac closed_gain_1meg find hcmag at=1meg
meas ac closed_gain_20meg find hcmag at=20meg
print closed_gain_1meg closed_gain_20meg

* The integrator capacitor is made 1 F, so the loop is open at every frequency of the sweep.
alter @c.xr.xci.c1[capacitance]=1
ac dec 40 1k 1g
let h = v(outp) - v(outn)
let hmag = abs(h)
let gain = hmag[0]
let hdb = db(h) - db(gain)
meas ac f3db when hdb=-3 fall=1
let pole_ns = 1e9/(2*pi*f3db)
let sense = abs(v(xr.gp) - v(xr.gn))/hmag
let sense_gain = sense[0]
print gain pole_ns sense_gain
.endc
.end
