preamp shunt feedback loop gain with the straw ladder attached
.include ../lib/fixtures.spice
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Xl lad 0 straw_ladder
Cc lad in 4.7n
Xp in out ib vdd 0 preamp
Cl out 0 320f
.control
* ngspice-45 needs all six optran words; a failed operating point then stops the run
optran 1 1 1 0 1n 0
alter v.xp.vprobe_fb acmag=1
alter i.xp.iprobe_fb acmag=0
ac dec 50 100k 10g
let vx1 = v(xp.fb)
let vy1 = v(xp.d)
alter v.xp.vprobe_fb acmag=0
alter i.xp.iprobe_fb acmag=1
ac dec 50 100k 10g
* Middlebrook: fb drives the loop forward, d returns it
let tv = -ac1.vy1/ac1.vx1
let iy = -i(v.xp.vprobe_fb)
let ix = iy - 1
let ti = -iy/ix
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac t_lf find tmag at=1meg
meas ac f_unity when tmag=1 fall=1
meas ac ph_unity find tph at=f_unity
let pm_deg = 180 + ph_unity
echo "pm_deg = $&pm_deg"
.endc
.end
