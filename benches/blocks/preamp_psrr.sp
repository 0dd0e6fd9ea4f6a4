preamp supply entry, signal and dummy halves with the M1 stack of the dummy 4% wide
.include ../lib/fixtures.spice
.options method=gear reltol=1e-4
Vdd vdd 0 dc {vdd} ac 1
Iibs vdd ibs 10u
Iibd vdd ibd 10u
Xls lads 0 straw_ladder
Cs lads ins 4.7n
Xs ins outs ibs vdd 0 preamp
Cls outs 0 320f
Xld ladd 0 straw_ladder
Cd ladd ind 4.7n
Xd ind outd ibd vdd 0 preamp
Cld outd 0 320f

* AC short on the signal half drain to read the admittance from vdd
Vy xs.d ny 0
Cy ny 0 1
.control
* ngspice-45 needs all six optran words; a failed operating point then stops the run
optran 1 1 1 0 1n 0
* the AC short holds no DC, so the operating point is untouched
alter cy c=1e-30
alter @n.xd.xm1a.nsg13_lv_nmos[mult]=1.04
alter @n.xd.xm1b.nsg13_lv_nmos[mult]=1.04
ac lin 1 40meg 40meg
let diff = mag(v(outs) - v(outd))
let diff_db = 20*log10(diff)
echo "diff_per_vdd_40m = $&diff"
echo "diff_per_vdd_40m_db = $&diff_db"
alter cy c=1
ac lin 1 40meg 40meg
let y_us = 1e6*mag(i(vy))
let c_ff = 1e15*mag(i(vy))/(2*pi*40e6)
echo "y_drain_us = $&y_us"
echo "y_drain_ff = $&c_ff"
.endc
.end
