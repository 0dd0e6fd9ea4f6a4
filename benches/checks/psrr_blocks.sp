Weytail supply rejection by block: largest output per supply from 1 to 100 MHz, in dB, with the supply reaching one block (or the preamp pair) at a time
.include ../lib/fixtures.spice
.param code=4
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vbias vdd vdd_bias dc 0 ac 0
Vsig vdd vdd_sig dc 0 ac 0
Vdum vdd vdd_dum dc 0 ac 0
Vinta vdd vdd_inta dc 0 ac 0
Vintb vdd vdd_intb dc 0 ac 0
Vcanc vdd vdd_canc dc 0 ac 0
Vrest vdd vdd_rest dc 0 ac 0
Vtrim2 trim2 0 {vdd}
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k

* CHANNEL WITH ONE SUPPLY NET A BLOCK
Xstraw near 0 straw_ladder
Ccouple near in 4.7n
Xstraw_dummy near_dummy 0 straw_ladder
Ccouple_dummy near_dummy in_dummy 4.7n
Xbias ib_sig ib_dum ib_inta ib_intb ib_canc ib_rest vdd_bias 0 bias
Xpre_sig in sig ib_sig vdd_sig 0 preamp
Xpre_dum in_dummy dum ib_dum vdd_dum 0 preamp
Xinta sig dum inta_p inta_n ib_inta vdd_inta 0 integrator_a
Xintb inta_p inta_n intb_p intb_n ib_intb vdd_intb 0 integrator_b
Xcanc intb_p intb_n canc_p canc_n trim0 trim1 trim2 ib_canc vdd_canc 0 canceller
Xrest canc_p canc_n outp outn ib_rest vdd_rest 0 restorer
Xload outp outn 0 output_load

.control
optran 1 1 1 0 1n 0
foreach block bias inta intb canc rest
  alter v$block acmag=1
  ac dec 10 1meg 100meg
  let gain = mag(v(outp) - v(outn))
  let worst = 20*log10(vecmax(gain))
  echo "{$block}_db = $&worst"
  alter v$block acmag=0
end
alter vsig acmag=1
alter vdum acmag=1
ac dec 10 1meg 100meg
let gain = mag(v(outp) - v(outn))
let worst = 20*log10(vecmax(gain))
echo "preamp_db = $&worst"
.endc
.end
