preamp transimpedance and pole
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
ac dec 100 100k 1g
* current drawn out of the pin, so out rises for a positive figure
let tz = real(v(out)/(-i(vsense)))
let tzmag = mag(v(out)/i(vsense))
meas ac tz_ohm find tz at=2meg
meas ac tz_ref find tzmag at=2meg
let tzrel = tzmag/tz_ref
meas ac f3db when tzrel=0.7071 fall=1
let tz_pole_ns = 1e9/(2*pi*f3db)
echo "tz_pole_ns = $&tz_pole_ns"
.endc
.end
