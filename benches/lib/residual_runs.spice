* RESIDUAL RUNS
* The two charges of the residual bench on one step grid, shared by the bench and its reltol check.
.param code=4 charge=2f
Vsupply supply 0 {vdd}
Xhit near 0 straw_hit q={charge} t0=20n
Xbed near pad supply outp outn 0 testbed

.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
save v(xbed.xchan.canc_p) v(xbed.xchan.canc_n) v(outp) v(outn)
tran 20p 250n 0 20p
let vcanc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
let vout = v(outp) - v(outn)
wrdata residual_2.dat vcanc vout
alterparam charge=60f
reset
save v(xbed.xchan.canc_p) v(xbed.xchan.canc_n) v(outp) v(outn)
tran 20p 250n 0 20p
let vcanc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
let vout = v(outp) - v(outn)
wrdata residual_60.dat vcanc vout
.endc
