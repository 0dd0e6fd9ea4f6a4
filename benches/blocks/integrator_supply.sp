integrator supply entry at 40 MHz

* SOURCE AND CHAIN
Vsp src_p 0 dc 0.85
Vsn src_n 0 dc 0.85
.options method=gear reltol=1e-4
Vdd vdd 0 dc {vdd} ac 1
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

* MISMATCH ONE BLOCK AT A TIME
* A 2% current factor on one input device, integrator_a first and then integrator_b with integrator_a
* matched again. The entry is read at each block's own output in dB per volt of vdd.
.control
optran 1 1 1 0 1n 0
alter @n.xa.xm1.nsg13_lv_nmos[factuo] = 1.02
op
ac lin 1 40meg 40meg
let a_entry_db = db((v(ap)-v(an))/v(vdd))
print a_entry_db
alter @n.xa.xm1.nsg13_lv_nmos[factuo] = 1
alter @n.xb.xm1.nsg13_lv_nmos[factuo] = 1.02
op
ac lin 1 40meg 40meg
let b_entry_db = db((v(bp)-v(bn))/v(vdd))
print b_entry_db
alter @n.xb.xm1.nsg13_lv_nmos[factuo] = 1
op
ac lin 1 40meg 40meg
let matched_db = db((v(bp)-v(bn))/v(vdd))
print matched_db
.endc
.end
