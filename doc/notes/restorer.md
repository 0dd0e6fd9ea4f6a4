# Restorer

## Design

The input pair is PMOS (80/0.2 um each, about 100 uA each) because the canceller output sits low, at 0.19 V (slow) to 0.32 V (ffhot_low) in the channel. The pair sits in its own well, which returns to vdd through 0.3 Mohm of rhigh with a 2.4 pF cmim to vss (a corner near 0.2 MHz). The body effect then lifts the tail, which the pair's margin needs at the lower input level, while supply ripple above the corner stays off the mismatched bulks. The tail source XMT is 204/1 um in 17 fingers, mirrored from a 12/1 um diode on `pb`, and a 60 um square cmim (5.4 pF) holds `pb` on vdd. `pl` has a 30 um square (1.35 pF). Drains are `outn` (gate `inp`) and `outp` (gate `inn`), so the block is non-inverting. Each drain has a 2.0 kohm rppd load to `vx`, an NMOS diode (32/0.5 um), so the output CM is one NMOS V_GS plus the load drop. A 17 um square cmim on each output sets the 2.15 ns pole together with roughly 0.6 pF of device capacitance, the output_load fixture and 20 fF of wire.

Baseline restoration:

- A sense stage (NMOS pair 16/1 um) amplifies outp - outn by 11.9. Its tail is a 3.6 kohm rppd, because the common source node sits at about 0.17 V, and an NMOS current source needs about 0.3 V in this kit at ffhot_low. Its loads are PMOS current sources from their own L = 1 um diode, with 62 kohm rppd resistors to `vz` (an NMOS diode under a 21 kohm rppd). The sense tail current is the load drop over an rppd, so it follows the reference current, and the sense output CM tracks the transconductor's threshold.
- A saturating transconductor (NMOS pair 5/1 um in weak inversion, 2.3 uA tail) drives `ci` through a PMOS mirror and a PMOS-to-NMOS mirror, so `ci` can sit low enough for the feedback devices. C_I is a 46 um square cmim (3.2 pF) from `ci` to `vr`.
- The feedback devices are two degenerated NMOS sinks (16/0.5 um, 2.1 kohm rppd each, 45 uA at typ) with no tail, because a tail source would not fit under the 0.42 V output CM at ffhot_low. XMF1 takes its gate from `ci` and pulls from `outp`. XMF2 takes its gate from `vr` and pulls from `outn`.
- `vr` is a diode-connected copy of the feedback device (XMRD, same size and degeneration), fed with about 90 uA from a PMOS mirror of `pl`. A second copy, XMRC, has its gate on `ci` and draws its current out of the `vr` diode. When `ci` rises, XMF1 pulls more and `vr` falls, so XMF2 pulls less by the same amount. The sum of the two sink currents stays close to its rest value, and the loop can move the difference between them by up to that sum in either direction.

C_I returns to `vr` rather than to vss. `vr` follows the supply through the output conductance of its PMOS source, and this way it moves both feedback gates alike. With C_I to vss, the same movement reached the outputs differentially (see below).

The extra sink current lowers the load current by about 18 uA per side. A 0.65 kohm rppd (XRX) under the `vx` diode lifts `vx` by about 45 mV, so the output CM, and with it the sense-stage CM, stays where it was. The sense-stage CM moves about 5 mV per mV of output CM, and the transconductor margins at slow and ffhot_low leave little room, so XRX is trimmed with restorer_dc at all four corners.

The loop probes `Vprobe_blr_p`/`_n` and `Iprobe_blr_p`/`_n` sit between each output and the sense-stage gate. The block draws 354 uA at typ (restorer_dc, typ).

Benches drive the inputs through 5 kohm at the canceller output CM that the channel gives (psrr testbed operating point, code 4): 0.35 V at typ, 0.24 V at slow, 0.46 V at fast and 0.41 V at ffhot_low. A B source sets it from temperature and vdd, which tells the four corners apart. They load the outputs with output_load and 20 fF of wire. restorer_ac opens the loop by making C_I 1 F, which ties `ci` to `vr` at every frequency of the sweep. restorer_zone holds `ci` at `vr` through a 0 V source and reads its current. restorer_supply puts 1 V of AC on vdd with ideal 10 uA into `ib`. restorer_range sweeps a differential input offset from zero in each direction with the loop closed and prints `range_mv`, the smaller of the two offsets up to which the output offset stays within 2 mV of its value at zero input.

## Loop time constant

We set the loop crossover near 23 ns at typ (17.1 ns at slow, 31.7 ns at ffhot_low). Inside its zone (a 2 fC hit stays inside it at every corner) the loop is linear and acts on the canceller output as one high-pass, so the undershoot is a fixed fraction of the peak. Above the zone the transconductor slews at its current limit, and the undershoot grows slowly with charge. The residual bench prints both, and it fits the in-zone time constant (`restorer_tau_ns`) to the 2 fC record as a high-pass and a low-pass acting on the canceller output. The fit leaves an rms error of about 2% of the peak, because the loop has a second pole in the sense stage.

C_I sets the time constant. We tried four sizes at typ, each with `signoff sim signoff/weytail.toml BENCH --corner typ` for the residual, pulse, noise and loops benches, on the channel as it stood after the canceller's common-mode change:

| XCI | Fitted time constant | Undershoot at 2 fC | Undershoot at 60 fC | Output residual at 25 fC, code 4 | ENC | Baseline loop margin |
|---|---|---|---|---|---|---|
| 34 um square (1.7 pF) | 6.0 ns (poor fit, 3.7%) | 52.2% | 8.37 mV (2.88 fC) | -0.26% | 1933 e | 53.2 deg |
| 46 um square (3.2 pF) | 18.2 ns | 31.4% | 5.28 mV (1.81 fC) | -0.53% | 1758 e | 68.7 deg |
| 56 um square (4.7 pF) | 30.8 ns | 21.9% | 4.18 mV (1.43 fC) | -1.35% | 1699 e | 75.3 deg |
| 66 um square (6.5 pF) | 45.4 ns | 15.9% | 3.53 mV (1.21 fC) | -1.91% | 1666 e | 79.4 deg |

We kept 46 um. A longer time constant lowers the undershoot and the ENC, but the undershoot's recovery then sits under the 100 ns point, so the channel residual grows by about 0.7% of the peak per 12 ns of time constant at typ, and the fast and ffhot_low corners run 30 to 40% longer than typ. With 56 um the trimmed residual at those corners would come within about 1% of its 2.5% limit. A shorter time constant loses the loop's margin (53 deg at 34 um). Inside the zone the loop is a linear high-pass, so its mean output is zero and the baseline shift at rate depends on the time constant only through the hits that leave the zone. That figure needs the model's rate bench, which is not built yet, so the choice does not weigh it.

In the channel, with the drawn canceller, the residual bench reads a fitted time constant of 17.7 ns at typ, 24.6 ns at slow and 12.9 ns at fast, with an undershoot at 2 fC of 30.9, 26.5 and 35.0% of the peak and at 60 fC of 5.31, 3.97 and 7.66 mV (clean clone's CI run of 2026-12-22, 01:18 UTC). The fit runs the other way over the corners from the loop crossovers of the restorer_loops deck in the table below, which drove the block alone at a fixed input level. That deck was removed with the probe sources, so the crossovers were not read again.

Any slow servo added to the chain later must keep its time constant above about 130 us, so that its share of the canceller's late tail stays near 0.01% of the peak.

## Measured figures

| Figure | Deck | typ | slow | fast | ffhot_low |
|---|---|---|---|---|---|
| Correction range (`range_mv`, + / - direction) | restorer_range | 58.5 mV (86.5 / 58.5) | 49.5 mV (72.0 / 49.5) | 63.5 mV (91.0 / 63.5) | 63.0 mV (79.5 / 63.0) |
| Gain, loop open | restorer_ac | 2.92 | 3.22 | 2.58 | 2.44 |
| Pole, loop open (-3 dB) | restorer_ac | 2.24 ns | 2.45 ns | 2.00 ns | 1.97 ns |
| Sense-stage gain | restorer_ac | 11.9 | 13.7 | 10.3 | 9.9 |
| Gain with the loop closed, 1 MHz | restorer_ac | 0.39 | 0.34 | 0.43 | 0.46 |
| Gain with the loop closed, 20 MHz | restorer_ac | 3.78 | 4.48 | 3.16 | 2.93 |
| Baseline loop DC gain | restorer_loops | 516 | 655 | 398 | 352 |
| Baseline loop crossover | restorer_loops | 7.04 MHz (22.6 ns) | 8.91 MHz (17.9 ns) | 5.69 MHz (28.0 ns) | 5.17 MHz (30.8 ns) |
| Baseline loop phase margin | restorer_loops | 69.2 deg | 65.0 deg | 72.7 deg | 74.1 deg |
| zone_mv (90% of the current limit) | restorer_zone | 12.1 mV | 7.9 mV | 17.0 mV | 15.7 mV |
| Current limit | restorer_zone | 2.32 uA | 2.23 uA | 2.39 uA | 2.29 uA |
| zone_mv, in the channel (row restorer_zone) | blocks bench | 9.43 mV | 7.74 mV | 11.84 mV | not run |
| Current limit, in the channel | blocks bench | 2.26 uA | 1.56 uA | 3.19 uA | not run |
| Differential output per volt on vdd, 1 to 100 MHz | restorer_supply | -67.7 dB | -66.9 dB | -68.2 dB | -67.7 dB |
| Output CM per volt on vdd, 1 to 100 MHz | restorer_supply | -21.4 dB | -18.5 dB | -24.0 dB | -20.8 dB |
| Block current | restorer_dc | 354 uA | 327 uA | 375 uA | 353 uA |

The block decks set their input common mode from a formula made before the canceller's output common mode
was lowered, so they drive the restorer 50 to 100 mV higher than the channel does now (0.27, 0.19 and 0.36 V
at typ, slow and fast with the canceller extracted). The restorer_zone row therefore reads the zone in the
channel itself (the blocks bench, weytail/blocks.py): a source on the main pair's plus gate ramps the input
by +-20 mV while `ci` is held at `vr`, and the current limit is half the transconductor's swing between -40
and +40 mV of output. Those figures come from `signoff run signoff/weytail.toml` of 2026-12-22, 03:10 UTC.
The other rows of the table above keep the older input level.

The range is set by the sum of the sink currents, so it follows the reference current. With 7 uA into `ib` and the inputs at 0.24 V (what the channel gives the restorer at slow), restorer_range reads 44 mV at slow (the previous restorer read 13 mV there). With 7 and 14 uA at typ it reads 52 and 63.5 mV.

The phase margin depends on the offset being corrected. With the sinks unequal, the integrator current that flows through the `vr` diode gives a zero whose sign follows the sign of the offset. The copies XMRD and XMRC run at the full size of the feedback devices to keep the `vr` impedance low and push that zero out. restorer_loops with an input offset added:

| Input offset | typ | slow | fast | ffhot_low |
|---|---|---|---|---|
| -40 mV | 67.2 deg | 61.3 deg | 71.7 deg | 73.1 deg |
| +40 mV | 76.0 deg | 76.2 deg | 76.3 deg | 77.8 deg |

With the old restorer at the same input levels, -40 mV read 59.9 deg at slow.

The zone follows kT/q and the sense gain, so it is narrowest at slow (cold, high gain) and widest at fast. The transconductor tail (XMTT) is 1.6/4 um. At 1/2 um its current crept up by about 10% between the knee and the end of the sweep, which put the 90% point at 31 to 37 mV at fast.

Channel figures at typ, with this restorer and with the previous one on the same upstream blocks:

| Figure | Deck | This restorer and canceller | Round-4 restorer and canceller |
|---|---|---|---|
| Gain | pulse | 3.05 mV/fC | 3.11 mV/fC |
| Peaking time | pulse | 9.71 ns | 9.74 ns |
| ENC | noise | 1771 e | 1771 e |
| Zin | zin | 281 to 292 ohm | 281 to 292 ohm |
| Power | power | 7.94 mW | 7.94 mW |

Both columns use the integrators of the start of round 5.

## DC table

From restorer_dc, inputs at the channel level, 10 uA into `ib`.

| Node | typ | slow | fast | ffhot_low |
|---|---|---|---|---|
| Input CM | 0.348 V | 0.239 V | 0.463 V | 0.409 V |
| Output CM | 0.499 V | 0.573 V | 0.423 V | 0.407 V |
| Pair tail | 0.801 V | 0.769 V | 0.814 V | 0.757 V |
| `vx` | 0.403 V | 0.477 V | 0.330 V | 0.321 V |
| Sense tail `sg` | 0.179 V | 0.182 V | 0.172 V | 0.161 V |
| Sense output CM | 0.645 V | 0.677 V | 0.590 V | 0.579 V |
| Transconductor tail `st` | 0.387 V | 0.326 V | 0.422 V | 0.405 V |
| `ci` / `vr` | 0.454 V | 0.531 V | 0.378 V | 0.369 V |
| Smallest V_DS - V_DSsat | 0.164 V (XM1, XM2) | 0.084 V (XM1, XM2) | 0.105 V (XMND) | 0.102 V (XMX) |

The pair at slow misses the 100 mV rule here (the round-4 restorer read 0.130 V at these levels, with the bulk on vdd). In the state the channel gives the block (7.2 uA into `ib` at slow, 13.75 uA at ffhot_low, same input levels, -25 mV of input offset), the pair has 0.122 V at slow and XMT 0.101 V at ffhot_low. The round-4 restorer had 0.093 V on XMT there, because the body effect lifted the tail.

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

### Round 5: tail and `pb`

The mismatch entry follows the input offset because the baseline loop corrects after the pair. We kept that structure and made the tail current follow vdd less. Trials were run in the restorer_supply circuit with -25 mV of input offset in the state the channel gives at slow (7.2 uA into `ib`, inputs at 0.24 V). The round-4 restorer reads -23.0 dB there, with `pb` off vdd by -21 dB near 40 MHz. The tail's gate-drain overlap (about 0.1 pF) couples the tail node into `pb`, which only a 170 uS diode holds.

| Trial | Entry (slow) | Kept |
|---|---|---|
| 20 um square cmim from `pb` to vdd | -25.4 dB | grown |
| 40 um square on `pb`, 30 um square on `pl` | -28.2 dB | grown |
| 60 um square on `pb`, 30 um square on `pl` | -31.8 dB | yes |
| Pair bulk on the tail, without the `pb` cap | -22.4 dB | |
| Pair bulk on the tail, with the caps | -32.7 dB | yes, for headroom |
| Tail as an ideal source (diagnostic) | -42.9 dB | |
| `vr` fed from an ideal source (diagnostic) | -27.8 dB | |
| XMT 544/1 um (L and W doubled) | -29.6 dB | no |
| XMT 136/0.5 um | -37.0 dB | no |
| XMT 68/0.5 um | -40.1 dB, XMT 0.076 V at ffhot_low | no |
| XMT 136/1 um | -44.3 dB, XMT 0.077 V at ffhot_low | no |
| XMT 136/0.75 um | -40.8 dB, XMT 0.094 V at ffhot_low | no |
| XMT 204/1 um | -39.7 dB, XMT 0.101 V at ffhot_low | yes |
| `vr` fed from `pb` as a scaled copy of XMT (96/1 um) | -35.9 dB | no |
| 80 um square on `pb` | -38.6 dB | no |
| No cap on `pl` | -39.2 dB | no |
| 50 fF of well capacitance from the tail to vss | -39.7 dB | not a change |

The supply movement of `vr` has the opposite sign to the tail term and cancels part of it, which is why an ideal `vr` feed or a `vr` feed that copies the tail makes the entry worse. Both terms scale with the correction current. A smaller tail helps twice, because its overlap and drain junction shrink and its gm falls, but the margin at ffhot_low sets the limit. The ffhot_low margins above are in the channel state (13.75 uA, 0.41 V).

Pair trials for the slow margin at the new bench level (restorer_dc, slow, 10 uA): L = 0.25 um gave 0.078 V, 48/0.2 um gave 0.100 V but a gain of 2.51 and 0.065 V on XMT at ffhot_low, and the well on a filtered vdd gave 0.128 V but 0.057 V on XMT at ffhot_low. None was kept.

| Run (20 samples, diagnostics config, same upstream blocks) | This restorer and canceller | Round-4 restorer and canceller |
|---|---|---|
| rest_db, worst (psrr_blocks), slow / typ / fast | -40.2 / -40.7 / -40.7 dB | -22.8 / -24.4 / -25.0 dB |
| canc_db, worst (psrr_blocks), slow / typ / fast | -34.8 / -36.9 / -36.5 dB | -24.4 / -23.4 / -25.1 dB |
| Channel supply rejection, least (psrr), slow / typ / fast | 20.3 / 20.1 / 17.0 dB | 17.7 / 17.2 / 14.9 dB |

The channel figure is now held by integrator_a and integrator_b (-16 dB at fast) and the preamp pair (-29 dB at fast).

A later run with the integrators as they stood in /work/main while this round ended read rest_db -40.7 / -38.3 / -36.9 dB, canc_db -37.9 / -34.7 / -31.0 dB and a channel least of 23.2 / 25.7 / 24.7 dB (slow / typ / fast). The mismatch draws differ from the table above. In the worst restorer sample the restorer input offset is +46 mV, beyond the 40 mV the loop is sized for, while integrator_b's output offset is only 1.6 mV, so the offset comes from the canceller.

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
- With an input offset, the tail's gate-drain overlap moved `pb` off vdd by -21 dB near 40 MHz, and the extra tail current reached the outputs differentially (-23 dB). Fix: 5.4 pF of cmim from `pb` to vdd, pair in its own well, XMT at 204/1 um (-39.7 dB in the same circuit).
- With the pair in its own well, the pair has 0.084 V at slow in restorer_dc at the new input level with 10 uA. Not fixed (see open items).
- When the canceller's output common mode was lowered by about 100 mV (for its own pair at ffhot_low), the tail fell with it and the pair kept only 32 mV at ffhot_low and 71 mV at slow in the channel (dc bench). Fix: the pair's well on a filtered vdd instead of the tail, which XMT's larger margin at the lower input level now allows (101 mV on the pair and 100 mV on XMTA at ffhot_low, 128 mV on the pair at slow, `signoff sim benches/crossings.toml dc --corner ffhot_low` and `signoff sim signoff/weytail.toml dc --corner slow`).

## Open items

- rest_db sits at -40.2 dB in the worst sample at slow, with no margin, and follows the canceller's output offset (46 mV in one sample of the later run). The tail is not cascoded because XMT has only 0.10 V of margin at ffhot_low in the channel, where the input CM is 0.41 V and 13.75 uA flows into `ib`. A flatter canceller output CM over the corners (0.30 to 0.35 V) would leave room for a cascode at every corner.
- The pair has 0.084 V at slow in restorer_dc (10 uA, 0.24 V). The channel state gives it 0.122 V. A lower output CM at slow would fix it, but the sense stage follows the output CM at about 5 mV per mV.
- The sense-stage CM depends strongly on the output CM and on the reference current, and the transconductor tail has little margin with 7 uA into `ib`. A sense stage whose CM is set by its own feedback would remove the XRX trim as well.
- With the loop closed, the gain at 20 MHz is above the open-loop gain (3.78 against 2.92 at typ). The measured loop gain flattens near 0.3 above 30 MHz, which points to a parasitic path that has not been found yet.
- The 2.15 ns pole rests partly on device capacitance, so it spreads from 1.97 to 2.45 ns.
- The 7 and 14 uA runs were not repeated with this round's changes.
