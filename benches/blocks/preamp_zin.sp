preamp input impedance with the straw ladder attached
.include ../lib/fixtures.spice
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Xl lad 0 straw_ladder
Cc lad pin 4.7n
Iin 0 pin dc 0 ac 1
Vsense pin in 0
Xp in out ib vdd 0 preamp
Cl out 0 320f
.control
* ngspice-45 needs all six optran words; a failed operating point then stops the run
optran 1 1 1 0 1n 0
ac dec 50 1meg 1g
let zin = mag(v(in)/i(vsense))
meas ac zin_min min zin from=2meg to=100meg
meas ac zin_max max zin from=2meg to=100meg
meas ac zin_10 find zin at=10meg
meas ac zin_100 find zin at=100meg
echo "zin_min = $&zin_min"
echo "zin_max = $&zin_max"
meas ac z2 find zin at=2meg
meas ac z30 find zin at=30meg
meas ac z50 find zin at=50meg
meas ac z200 find zin at=200meg
.endc
.end
