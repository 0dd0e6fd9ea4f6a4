integrator linearity to 400 mV output

* SOURCE AND CHAIN
Vsp src_p 0 dc 0.85 sin(0.85 2.5m 10meg)
Vsn src_n 0 dc 0.85 sin(0.85 -2.5m 10meg)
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

* GAIN AGAINST AMPLITUDE
* A 10 MHz sine, read as peak-to-peak over the last two periods. A 100 mV peak input takes integrator_a
* to 400 mV peak, and 110 mV takes integrator_b there as well. Each gain is compared with the
* 5 mV run.
.control
optran 1 1 1 0 1n 0
save v(inp) v(inn) v(ap) v(an) v(bp) v(bn)
foreach amp 2.5m 50m 55m
alter @vsp[sin] = [ 0.85 $amp 10meg ]
let amn = -$amp
alter @vsn[sin] = [ 0.85 $&amn 10meg ]
tran 0.2n 1.2u 1u
let vin = v(inp)-v(inn)
let va = v(ap)-v(an)
let vb = v(bp)-v(bn)
meas tran in_pp pp vin from=1u to=1.2u
meas tran a_pp pp va from=1u to=1.2u
meas tran b_pp pp vb from=1u to=1.2u
let gain_a = a_pp/in_pp
let gain_b = b_pp/a_pp
let a_peak_mv = 500*a_pp
let b_peak_mv = 500*b_pp
print a_peak_mv gain_a b_peak_mv gain_b
end
.endc
.end
