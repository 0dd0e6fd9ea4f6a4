Weytail input impedance deck with an ideal 300 ohm in place of the preamp
.include ../lib/fixtures.spice
Xstraw near 0 straw_ladder
Ccouple near pad 4.7n
Iinject 0 pad dc 0 ac 1
Vsense pad in 0
Rideal in 0 300

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 200meg
let zmag = mag(v(in) / i(vsense))
wrdata zin.dat zmag
.endc
.end
