Weytail residual: canceller output at 2 fC and 60 fC, trim code 4, one step grid
.include ../design/channel.spice
.include lib/fixtures.spice
.param code=4 charge=2f
Vsupply supply 0 {vdd}
Xhit near 0 straw_hit q={charge} t0=20n
Xbed near pad supply outp outn 0 testbed

* Both charges share a 20 ps maximum step and tight tolerances, because the 2 fC residual is tens of
* microvolts at the limit. abstol stays at 1e-13: at 1e-15 the operating point does not converge at
* the fast corner.
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-13
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
save v(xbed.xchan.canc_p) v(xbed.xchan.canc_n)
tran 20p 250n 0 20p
let vcanc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
wrdata residual_2.dat vcanc
alterparam charge=60f
reset
save v(xbed.xchan.canc_p) v(xbed.xchan.canc_n)
tran 20p 250n 0 20p
let vcanc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
wrdata residual_60.dat vcanc
.endc
.end
