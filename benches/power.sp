Weytail idle power: supply pin power over a transient with no hit
.include ../design/channel.spice
.include lib/fixtures.spice
.param code=4
Vsupply supply 0 {vdd}
Xbed near pad supply outp outn 0 testbed

.options method=gear reltol=1e-4
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
save v(xbed.vdd) i(vsupply)
tran 1n 500n
let pvdd = -v(xbed.vdd) * i(vsupply)
wrdata power.dat pvdd
.endc
.end
