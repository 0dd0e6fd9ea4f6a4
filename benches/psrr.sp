Weytail supply rejection: AC on the supply, differential output
.include ../design/channel.spice
.include lib/fixtures.spice
.param code=4
Vsupply supply 0 dc {vdd} ac 1
Xbed near pad supply outp outn 0 testbed

.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
ac dec 40 500k 200meg
let ratio = mag(v(xbed.vdd) / (v(outp) - v(outn)))
let cancellercm = mag((v(xbed.xchan.canc_p) + v(xbed.xchan.canc_n)) / 2 / v(xbed.vdd))
wrdata psrr.dat ratio cancellercm
.endc
.end
