.subckt restorer inp inn outp outn ib vdd vss

* BIAS
* Mirrors keep one finger width per family, because this kit's current per micron moves with finger width.
XMB0 ib ib vss vss sg13_lv_nmos w=4u l=2u               ; ib diode, W/L under 4 per 10 uA
XMB1 pb ib vss vss sg13_lv_nmos w=4u l=2u               ; 1:1 copy of XMB0 into pb
XMB2 pl ib vss vss sg13_lv_nmos w=4u l=2u               ; 1:1 copy of XMB0 into pl
XMP0 pb pb vdd vdd sg13_lv_pmos w=12u l=1u              ; pb diode, 12 um finger as in XMT
* The tail's gate-drain overlap pulls pb away from vdd above a few MHz, and with an input offset
* the extra tail current reaches the outputs differentially. The cap holds pb on vdd.
XCPB pb vdd cap_cmim w=60u l=60u                        ; 5.4 pF, holds pb at 40 MHz
XMP1 pl pl vdd vdd sg13_lv_pmos w=16u l=1u ng=2         ; pl diode, L 1 um like its mirrors
XCPL pl vdd cap_cmim w=30u l=30u                        ; 1.35 pF, holds pl on vdd

* MAIN PAIR
* The pair's well sits on a filtered vdd, so the body effect lifts the tail by about 45 mV for the
* pair's margin at ffhot_low, where the canceller output sits at 0.32 V, and supply ripple stays off
* the mismatched bulks. XMT is long and narrow to keep its gds, its drain junction and its share of
* the pb error small.
XMT tail pb vdd vdd sg13_lv_pmos w=204u l=1u ng=17      ; ratio 17 to XMP0, W for ffhot_low margin
XM1 outn inp tail nw sg13_lv_pmos w=80u l=0.2u ng=8     ; gain 2.92 with 2.0 kohm loads
XM2 outp inn tail nw sg13_lv_pmos w=80u l=0.2u ng=8     ; matches XM1
XRNW vdd nw vss rhigh w=0.5u l=100u                     ; well RC to a quiet vdd, 0.3 Mohm
XCNW nw vss cap_cmim w=40u l=40u                        ; 2.4 pF, well corner near 0.2 MHz
XRLP outp vx vss rppd w=2u l=15.7u                      ; 2.0 kohm, gain and 2.15 ns pole
XRLN outn vx vss rppd w=2u l=15.7u                      ; matches XRLP
* The resistor under the diode restores the output CM that the larger feedback current takes away.
* It sets the sense-stage CM as well (about 5 mV there per mV here), so trim it with restorer_dc.
XMX vx vx vxs vss sg13_lv_nmos w=32u l=0.5u ng=4        ; vx diode, low overdrive for corner drift
XRX vxs vss vss rppd w=4u l=9.7u                        ; 0.65 kohm lifts vx 45 mV, trimmed
XCLP outp vss cap_cmim w=17u l=17u                      ; 0.44 pF, 2.15 ns pole with R_L
XCLN outn vss cap_cmim w=17u l=17u                      ; matches XCLP

* SENSE GAIN STAGE
XMG1 gn outp sg vss sg13_lv_nmos w=16u l=1u ng=2          ; sense pair, gain 11.9 with XRGP
XMG2 gp outn sg vss sg13_lv_nmos w=16u l=1u ng=2          ; matches XMG1
* The tail is a resistor because sg sits at about 0.17 V, below what an NMOS source needs.
XRGT sg vss vss rppd w=1u l=14u                         ; 3.6 kohm, 49 uA at 0.18 V
XMGLP gp pl vdd vdd sg13_lv_pmos w=39.5u l=1u ng=4      ; ratio trimmed to XMP1, sets sense CM
XMGLN gn pl vdd vdd sg13_lv_pmos w=39.5u l=1u ng=4      ; matches XMGLP
XRGP gp vz vss rppd w=0.5u l=120u                       ; 62 kohm, sense gain 11.9
XRGN gn vz vss rppd w=0.5u l=120u                       ; matches XRGP
XRZ vz vzd vss rppd w=0.5u l=40u                        ; 21 kohm, lifts vz above the XMZ diode
XMZ vzd vzd vss vss sg13_lv_nmos w=2u l=1u              ; vz diode, CM tracks transconductor V_th

* SATURATING TRANSCONDUCTOR AND INTEGRATOR
XMTA pa gp st vss sg13_lv_nmos w=5u l=1u                ; 5/1 lifts st for XMTT margin
XMTB pc gn st vss sg13_lv_nmos w=5u l=1u                ; matches XMTA
* L = 4 um keeps the tail current from creeping up as st follows the higher gate, which would widen the zone.
XMTT st ib vss vss sg13_lv_nmos w=1.6u l=4u             ; 2.3 uA tail, sets the current limit
XMPA pa pa vdd vdd sg13_lv_pmos w=6u l=1u               ; 6/1 keeps the mirror pole high
XMPC pc pc vdd vdd sg13_lv_pmos w=6u l=1u               ; matches XMPA
XMPO ci pa vdd vdd sg13_lv_pmos w=6u l=1u               ; 1:1 copy of XMPA into ci
XMPD nd pc vdd vdd sg13_lv_pmos w=6u l=1u               ; 1:1 copy of XMPC into nd
XMND nd nd vss vss sg13_lv_nmos w=0.6u l=2u             ; nd diode, 1:1 with XMNO
XMNO ci nd vss vss sg13_lv_nmos w=0.6u l=2u             ; matches XMND, pulls ci down
* C_I returns to vr, not vss, so any movement of vr reaches both feedback gates alike.
XCI ci vr cap_cmim w=46u l=46u                          ; 3.2 pF, loop crossover near 23 ns

* BASELINE REFERENCE
* XMRC copies XMF1 and takes its current out of the vr diode, so vr moves
* against ci and XMF2 mirrors XMF1 around the rest point. The two sinks then draw nearly the same total
* current, and the correction range is that total in either direction. The replicas run at full size
* because the integrator current flows through the vr diode, and with the sinks unequal its impedance
* puts a right-half-plane zero into the loop.
XMRS vr pl vdd vdd sg13_lv_pmos w=128u l=1u ng=16       ; ratio 8 to XMP1, about 90 uA
XMRD vr vr vrs vss sg13_lv_nmos w=16u l=0.5u ng=4       ; full-size XMF1 copy, low vr impedance
XRR vrs vss vss rppd w=1u l=8u                          ; matches XRFP degeneration
XMRC vr ci vrc vss sg13_lv_nmos w=16u l=0.5u ng=4       ; full-size XMF1 copy, gate on ci
XRRC vrc vss vss rppd w=1u l=8u                         ; matches XRFP degeneration
XCR vr vss cap_cmim w=10u l=10u                         ; 0.15 pF shunt on vr

* FEEDBACK PAIR
* L = 0.5 um keeps the gate capacitance on ci small next to C_I, so ci follows vr when vdd moves it.
XMF1 outp ci fp vss sg13_lv_nmos w=16u l=0.5u ng=4      ; 45 uA sink, sets correction range
XMF2 outn vr fn vss sg13_lv_nmos w=16u l=0.5u ng=4      ; matches XMF1, gate on vr
XRFP fp vss vss rppd w=1u l=8u                          ; 2.1 kohm degeneration, tail-less sink
XRFN fn vss vss rppd w=1u l=8u                          ; matches XRFP

.ends restorer
