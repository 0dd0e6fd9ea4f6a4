Weytail input impedance: AC current into the pin, pin current sensed, straw attached
.include ../design/channel.spice
.include lib/fixtures.spice
.param code=4
Vsupply supply 0 {vdd}
Iinject 0 pad dc 0 ac 1
Xbed near pad supply outp outn 0 testbed

.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 200meg
let zmag = mag(v(xbed.in) / i(v.xbed.vsense))
wrdata zin.dat zmag
.endc
.end
