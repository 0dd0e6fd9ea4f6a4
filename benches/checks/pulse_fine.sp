Weytail pulse at a 10 ps step: 25 fC hit at the near end, trim code 4
.include ../../design/channel.spice
.include ../lib/fixtures.spice
.param code=4
Vsupply supply 0 {vdd}
Xhit near 0 straw_hit q=25f t0=20n
Xbed near pad supply outp outn 0 testbed

.options method=gear reltol=1e-4
.control
optran 1 1 1 0 1n 0
save v(outp) v(outn)
tran 10p 400n 0 10p
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata pulse.dat vout
.endc
.end
