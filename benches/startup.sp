Weytail start-up: supply ramps of 1 us and 10 ms from zero, bias core against its working point
.include ../design/channel.spice
.include lib/fixtures.spice
.param code=4 ramp=1u
Vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xbed near pad supply outp outn 0 testbed

* The level watched is the voltage across the bias core's rppd, proportional to its current. The target
* is the working operating point, so a core that stays off, or settles to a wrong state, never meets it.
* Settling is counted from power-up for the 1 us ramp and from the end of the ramp for the 10 ms one.
.options method=gear reltol=1e-4
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
op
let working = v(xbed.xchan.xbias.ns)
set working = "$&working"
save v(xbed.xchan.xbias.ns)
tran 10n 21u uic
let level = v(xbed.xchan.xbias.ns)
let target = 0*time + $working
let from = 0*time
wrdata startup_fast.dat level target from
alterparam ramp=10m
reset
save v(xbed.xchan.xbias.ns)
tran 1u 10.02m uic
let level = v(xbed.xchan.xbias.ns)
let target = 0*time + $working
let from = 0*time + 10m
wrdata startup_slow.dat level target from
.endc
.end
