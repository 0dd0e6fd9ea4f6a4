.subckt channel in in_dummy outp outn trim0 trim1 trim2 vdd vss

* BIAS
Xbias ib_sig ib_dum ib_inta ib_intb ib_canc ib_rest vdd vss bias

* PREAMP PAIR
Xpre_sig in sig ib_sig vdd vss preamp
Xpre_dum in_dummy dum ib_dum vdd vss preamp

* SHAPING CHAIN
Xinta sig dum inta_p inta_n ib_inta vdd vss integrator_a
Xintb inta_p inta_n intb_p intb_n ib_intb vdd vss integrator_b
Xcanc intb_p intb_n canc_p canc_n trim0 trim1 trim2 ib_canc vdd vss canceller
Xrest canc_p canc_n outp outn ib_rest vdd vss restorer

* WIRE LOADS
* Estimates for a compact floorplan: the input nets carry their pad and route, the signal nets
* about 100 um of paired route each, the bias lines run across the whole channel. The canceller's
* outputs have none, because its extraction carries their wiring.
XCw_in in vss cparasitic c=100f
XCw_ind in_dummy vss cparasitic c=100f
XCw_sig sig vss cparasitic c=20f
XCw_dum dum vss cparasitic c=20f
XCw_ap inta_p vss cparasitic c=20f
XCw_an inta_n vss cparasitic c=20f
XCw_bp intb_p vss cparasitic c=20f
XCw_bn intb_n vss cparasitic c=20f
XCw_op outp vss cparasitic c=20f
XCw_on outn vss cparasitic c=20f
XCw_b1 ib_sig vss cparasitic c=10f
XCw_b2 ib_dum vss cparasitic c=10f
XCw_b3 ib_inta vss cparasitic c=10f
XCw_b4 ib_intb vss cparasitic c=10f
XCw_b5 ib_canc vss cparasitic c=10f
XCw_b6 ib_rest vss cparasitic c=10f
.ends channel
