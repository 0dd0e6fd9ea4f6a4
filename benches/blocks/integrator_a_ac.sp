integrator_a gain and pole

* SOURCE AND CHAIN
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
ac dec 40 1k 2g
let vdiff = mag((v(ap)-v(an))/(v(inp)-v(inn)))
meas ac gain find vdiff at=10meg
let corner = gain/sqrt(2)
meas ac fpole when vdiff=corner fall=1
let pole_ns = 1e9/(2*pi*fpole)
print gain pole_ns
.endc
.end
