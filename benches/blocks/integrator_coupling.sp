integrator_a input coupling time constant
Vsp src_p 0 dc 0.85 ac 0.5
Vsn src_n 0 dc 0.85 ac -0.5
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
.control
optran 1 1 1 0 1n 0
op
ac dec 40 0.1 10meg
let hc = mag((v(xa.gp)-v(xa.gn))/(v(inp)-v(inn)))
meas ac hmid find hc at=1meg
let corner = hmid/sqrt(2)
meas ac fcorner when hc=corner rise=1
let tau_us = 1e6/(2*pi*fcorner)
print tau_us
.endc
.end
