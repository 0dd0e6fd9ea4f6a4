restorer range: closed-loop output offset against input offset
.include ../lib/fixtures.spice
.options method=gear reltol=1e-4

* SUPPLY, BIAS, INPUT
Vdd vdd 0 {vdd}
Iib vdd ib 10u
* The canceller output CM as the channel gives it (0.24 V at slow, 0.35 V at typ, 0.41 V at ffhot_low, 0.46 V at fast).
Bcm cmi 0 V = 0.0504 + 0.00136*temper + 0.225*{vdd}
Vos ips cmi dc 0
Eon ins cmi ips cmi -1
Rsp ips inp 5k
Rsn ins inn 5k

* BLOCK AND LOAD
XR inp inn outp outn ib vdd 0 restorer
XL outp outn 0 output_load

* The input offset is twice the source voltage. Each direction is swept from zero, and the
* range ends one step before the output first leaves its 2 mV window. A range that reaches
* the end of the sweep reads 100 mV.
.control
optran 1 1 1 0 1n 0
save v(outp) v(outn) v(ips) v(cmi) v(xr.ci) v(xr.vr)
dc vos 0 0.05 0.00025
let offset_in = 2*(v(ips) - v(cmi))
let dev = abs(v(outp) - v(outn) - v(outp)[0] + v(outn)[0])
let out_zero_mv = 1000*(v(outp)[0] - v(outn)[0])
let past = dev gt 0.002
let first_out = vecmin(offset_in + 1 - past)
let range_pos_mv = 1000*(first_out - 0.0005)
let ci_pos_v = vecmax(v(xr.ci) - v(xr.vr))

dc vos 0 -0.05 -0.00025
let offset_in = -2*(v(ips) - v(cmi))
let dev = abs(v(outp) - v(outn) - v(outp)[0] + v(outn)[0])
let past = dev gt 0.002
let first_out = vecmin(offset_in + 1 - past)
let range_neg_mv = 1000*(first_out - 0.0005)
let ci_neg_v = vecmin(v(xr.ci) - v(xr.vr))

let range_pos_mv = dc1.range_pos_mv
let ci_pos_v = dc1.ci_pos_v
let out_zero_mv = dc1.out_zero_mv
if range_pos_mv > 100
  let range_pos_mv = 100
end
if range_neg_mv > 100
  let range_neg_mv = 100
end
let range_mv = range_pos_mv
if range_neg_mv < range_mv
  let range_mv = range_neg_mv
end
print out_zero_mv range_pos_mv range_neg_mv ci_pos_v ci_neg_v range_mv
.endc
.end
