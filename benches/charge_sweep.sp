Weytail charge sweep: canceller and channel output from 2 to 60 fC, trim code 4, one step grid
.include ../design/channel.spice
.include lib/fixtures.spice
.param code=4 charge=2f
Vsupply supply 0 {vdd}
Xhit near 0 straw_hit q={charge} t0=20n
Xbed near pad supply outp outn 0 testbed

* Every charge shares the residual bench's step grid and tolerances, so that the 2 fC and 60 fC records
* here match its own.
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-13
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
save v(xbed.xchan.canc_p) v(xbed.xchan.canc_n) v(outp) v(outn)
tran 20p 250n 0 20p
let vcanc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
let vout = v(outp) - v(outn)
wrdata charge_2.dat vcanc vout
alterparam charge=4f
reset
save v(xbed.xchan.canc_p) v(xbed.xchan.canc_n) v(outp) v(outn)
tran 20p 250n 0 20p
let vcanc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
let vout = v(outp) - v(outn)
wrdata charge_4.dat vcanc vout
alterparam charge=8f
reset
save v(xbed.xchan.canc_p) v(xbed.xchan.canc_n) v(outp) v(outn)
tran 20p 250n 0 20p
let vcanc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
let vout = v(outp) - v(outn)
wrdata charge_8.dat vcanc vout
alterparam charge=15f
reset
save v(xbed.xchan.canc_p) v(xbed.xchan.canc_n) v(outp) v(outn)
tran 20p 250n 0 20p
let vcanc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
let vout = v(outp) - v(outn)
wrdata charge_15.dat vcanc vout
alterparam charge=25f
reset
save v(xbed.xchan.canc_p) v(xbed.xchan.canc_n) v(outp) v(outn)
tran 20p 250n 0 20p
let vcanc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
let vout = v(outp) - v(outn)
wrdata charge_25.dat vcanc vout
alterparam charge=40f
reset
save v(xbed.xchan.canc_p) v(xbed.xchan.canc_n) v(outp) v(outn)
tran 20p 250n 0 20p
let vcanc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
let vout = v(outp) - v(outn)
wrdata charge_40.dat vcanc vout
alterparam charge=60f
reset
save v(xbed.xchan.canc_p) v(xbed.xchan.canc_n) v(outp) v(outn)
tran 20p 250n 0 20p
let vcanc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
let vout = v(outp) - v(outn)
wrdata charge_60.dat vcanc vout
.endc
.end
