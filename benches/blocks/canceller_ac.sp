canceller ac: pair gain and pole, match to the ideal network at code 4
.options method=gear reltol=1e-4

* SUPPLY, BIAS, INPUT
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Vcm cmi 0 0.8
Vip ips cmi dc 0 ac 0.5
Vin ins cmi dc 0 ac 0.5 180
Rsp ips inp 2k
Rsn ins inn 2k
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}

* BLOCK AND LOAD
XC inp inn outp outn trim0 trim1 trim2 ib vdd 0 canceller
XR outp outn routp routn ib2 vdd 0 restorer
Iib2 vdd ib2 10u
XWP outp 0 cparasitic c=20f
XWN outn 0 cparasitic c=20f

* CORNER REFERENCES
Vr1 ra1 0 0.3
XRA1 ra1 ra1b 0 rhigh w=0.5u l=20.036u
Vr1s ra1b 0 0
XRA2 ra1 ra2b 0 rhigh w=0.886u l=21.703u
Vr2s ra2b 0 0
Vca ca 0 0 ac 1
XCA ca 0 cap_cmim w=36.48u l=36.48u

.control
optran 1 1 1 0 1n 0
op
let r1 = 1.0284*v(ra1)/i(vr1s)/0.8
let r2 = 1.0284*v(ra1)/i(vr2s)/0.8
ac dec 40 10 1g
let r1 = op1.r1
let r2 = op1.r2
let c1 = abs(i(vca)[0])/(2*pi*real(frequency[0]))
let s = j(2*pi*real(frequency))
let hid = r2/(r2 + r1/(1 + s*r1*c1))

* NETWORK AND FOLLOWERS
let hf = v(xc.fp) - v(xc.fn)
let hn = (v(xc.np) - v(xc.nn))/hf
let ho = v(outp) - v(outn)
let follower_gain = real(hf[0])
let net_dc = real(hn[0])
let net_err = 100*abs(abs(hn/hid) - 1)
meas ac net_match_max_pct max net_err from=100k to=20meg

* PAIR
let hp = ho/(v(xc.np) - v(xc.nn))
let pair_gain = real(hp[0])
let hpdb = db(hp) - db(pair_gain)
meas ac pair_f3db when hpdb=-3 fall=1
let pair_pole_ns = 1e9/(2*pi*pair_f3db)

* WHOLE BLOCK
let gain_dc = real(ho[0])
let homag = abs(ho)
meas ac gain_20meg find homag at=20meg
let hpid = pair_gain/(1 + s*pair_pole_ns*1e-9)
let out_err = 100*abs(abs(ho/(hf*hid*hpid)) - 1)
meas ac out_match_max_pct max out_err from=100k to=20meg
let in_err = 100*abs(abs(ho/(follower_gain*hid*hpid)) - 1)
meas ac in_match_max_pct max in_err from=100k to=20meg
print r1 r2 c1 follower_gain net_dc pair_gain pair_pole_ns gain_dc gain_20meg net_match_max_pct out_match_max_pct in_match_max_pct
.endc
.end
