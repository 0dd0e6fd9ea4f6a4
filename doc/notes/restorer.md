# Restorer

## Design

The input pair is PMOS (80/0.2 um each, about 100 uA each) because the canceller output sits at 0.31 to 0.35 V. Its bulk is tied to vdd. The body effect lifts the tail by about 50 mV, which the pair needs at ffhot_low, where both thresholds are lowest. Drains are `outn` (gate `inp`) and `outp` (gate `inn`), so the block is non-inverting. Each drain has a 2.0 kohm rppd load to `vx`, an NMOS diode (32/0.5 um), so the output CM is one NMOS V_GS plus the load drop. A 17 um square cmim on each output sets the 2.15 ns pole together with roughly 0.6 pF of device capacitance, the output_load fixture and 20 fF of wire.

Baseline restoration:

- A sense stage (NMOS pair 16/1 um) amplifies outp - outn by 11.9. Its tail is a 3.6 kohm rppd, because the common source node sits at about 0.17 V, and an NMOS current source needs about 0.3 V in this kit at ffhot_low. Its loads are PMOS current sources from their own L = 1 um diode, with 62 kohm rppd resistors to `vz` (an NMOS diode under a 21 kohm rppd). The sense tail current is the load drop over an rppd, so it follows the reference current, and the sense output CM tracks the transconductor's threshold.
- A saturating transconductor (NMOS pair 5/1 um in weak inversion, 2.3 uA tail) drives `ci` through a PMOS mirror and a PMOS-to-NMOS mirror, so `ci` can sit low enough for the feedback devices. C_I is a 46 um square cmim (3.2 pF) from `ci` to `vr`.
- The feedback devices are two degenerated NMOS sinks (16/0.5 um, 2.1 kohm rppd each, 45 uA at typ) with no tail, because a tail source would not fit under the 0.42 V output CM at ffhot_low. XMF1 takes its gate from `ci` and pulls from `outp`. XMF2 takes its gate from `vr` and pulls from `outn`.
- `vr` is a diode-connected copy of the feedback device (XMRD, same size and degeneration), fed with about 90 uA from a PMOS mirror of `pl`. A second copy, XMRC, has its gate on `ci` and draws its current out of the `vr` diode. When `ci` rises, XMF1 pulls more and `vr` falls, so XMF2 pulls less by the same amount. The sum of the two sink currents stays close to its rest value, and the loop can move the difference between them by up to that sum in either direction.

C_I returns to `vr` rather than to vss. `vr` follows the supply through the output conductance of its PMOS source, and this way it moves both feedback gates alike. With C_I to vss, the same movement reached the outputs differentially (see below).

The extra sink current lowers the load current by about 18 uA per side. A 0.65 kohm rppd (XRX) under the `vx` diode lifts `vx` by about 45 mV, so the output CM, and with it the sense-stage CM, stays where it was. The sense-stage CM moves about 5 mV per mV of output CM, and the transconductor margins at slow and ffhot_low leave little room, so XRX is trimmed with restorer_dc at all four corners.

The loop probes `Vprobe_blr_p`/`_n` and `Iprobe_blr_p`/`_n` sit between each output and the sense-stage gate. The block draws 356 uA at typ (restorer_dc, typ).

Benches drive the inputs at 0.33 V CM through 5 kohm and load the outputs with output_load and 20 fF of wire. restorer_ac opens the loop by making C_I 1 F, which ties `ci` to `vr` at every frequency of the sweep. restorer_zone holds `ci` at `vr` through a 0 V source and reads its current. restorer_supply puts 1 V of AC on vdd with ideal 10 uA into `ib`. restorer_range sweeps a differential input offset from zero in each direction with the loop closed and prints `range_mv`, the smaller of the two offsets up to which the output offset stays within 2 mV of its value at zero input.

## Loop time constant

We set the loop crossover near 23 ns at typ (17.1 ns at slow, 31.7 ns at ffhot_low). The longer time constant cuts less of the short pulse, which lowers the ENC, and it keeps every extra pole (sense output, mirrors, the 2.15 ns output) well above crossover. When this time constant was chosen, the ENC at typ was 1713 e against 2147 e with the round-1 restorer (noise, typ, both runs on the same upstream blocks). A longer time constant would push fast and ffhot_low further past 30 ns.

## Measured figures

| Figure | Deck | typ | slow | fast | ffhot_low |
|---|---|---|---|---|---|
| Correction range (`range_mv`, + / - direction) | restorer_range | 57.5 mV (86.5 / 57.5) | 49.0 mV (67.5 / 49.0) | 62.0 mV (92.5 / 62.0) | 61.5 mV (81.5 / 61.5) |
| Gain, loop open | restorer_ac | 2.95 | 3.41 | 2.58 | 2.46 |
| Pole, loop open (-3 dB) | restorer_ac | 2.24 ns | 2.51 ns | 2.00 ns | 1.97 ns |
| Sense-stage gain | restorer_ac | 11.8 | 13.5 | 10.0 | 9.8 |
| Gain with the loop closed, 1 MHz | restorer_ac | 0.40 | 0.34 | 0.46 | 0.47 |
| Gain with the loop closed, 20 MHz | restorer_ac | 3.81 | 4.83 | 3.12 | 2.93 |
| Baseline loop DC gain | restorer_loops | 512 | 671 | 380 | 345 |
| Baseline loop crossover | restorer_loops | 6.97 MHz (22.8 ns) | 9.30 MHz (17.1 ns) | 5.38 MHz (29.6 ns) | 5.02 MHz (31.7 ns) |
| Baseline loop phase margin | restorer_loops | 69.4 deg | 63.6 deg | 73.7 deg | 74.6 deg |
| zone_mv (90% of the current limit) | restorer_zone | 12.5 mV | 7.4 mV | 20.2 mV | 16.7 mV |
| Current limit | restorer_zone | 2.32 uA | 2.23 uA | 2.39 uA | 2.29 uA |
| Differential output per volt on vdd, 1 to 100 MHz | restorer_supply | -64.1 dB | -62.6 dB | -65.1 dB | -64.6 dB |
| Output CM per volt on vdd, 1 to 100 MHz | restorer_supply | -8.2 dB | -7.0 dB | -9.1 dB | -8.9 dB |
| Block current | restorer_dc | 356 uA | 319 uA | 381 uA | 358 uA |

The range is set by the sum of the sink currents, so it follows the reference current. With 7 uA into `ib` and the inputs at 0.24 V (what the channel gives the restorer at slow), restorer_range reads 44 mV at slow (the previous restorer read 13 mV there). With 7 and 14 uA at typ it reads 52 and 63.5 mV.

The phase margin depends on the offset being corrected. With the sinks unequal, the integrator current that flows through the `vr` diode gives a zero whose sign follows the sign of the offset. The copies XMRD and XMRC run at the full size of the feedback devices to keep the `vr` impedance low and push that zero out. restorer_loops with an input offset added:

| Input offset | typ | slow | fast | ffhot_low |
|---|---|---|---|---|
| -40 mV | 67.5 deg | 58.1 deg | 73.1 deg | 73.8 deg |
| -20 mV | 68.4 deg | 61.7 deg | 73.2 deg | 73.9 deg |
| +20 mV | 71.4 deg | 67.1 deg | 75.0 deg | 76.0 deg |
| +40 mV | 76.3 deg | 77.0 deg | 76.8 deg | 78.0 deg |

The zone follows kT/q and the sense gain, so it is narrowest at slow (cold, high gain) and widest at fast. The transconductor tail (XMTT) is 1.6/4 um. At 1/2 um its current crept up by about 10% between the knee and the end of the sweep, which put the 90% point at 31 to 37 mV at fast.

Channel figures at typ, with this restorer and with the previous one on the same upstream blocks:

| Figure | Deck | This restorer | Previous restorer |
|---|---|---|---|
| Gain | pulse | 3.11 mV/fC | 3.15 mV/fC |
| Peaking time | pulse | 9.74 ns | 9.75 ns |
| ENC | noise | 1771 e | 1761 e |
| Supply rejection, no mismatch | psrr | 63.3 dB | 64.1 dB |
| Power | power | 7.94 mW | |

## DC table

From restorer_dc, inputs at 0.33 V, 10 uA into `ib`.

| Node | typ | slow | fast | ffhot_low |
|---|---|---|---|---|
| Output CM | 0.503 V | 0.555 V | 0.437 V | 0.417 V |
| Pair tail | 0.833 V | 0.884 V | 0.776 V | 0.740 V |
| `vx` | 0.405 V | 0.467 V | 0.338 V | 0.326 V |
| Sense tail `sg` | 0.181 V | 0.172 V | 0.178 V | 0.166 V |
| Sense output CM | 0.617 V | 0.786 V | 0.495 V | 0.517 V |
| Transconductor tail `st` | 0.362 V | 0.421 V | 0.340 V | 0.351 V |
| `ci` / `vr` | 0.454 V | 0.531 V | 0.378 V | 0.369 V |
| Smallest V_DS - V_DSsat | 0.175 V (XMTT) | 0.086 V (XMT, main tail), then 0.105 V (XMTA) | 0.104 V (XMND) | 0.104 V (XMND, XMX) |

At slow the main tail has 0.100 V with the input at 0.313 V (the canceller's slow level in the block benches) and 0.069 V at 0.35 V. With 7 and 14 uA into `ib` at typ the output CM is 0.439 V and 0.581 V, and the smallest margins are 0.069 V (XMTT) and 0.124 V (XM2). With 7 uA and the inputs at 0.24 V at slow the smallest is 0.089 V (XMTT), against 0.113 V for the previous restorer. The sense-stage CM moves by about 0.23 V between 7 and 10 uA, and the transconductor tail takes up that movement.

## Supply rejection with mismatch

The restorer was not changed in round 3. With the supply fed to the restorer alone (psrr_blocks circuit, nominal, slow), the output CM follows vdd at -19.7 dB at 1 MHz and -9.9 dB at 40 MHz. It is the tail current that moves. `XMT` (L = 0.5 um) has 42 uS of gds, `pb` lags vdd by -36 dB (43 uS through the tail's gm), and at 40 MHz the tail node's junction capacitance to vdd adds about as much again. The 80/0.2 um pair splits that CM current with about 1% of mismatch from the 2 nm length spread alone.

The baseline loop's DC range was too small for the canceller's offset. In a scratch run of the psrr_blocks circuit at slow, the canceller output offset spanned -20 to +25 mV over 20 samples, and in two samples the loop sat at its limit. This was fixed in round 4 (see the correction range above).

With the wider range, every sample keeps its loop in action. In the channel psrr circuit at slow (20 samples, operating point of each sample), the restorer input offset spans -25.5 to +19.0 mV, `ci - vr` spans -161 to +112 mV, and the output offset stays within 2.5 mV. The restorer input CM there is 0.22 to 0.26 V, below the 0.31 to 0.35 V that the block benches assume.

The restorer's supply entry with mismatch did not improve with the range. It follows the size of the input offset (-61 dB in the sample with 1 mV of offset, -23 dB with -25.5 mV). The loop cancels the offset after the main pair, so the pair stays unbalanced by the offset, and the part of the tail current that follows vdd reaches the outputs differentially. In restorer_supply with -25 mV of input offset at slow (7 uA, inputs at 0.24 V), the entry is -23.0 dB. With the tail replaced by an ideal source it is -34.9 dB, and with the `vr` feed also ideal -48.4 dB. The tail (its gds, the lag of `pb`, and its junction capacitance to vdd) is the main path.

| Run (slow, 20 samples, diagnostics config) | This restorer | Previous restorer |
|---|---|---|
| rest_db, worst / best (psrr_blocks) | -22.8 / -61.3 dB | -23.6 / -63.4 dB |
| Channel supply rejection, least / greatest (psrr) | 17.7 / 33.3 dB | 19.4 / 35.2 dB |

Both columns use the same upstream blocks. The mismatch draws differ between the two runs because the restorer netlist changed, so the samples do not pair up one to one.

## Design failures

- The supply reached the output at -32.8 dB through `vr`. Its PMOS source has a finite output resistance, so `vr` moved 0.156 V per volt of vdd, while `ci` did not follow it above the loop bandwidth. Fix: C_I from `ci` to `vr`, which makes the movement common to both feedback gates (-63.1 dB).
- NMOS current sources need about 0.3 V of V_DS at ffhot_low in this kit (V_DSsat of 0.15 to 0.22 V), and wide NMOS diodes lose their own margin there. The sense tail and the feedback tail had 0.15 to 0.27 V and failed. Fix: a resistor tail for the sense stage, and tail-less degenerated feedback sinks. NMOS diodes stay at or below W/L = 4 per 10 uA.
- A 320 um tail in 16 fingers gave 57% of the current that its mirror ratio called for, because the current per micron depends on finger width here (8 to 10 um fingers carry about 35% more per micron than 20 um fingers). Fix: one finger width in each mirror family.
- The sense output CM is the load current minus half the sense current, times 62 kohm, so 1 uA of difference moves it by 62 mV. It first came out at 0.47 and 1.06 V. Fix: load ratio trimmed (39.5/1 um against the 16/1 um diode), with the tail current and the loads both following the reference.
- With 16/2 um PMOS mirrors in the transconductor at about 1.5 uA, the mirror pole fell near 14 MHz and the loop read 10 deg. Fix: 6/1 um mirrors.
- The transconductor current kept rising by about 10% past saturation, because its tail source's drain follows the higher gate, which put the 90% point at 19 to 20 mV. Fix: tail at L = 2 um and the output mirrors at L = 1 um (15.2 mV at typ).
- The block decks used `optran 0 0 0`, which ngspice-45 refuses. Fix: `optran 1 1 1 0 1n 0`.
- The baseline loop could correct only -12 to -16 mV of input offset at slow. XMF2 sat on a fixed `vr`, so the negative direction ended when XMF1 turned off (27 uA). Fix: XMRC pulls `vr` against `ci`, so the two sinks move in opposite directions, and the sink current was raised to about 45 uA each.
- The larger sinks dropped the output CM by 63 mV, and the sense-stage CM rose by 0.37 V, which put the transconductor pair in triode. A narrower `vx` diode restored typ but not the corners, because its higher overdrive changed the temperature drift. Fix: a rppd under the `vx` diode, which adds a drop that follows the reference current.
- With the 16/1 um feedback devices the supply entry fell to -47 dB. Their gate capacitance on `ci` kept `ci` from following `vr`, and `vr` moved more with vdd. Fix: `vr` fed from the L = 1 um `pl` mirror and a larger C_I (-58 dB), then L = 0.5 um for the feedback devices and their copies (-64 dB).
- The zone read 31 mV at fast (37 mV with the new feedback stage in place), above its 28 mV limit. The transconductor tail current kept creeping up past the knee. Fix: XMTT at 1.6/4 um (20 mV). The longer tail needs more V_DS, so XMTA and XMTB went to 5/1 um to lift `st`, which shares the margin between XMTT (slow, 7 uA) and XMTA (slow, 10 uA).
- With 4/0.5 um copies in the `vr` branch the phase margin at slow fell to 52 deg with -20 mV of input offset. The integrator current flows through the `vr` diode, and with unequal sinks this gives a right-half-plane zero (about 20 MHz by hand). Fix: full-size copies (16/0.5 um, 45 uA each), which lower the `vr` impedance four times (61.7 deg).

## Open items

- The supply entry with mismatch is -22.8 dB at slow and follows the input offset (see above). The main tail current has to stop following vdd at 1 to 100 MHz (cascoded `pb` feed, tail junction capacitance off vdd), or the offset has to be corrected ahead of the pair. The lower input CM in the channel (0.22 to 0.26 V at slow) leaves room for a tail cascode there that the block benches at 0.33 V do not show.
- The main tail has 0.086 V at slow with the input at 0.33 V. Its V_DSsat is already near its floor (about 0.11 V at -40 C), so the fix has to come from a lower input CM at slow or a lower pair V_GS.
- The sense-stage CM depends strongly on the output CM and on the reference current, and the transconductor tail has 0.069 to 0.089 V with 7 uA into `ib`. A sense stage whose CM is set by its own feedback would remove the XRX trim as well.
- The phase margin at slow is 58 deg at -40 mV of input offset, the end of the required range.
- With the loop closed, the gain at 20 MHz is above the open-loop gain (3.81 against 2.95 at typ, 4.83 against 3.41 at slow). The measured loop gain flattens near 0.3 above 30 MHz, which points to a parasitic path that has not been found yet.
- The 2.15 ns pole rests partly on device capacitance, so it spreads from 1.97 to 2.51 ns.
