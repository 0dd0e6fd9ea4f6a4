preamp noise with the straw ladder attached
.include ../lib/fixtures.spice
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Xl lad 0 straw_ladder
Cc lad pin 4.7n
Iin pin 0 dc 0 ac 1
Vsense pin in 0
Xp in out ib vdd 0 preamp
Cl out 0 320f
.control
* ngspice-45 needs all six optran words; a failed operating point then stops the run
optran 1 1 1 0 1n 0
noise v(out) iin lin 4000 250k 1g
setplot noise1
let in_pa = 1e12*inoise_spectrum
* lin grid of 250 kHz steps, so index k is (k + 1) * 250 kHz
let in_10m_pa = in_pa[39]
let in_40m_pa = in_pa[159]
let in_100m_pa = in_pa[399]
let f_check = frequency[159]
echo "f_check = $&f_check"
echo "in_10m_pa = $&in_10m_pa"
echo "in_40m_pa = $&in_40m_pa"
echo "in_100m_pa = $&in_100m_pa"
wrdata preamp_noise_spectrum.txt onoise_spectrum
ac lin 4000 250k 1g
wrdata preamp_tz_spectrum.txt v(out)
.endc
.end
