preamp supply tracking of the load gates and the drain current per supply volt
.include ../lib/fixtures.spice
.options method=gear reltol=1e-4
Vdd vdd 0 dc {vdd} ac 1
Vquiet quiet 0 {vdd}
Iib quiet ib 10u
Xl lad 0 straw_ladder
Cc lad in 4.7n
Xp in out ib vdd 0 preamp
Cl out 0 320f

* AC short on the drain to read the current from vdd
Vy xp.d ny 0
Cy ny 0 1

.control
* ngspice-45 needs all six optran words; a failed operating point then stops the run
optran 1 1 1 0 1n 0
ac lin 3 1meg 81meg
let bpf_lag = mag(1 - v(xp.bpf))
let cpf_lag = mag(1 - v(xp.cpf))
let s1_lag = mag(1 - v(xp.s1))
let i_drain_ua = 1e6*mag(i(vy))
let bpf_lag_1m = bpf_lag[0]
let cpf_lag_1m = cpf_lag[0]
let s1_lag_1m = s1_lag[0]
let i_drain_1m_ua = i_drain_ua[0]
let i_drain_41m_ua = i_drain_ua[1]
echo "bpf_lag_1m = $&bpf_lag_1m"
echo "cpf_lag_1m = $&cpf_lag_1m"
echo "s1_lag_1m = $&s1_lag_1m"
echo "i_drain_1m_ua = $&i_drain_1m_ua"
echo "i_drain_41m_ua = $&i_drain_41m_ua"

* open drain: the output common mode per supply volt
alter cy c=1e-30
ac lin 3 1meg 81meg
let cm = mag(v(out))
let out_1m = cm[0]
let out_41m = cm[1]
let out_81m = cm[2]
echo "out_per_vdd_1m = $&out_1m"
echo "out_per_vdd_41m = $&out_41m"
echo "out_per_vdd_81m = $&out_81m"
.endc
.end
