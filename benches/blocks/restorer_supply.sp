restorer supply: differential output per volt on vdd, 1 to 100 MHz
.include ../lib/fixtures.spice
.options method=gear reltol=1e-4

* SUPPLY, BIAS, INPUT
Vdd vdd 0 {vdd} ac 1
Iib vdd ib 10u
* The canceller output CM as the channel gives it (0.24 V at slow, 0.35 V at typ, 0.41 V at ffhot_low, 0.46 V at fast).
Bcm cmi 0 V = 0.0504 + 0.00136*temper + 0.225*{vdd}
Rsp cmi inp 5k
Rsn cmi inn 5k

* BLOCK AND LOAD
XR inp inn outp outn ib vdd 0 restorer
XL outp outn 0 output_load
XWP outp 0 cparasitic c=20f
XWN outn 0 cparasitic c=20f

.control
optran 1 1 1 0 1n 0
op
ac dec 10 1meg 100meg
let dout = mag(v(outp) - v(outn))
let cm = mag(v(outp) + v(outn))/2
let restorer_supply_db = 20*log10(vecmax(dout))
let restorer_supply_cm_db = 20*log10(vecmax(cm))
print restorer_supply_db restorer_supply_cm_db
.endc
.end
