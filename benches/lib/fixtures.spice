* STRAW LADDER
* 2 m straw in 20 sections of 10 cm: 1.1 uH/m, 10.5 pF/m, 1120 ohm/m. The far end returns through
* 10 Mohm, the anode's high-voltage feed, so the operating point has a DC path. The ladder's own
* resistors are noiseless so that the ENC is the electronics' alone.
.subckt straw_ladder near vss
R1 near n1a 112 noisy=0
L1 n1a n1 0.11u
C1 n1 vss 1.05p
R2 n1 n2a 112 noisy=0
L2 n2a n2 0.11u
C2 n2 vss 1.05p
R3 n2 n3a 112 noisy=0
L3 n3a n3 0.11u
C3 n3 vss 1.05p
R4 n3 n4a 112 noisy=0
L4 n4a n4 0.11u
C4 n4 vss 1.05p
R5 n4 n5a 112 noisy=0
L5 n5a n5 0.11u
C5 n5 vss 1.05p
R6 n5 n6a 112 noisy=0
L6 n6a n6 0.11u
C6 n6 vss 1.05p
R7 n6 n7a 112 noisy=0
L7 n7a n7 0.11u
C7 n7 vss 1.05p
R8 n7 n8a 112 noisy=0
L8 n8a n8 0.11u
C8 n8 vss 1.05p
R9 n8 n9a 112 noisy=0
L9 n9a n9 0.11u
C9 n9 vss 1.05p
R10 n9 n10a 112 noisy=0
L10 n10a n10 0.11u
C10 n10 vss 1.05p
R11 n10 n11a 112 noisy=0
L11 n11a n11 0.11u
C11 n11 vss 1.05p
R12 n11 n12a 112 noisy=0
L12 n12a n12 0.11u
C12 n12 vss 1.05p
R13 n12 n13a 112 noisy=0
L13 n13a n13 0.11u
C13 n13 vss 1.05p
R14 n13 n14a 112 noisy=0
L14 n14a n14 0.11u
C14 n14 vss 1.05p
R15 n14 n15a 112 noisy=0
L15 n15a n15 0.11u
C15 n15 vss 1.05p
R16 n15 n16a 112 noisy=0
L16 n16a n16 0.11u
C16 n16 vss 1.05p
R17 n16 n17a 112 noisy=0
L17 n17a n17 0.11u
C17 n17 vss 1.05p
R18 n17 n18a 112 noisy=0
L18 n18a n18 0.11u
C18 n18 vss 1.05p
R19 n18 n19a 112 noisy=0
L19 n19a n19 0.11u
C19 n19 vss 1.05p
R20 n19 n20a 112 noisy=0
L20 n20a far 0.11u
C20 far vss 1.05p
Rfeed far vss 10meg noisy=0
.ends straw_ladder

* DETECTOR HIT
* Current drawn out of the near end: (q/47.29 ns)(1.49 ns delta + exp(-t/13.2 ns) + 0.2 exp(-t/163 ns)),
* starting at t0. The delta is a 0.1 ns rectangle with 1 ps edges in a PWL source, whose breakpoints fix
* its charge whatever the time step; a rectangle of u() steps has none and moved the 25 fC peak by 1%.
.subckt straw_hit near vss q=25f t0=20n
Idelta near vss PWL(0 0 {t0} 0 {t0+1p} {14.9*q/47.29n} {t0+100p} {14.9*q/47.29n} {t0+101p} 0)
Btail near vss I = {q/47.29n} * u(time-{t0}) * (exp(-(time-{t0})/13.2n) + 0.2*exp(-(time-{t0})/163n))
.ends straw_hit

* DELTA
* A 0.1 ns rectangle of charge q drawn out of the near end, for the ENC's output peak per electron.
.subckt straw_delta near vss q=0.1f t0=20n
Idelta near vss PWL(0 0 {t0} 0 {t0+1p} {q/0.1n} {t0+100p} {q/0.1n} {t0+101p} 0)
.ends straw_delta

* OUTPUT LOAD
* The discriminator input that follows the channel: an sg13_lv_nmos gate of W/L = 4/0.5 um and 50 fF on each output.
.subckt output_load outp outn vss
XMp vss outp vss vss sg13_lv_nmos w=4u l=0.5u
XMn vss outn vss vss sg13_lv_nmos w=4u l=0.5u
Cp outp vss 50f
Cn outn vss 50f
.ends output_load

* TEST BED
* Both straws with their coupling capacitors, the pin-current sense, the supply's source resistance, the
* trim pins driven through 1 kohm from the global parameter code, the channel and its load. The deck
* drives supply and applies the hit or an AC source at near.
.subckt testbed near pad supply outp outn vss
Rsupply supply vdd 1
Vtrim0 drive0 vss {vdd*(code - 2*floor(code/2))}
Vtrim1 drive1 vss {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim2 drive2 vss {vdd*floor(code/4)}
Rtrim0 drive0 trim0 1k
Rtrim1 drive1 trim1 1k
Rtrim2 drive2 trim2 1k
Xstraw near vss straw_ladder
Ccouple near pad 4.7n
Vsense pad in 0
Xstraw_dummy near_dummy vss straw_ladder
Ccouple_dummy near_dummy in_dummy 4.7n
Xchan in in_dummy outp outn trim0 trim1 trim2 vdd vss channel
Xload outp outn vss output_load
.ends testbed
