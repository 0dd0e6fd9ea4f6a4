Weytail pulse shape against an ideal pole-zero chain, 25 fC hit, trim code 4
.include ../../design/channel.spice
.include ../lib/fixtures.spice
.param code=4
Vsupply supply 0 {vdd}

* TRANSISTOR CHANNEL
Xhit near 0 straw_hit q=25f t0=20n
Xbed near pad supply outp outn 0 testbed

* IDEAL SECTIONS
* Each section is an RC behind an ideal buffer, so it sees no load. The preamp is a 300 ohm input
* whose current is multiplied by 10 kohm, and every later section takes a differential input.
.subckt ideal_preamp in out
Rin in 0 300
Egain a 0 in 0 {-10k/300}
Rpole a out 1k
Cpole out 0 2.15p
.ends ideal_preamp

.subckt ideal_integrator_a inp inn out
Egain a 0 inp inn 4
Rpole a out 1k
Cpole out 0 2.15p
.ends ideal_integrator_a

.subckt ideal_integrator_b inp inn out
Egain a 0 inp inn {0.727*13.2/2.15}
Rzero a z 13.2k
Czero a z 1p
Rdivide z 0 {1/(1/2.15k - 1/13.2k)}
Ebuffer b 0 z 0 1
Rpole b out 1k
Cpole out 0 1.15p
.ends ideal_integrator_b

.subckt ideal_canceller inp inn out zero=163 pole=58.82 pair=2.15
Egain a 0 inp inn 0.832
Rzero a z {zero*1k}
Czero a z 1p
Rdivide z 0 {1/(1/(pole*1k) - 1/(zero*1k))}
Ebuffer b 0 z 0 3
Rpole b out 1k
Cpole out 0 {pair*1p}
.ends ideal_canceller

.subckt ideal_restorer inp inn out
Egain a 0 inp inn 3
Rpole a out 1k
Cpole out 0 2.15p
.ends ideal_restorer

* IDEAL CHAIN ON THE LADDER
* Five 2.15 ns poles in all, the last one in place of the restorer, which has no baseline loop here.
Xhit_ideal near_ideal 0 straw_hit q=25f t0=20n
Xstraw_ideal near_ideal 0 straw_ladder
Ccouple_ideal near_ideal in_ideal 4.7n
Xpre_ideal in_ideal pre_ideal ideal_preamp
Xinta_ideal pre_ideal 0 inta_ideal ideal_integrator_a
Xintb_ideal inta_ideal 0 intb_ideal ideal_integrator_b
Xcanc_ideal intb_ideal 0 canc_ideal ideal_canceller
Xout_ideal canc_ideal 0 out_ideal ideal_restorer

* IDEAL CHAIN WITHOUT THE LADDER
* The hit is drawn straight from the coupling capacitor. The 10 Mohm stands in for the ladder's
* high-voltage feed, which gives the operating point its DC path.
Xhit_bare near_bare 0 straw_hit q=25f t0=20n
Rfeed_bare near_bare 0 10meg
Ccouple_bare near_bare in_bare 4.7n
Xpre_bare in_bare pre_bare ideal_preamp
Xinta_bare pre_bare 0 inta_bare ideal_integrator_a
Xintb_bare inta_bare 0 intb_bare ideal_integrator_b
Xcanc_bare intb_bare 0 canc_bare ideal_canceller
Xout_bare canc_bare 0 out_bare ideal_restorer

* ONE IDEAL BLOCK ON THE TRANSISTOR NODES
* Each section takes the previous transistor node, so its output differs from the transistor node
* by that one block alone.
Xinta_step xbed.xchan.sig xbed.xchan.dum inta_step ideal_integrator_a
Xintb_step xbed.xchan.inta_p xbed.xchan.inta_n intb_step ideal_integrator_b
Xcanc_step xbed.xchan.intb_p xbed.xchan.intb_n canc_step ideal_canceller
* The canceller's own code-4 zero and pole and its pair pole at typ (canceller_trim, canceller_ac).
Xcanc_typ_step xbed.xchan.intb_p xbed.xchan.intb_n canc_typ_step ideal_canceller zero=167.9 pole=60.65 pair=2.28

* IDEAL REST OF THE CHAIN ON THE TRANSISTOR NODES
* The canceller output with the transistor chain up to one node and ideal blocks after it.
Xinta_from_pre xbed.xchan.sig xbed.xchan.dum inta_from_pre ideal_integrator_a
Xintb_from_pre inta_from_pre 0 intb_from_pre ideal_integrator_b
Xcanc_from_pre intb_from_pre 0 canc_from_pre ideal_canceller
Xintb_from_inta xbed.xchan.inta_p xbed.xchan.inta_n intb_from_inta ideal_integrator_b
Xcanc_from_inta intb_from_inta 0 canc_from_inta ideal_canceller

.options method=gear reltol=1e-4
.control
optran 1 1 1 0 1n 0
tran 20p 300n 0 20p

let pre = v(xbed.xchan.sig) - v(xbed.xchan.dum)
let inta = v(xbed.xchan.inta_p) - v(xbed.xchan.inta_n)
let intb = v(xbed.xchan.intb_p) - v(xbed.xchan.intb_n)
let canc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
let out = v(outp) - v(outn)
let pre_ideal = v(pre_ideal)
let inta_ideal = v(inta_ideal)
let intb_ideal = v(intb_ideal)
let canc_ideal = v(canc_ideal)
let out_ideal = v(out_ideal)
let pre_bare = v(pre_bare)
let inta_bare = v(inta_bare)
let intb_bare = v(intb_bare)
let canc_bare = v(canc_bare)
let out_bare = v(out_bare)
let inta_step = v(inta_step)
let intb_step = v(intb_step)
let canc_step = v(canc_step)
let canc_typ_step = v(canc_typ_step)
let canc_from_pre = v(canc_from_pre)
let canc_from_inta = v(canc_from_inta)

* SHOULDER AND PEAKING TIME
* Every trace is taken above its level just before the hit and turned positive, then read at its
* peak and 20 and 50 ns later, in % of the peak. Times are from the hit, on the 20 ps time step.
foreach trace pre inta intb canc out pre_ideal inta_ideal intb_ideal canc_ideal out_ideal pre_bare inta_bare intb_bare canc_bare out_bare inta_step intb_step canc_step canc_typ_step canc_from_pre canc_from_inta
  meas tran level_before find $trace at=19.9n
  let shifted = $trace - level_before
  meas tran top max shifted from=20n to=250n
  meas tran bottom min shifted from=20n to=250n
  let upright = shifted * (top + bottom) / abs(top + bottom)
  meas tran height max upright from=20n to=250n
  meas tran peak_at max_at upright from=20n to=250n
  let after20 = peak_at + 20n
  let after50 = peak_at + 50n
  meas tran level20 find upright at=$&after20
  meas tran level50 find upright at=$&after50
  let {$trace}_peak_ns = 1e9 * (peak_at - 20n)
  let {$trace}_shoulder20_pct = 100 * level20 / height
  let {$trace}_shoulder50_pct = 100 * level50 / height
  print {$trace}_peak_ns {$trace}_shoulder20_pct {$trace}_shoulder50_pct
end
.endc
.end
