preamp open-loop gain against the width and tap ratio
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Xp in out ib vdd 0 preamp
Cl out 0 320f

* gate driven and drain shorted through 1 F, so the operating point stays the closed-loop one
Vac drive 0 dc 0 ac 1
Cbig drive in 1
Vy xp.d ny 0
Cy ny 0 1
Iy 0 xp.d dc 0 ac 0
.control
* ngspice-45 needs all six optran words; a failed operating point then stops the run
optran 1 1 1 0 1n 0
ac lin 1 1meg 1meg
let gm_short = real(i(vy))
alter vac acmag=0
alter iy acmag=1
alter cy c=1e-30
ac lin 1 1meg 1meg
let ytot = real(1/v(xp.d))
let yf = real(i(vac)/v(xp.d))
let a_open = (abs(ac1.gm_short) + yf)/(ytot - yf)
* W0/W1 = 32 and M1 on the tap at two thirds of the drain swing
let a_err_pct = 100*(a_open/48 - 1)
echo "a_open = $&a_open"
echo "a_err_pct = $&a_err_pct"
let rf_ohm = 1/yf
echo "rf_ohm = $&rf_ohm"
.endc
.end
