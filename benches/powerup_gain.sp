Weytail power-up gain: 25 fC hits at set times after a 1 us supply ramp from zero, against a late reference hit
.include ../design/channel.spice
.include lib/fixtures.spice
.param code=4 ramp=1u
Vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xbed near pad supply outp outn 0 testbed

* HITS
* The last hit is the reference. It comes long after integrator_a's gates are within 1 mV of their bias.
Vstrike near strike 0
Xhit5 strike 0 timed_hit t0=5u
Xhit10 strike 0 timed_hit t0=10u
Xhit15 strike 0 timed_hit t0=15u
Xhit20 strike 0 timed_hit t0=20u
Xhit25 strike 0 timed_hit t0=25u
Xhit30 strike 0 timed_hit t0=30u
Xhit35 strike 0 timed_hit t0=35u
Xhit40 strike 0 timed_hit t0=40u
Xhit60 strike 0 timed_hit t0=60u
Xhit80 strike 0 timed_hit t0=80u
Xhit120 strike 0 timed_hit t0=120u
Xhit160 strike 0 timed_hit t0=160u
Xhit390 strike 0 timed_hit t0=390u

* ngspice has one max step for the whole run, and 50 ps over 400 us would take hours. Each hit therefore
* brings a pulse source whose edges are breakpoints every 50 ps from 1 ns before the hit to 30 ns after it.
* The pulse width must not be zero, because ngspice then stretches it to the stop time.
.subckt timed_hit near vss t0=20n
Xhit near vss straw_hit q=25f t0={t0}
Vguide guide vss pulse(0 1 {t0-1n} 50p 50p 50p 150p 210)
Rguide guide vss 1k
.ends timed_hit

.options method=gear reltol=1e-4
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
op
let working_gate = (v(xbed.xchan.xinta.gp) + v(xbed.xchan.xinta.gn))/2
set working_gate = "$&working_gate"

save v(outp) v(outn) v(xbed.xchan.xinta.gp) v(xbed.xchan.xinta.gn) i(vstrike)
tran 50n 400u 0 50n uic
let diff = v(outp) - v(outn)
let hit = i(vstrike)
let gate = (v(xbed.xchan.xinta.gp) + v(xbed.xchan.xinta.gn))/2
let gate_working = 0*time + $working_gate
wrdata powerup_gain.dat diff hit gate gate_working
.endc
.end
