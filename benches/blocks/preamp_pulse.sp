preamp response to a 25 fC hit, signal and dummy halves
.include ../lib/fixtures.spice
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Iibs vdd ibs 10u
Iibd vdd ibd 10u
Xls lads 0 straw_ladder
Xhit lads 0 straw_hit q=25f t0=20n
Cs lads ins 4.7n
Xs ins outs ibs vdd 0 preamp
Cls outs 0 320f
Xld ladd 0 straw_ladder
Cd ladd ind 4.7n
Xd ind outd ibd vdd 0 preamp
Cld outd 0 320f
.control
* ngspice-45 needs all six optran words; a failed operating point then stops the run
optran 1 1 1 0 1n 0
save outs outd
tran 20p 200n
let diff = v(outs) - v(outd)
meas tran base avg diff from=5n to=19n
let sig = diff - base
meas tran peak_v max sig from=20n to=200n
meas tran t_peak when sig=0.999*peak_v rise=1
let peak_mv = 1000*peak_v
let peak_ns = t_peak - 20n
echo "peak_mv = $&peak_mv"
echo "peak_ns = $&peak_ns"
.endc
.end
