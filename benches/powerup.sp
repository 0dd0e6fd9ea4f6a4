Weytail power-up: channel outputs and integrator_a's gates after a 1 us supply ramp from zero, against their working point
.include ../design/channel.spice
.include lib/fixtures.spice
.param code=4 ramp=1u
Vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xbed near pad supply outp outn 0 testbed

* The canceller and restorer set the output common mode and the two halves match, so the outputs settle
* within microseconds whatever the stages ahead of them do. integrator_a's gate common mode is recorded
* as well, because it reaches its bias only through 5.8 Mohm of rhigh.
.options method=gear reltol=1e-4
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
op
let working_cm = (v(outp) + v(outn))/2
let working_diff = v(outp) - v(outn)
let working_gate = (v(xbed.xchan.xinta.gp) + v(xbed.xchan.xinta.gn))/2
set working_cm = "$&working_cm"
set working_diff = "$&working_diff"
set working_gate = "$&working_gate"

* A gate error under 1 V decays to 1 mV in 7 time constants, about 200 us at the worst 28 us, so the
* stop at 400 us leaves some 200 us inside the band after the slowest settling.
save v(outp) v(outn) v(xbed.xchan.xinta.gp) v(xbed.xchan.xinta.gn)
tran 50n 400u 0 50n uic
let cm = (v(outp) + v(outn))/2
let diff = v(outp) - v(outn)
let gate = (v(xbed.xchan.xinta.gp) + v(xbed.xchan.xinta.gn))/2
let cm_working = 0*time + $working_cm
let diff_working = 0*time + $working_diff
let gate_working = 0*time + $working_gate
wrdata powerup.dat cm diff gate cm_working diff_working gate_working
.endc
.end
