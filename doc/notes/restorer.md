# Restorer

## Design

The input pair is PMOS (80/0.2 um each, about 100 uA each) because the canceller output sits at 0.31 to 0.35 V. Its bulk is tied to vdd. The body effect lifts the tail by about 50 mV, which the pair needs at ffhot_low, where both thresholds are lowest. Drains are `outn` (gate `inp`) and `outp` (gate `inn`), so the block is non-inverting. Each drain has a 2.0 kohm rppd load to `vx`, an NMOS diode (32/0.5 um), so the output CM is one NMOS V_GS plus the load drop. A 17 um square cmim on each output sets the 2.15 ns pole together with roughly 0.6 pF of device capacitance, the output_load fixture and 20 fF of wire.

Baseline restoration:

- A sense stage (NMOS pair 16/1 um) amplifies outp - outn by 11.9. Its tail is a 3.6 kohm rppd, because the common source node sits at about 0.17 V, and an NMOS current source needs about 0.3 V in this kit at ffhot_low. Its loads are PMOS current sources from their own L = 1 um diode, with 62 kohm rppd resistors to `vz` (an NMOS diode under a 21 kohm rppd). The sense tail current is the load drop over an rppd, so it follows the reference current, and the sense output CM tracks the transconductor's threshold.
- A saturating transconductor (NMOS pair 4/1 um in weak inversion, 2.1 uA tail) drives `ci` through a PMOS mirror and a PMOS-to-NMOS mirror, so `ci` can sit low enough for the feedback devices. C_I is a 35 um square cmim (1.84 pF) from `ci` to `vr`.
- The feedback devices are two degenerated NMOS sinks (8/1 um, 3.1 kohm rppd each, about 27 uA) with no tail, because a tail source would not fit under the 0.42 V output CM at ffhot_low. XMF1 takes its gate from `ci` and pulls from `outp`. XMF2 takes its gate from `vr` and pulls from `outn`. `vr` is a diode-connected replica of the feedback device (with its own degeneration) fed from the reference current.

C_I returns to `vr` rather than to vss. `vr` follows the supply through the output conductance of its PMOS source, and this way it moves both feedback gates alike. With C_I to vss, the same movement reached the outputs differentially (see below).

The loop probes `Vprobe_blr_p`/`_n` and `Iprobe_blr_p`/`_n` sit between each output and the sense-stage gate. The block draws 278 uA at typ (restorer_dc, typ).

Benches drive the inputs at 0.33 V CM through 5 kohm and load the outputs with output_load and 20 fF of wire. restorer_ac opens the loop by making C_I 1 F, which ties `ci` to `vr` at every frequency of the sweep. restorer_zone holds `ci` at `vr` through a 0 V source and reads its current. restorer_supply puts 1 V of AC on vdd with ideal 10 uA into `ib`.

## Loop time constant

We set the loop crossover near 24 ns at typ (19.6 ns at slow, 31.9 ns at ffhot_low). The longer time constant cuts less of the short pulse, which lowers the ENC, and it keeps every extra pole (sense output, mirrors, the 2.15 ns output) well above crossover. In the channel as it stands now, the ENC at typ is 1713 e with this restorer against 2147 e with the round-1 restorer (noise, typ, both runs on the same upstream blocks). A longer time constant would push fast and ffhot_low past 30 ns.

## Measured figures

| Figure | Deck | typ | slow | fast | ffhot_low |
|---|---|---|---|---|---|
| Gain, loop open | restorer_ac | 3.00 | 3.45 | 2.62 | 2.50 |
| Pole, loop open (-3 dB) | restorer_ac | 2.27 ns | 2.53 ns | 2.02 ns | 1.99 ns |
| Sense-stage gain | restorer_ac | 11.9 | 13.5 | 10.1 | 9.7 |
| Gain with the loop closed, 1 MHz | restorer_ac | 0.42 | 0.40 | 0.46 | 0.48 |
| Gain with the loop closed, 20 MHz | restorer_ac | 3.83 | 4.69 | 3.17 | 2.97 |
| Baseline loop DC gain | restorer_loops | 208 | 254 | 154 | 134 |
| Baseline loop crossover | restorer_loops | 6.73 MHz (23.6 ns) | 8.14 MHz (19.6 ns) | 5.42 MHz (29.4 ns) | 4.98 MHz (31.9 ns) |
| Baseline loop phase margin | restorer_loops | 69.5 deg | 65.4 deg | 73.5 deg | 74.7 deg |
| zone_mv (90% of the current limit) | restorer_zone | 15.2 mV | 8.0 mV | 31.3 mV | 20.3 mV |
| Current limit | restorer_zone | 2.40 uA | 1.98 uA | 2.73 uA | 2.59 uA |
| Differential output per volt on vdd, 1 to 100 MHz | restorer_supply | -63.1 dB | -62.8 dB | | |
| Output CM per volt on vdd, 1 to 100 MHz | restorer_supply | -9.7 dB | -8.4 dB | | |

The zone follows kT/q and the sense gain, so it is narrowest at slow (cold, high gain) and widest at fast.

Channel figures at typ with this restorer and the other blocks as they stood at the time of the run:

| Figure | Deck | Value |
|---|---|---|
| Gain | pulse | 3.18 mV/fC (round-1 restorer on the same blocks: 1.84) |
| Peaking time | pulse | 9.61 ns |
| ENC | noise | 1713 e (round-1 restorer: 2147 e) |
| Supply rejection | psrr | 64.1 dB (round-1 restorer: 31.6 dB) |
| Restorer entry | psrr_blocks | -62.9 dB (round-1 restorer: -32.8 dB) |
| Power | power | 7.68 mW |

The psrr deck was run as a plain deck, so it has no mismatch samples.

## DC table

From restorer_dc, inputs at 0.33 V, 10 uA into `ib`.

| Node | typ | slow | fast | ffhot_low |
|---|---|---|---|---|
| Output CM | 0.499 V | 0.554 V | 0.435 V | 0.418 V |
| Pair tail | 0.833 V | 0.884 V | 0.776 V | 0.740 V |
| Sense tail `sg` | 0.179 V | 0.171 V | 0.177 V | 0.166 V |
| Sense output CM | 0.646 V | 0.792 V | 0.512 V | 0.509 V |
| Transconductor tail `st` | 0.374 V | 0.419 V | 0.337 V | 0.327 V |
| `ci` / `vr` | 0.443 V | 0.504 V | 0.382 V | 0.372 V |
| Smallest V_DS - V_DSsat | 0.196 V | 0.086 V (XMT, main tail) | 0.109 V | 0.109 V (XMND, XMZ) |

At slow the main tail has 0.100 V with the input at 0.313 V (the canceller's slow level) and 0.069 V at 0.35 V. At ffhot_low the smallest stays at 0.109 V from 0.313 to 0.35 V. With 7 and 14 uA into `ib` at typ (input 0.345 V) the output CM is 0.438 V and 0.571 V, and the smallest margins are 0.076 V (XMTT, transconductor tail) and 0.138 V (XMTA).

## Supply rejection with mismatch

The restorer was not changed in round 3. With the supply fed to the restorer alone (psrr_blocks circuit, nominal, slow), the output CM follows vdd at -19.7 dB at 1 MHz and -9.9 dB at 40 MHz. It is the tail current that moves. `XMT` (L = 0.5 um) has 42 uS of gds, `pb` lags vdd by -36 dB (43 uS through the tail's gm), and at 40 MHz the tail node's junction capacitance to vdd adds about as much again. The 80/0.2 um pair splits that CM current with about 1% of mismatch from the 2 nm length spread alone.

The baseline loop's DC range is too small for the canceller's offset. In a scratch run of the psrr_blocks circuit at slow, the canceller output offset spanned -20 to +25 mV over 20 samples. In samples 9 and 10 (-20 and -16 mV), `ci - vr` sat at -460 mV and the output kept -22 and -14 mV, so the loop was out of action and the low-frequency supply rejection went with it. The positive side held +25 mV with `ci - vr` at +232 mV. A sample near the end of the range moves by 5 to 10 dB when a block upstream changes, which makes the channel psrr sensitive to small changes elsewhere.

| Corner | rest_db, worst of 20 samples | Deck |
|---|---|---|
| typ | -23.9 dB | psrr_blocks, diagnostics config, 20 samples |
| slow | -20.6 dB | same |
| fast | -28.1 dB | same |

## Design failures

- The supply reached the output at -32.8 dB through `vr`. Its PMOS source has a finite output resistance, so `vr` moved 0.156 V per volt of vdd, while `ci` did not follow it above the loop bandwidth. Fix: C_I from `ci` to `vr`, which makes the movement common to both feedback gates (-63.1 dB).
- NMOS current sources need about 0.3 V of V_DS at ffhot_low in this kit (V_DSsat of 0.15 to 0.22 V), and wide NMOS diodes lose their own margin there. The sense tail and the feedback tail had 0.15 to 0.27 V and failed. Fix: a resistor tail for the sense stage, and tail-less degenerated feedback sinks. NMOS diodes stay at or below W/L = 4 per 10 uA.
- A 320 um tail in 16 fingers gave 57% of the current that its mirror ratio called for, because the current per micron depends on finger width here (8 to 10 um fingers carry about 35% more per micron than 20 um fingers). Fix: one finger width in each mirror family.
- The sense output CM is the load current minus half the sense current, times 62 kohm, so 1 uA of difference moves it by 62 mV. It first came out at 0.47 and 1.06 V. Fix: load ratio trimmed (39.5/1 um against the 16/1 um diode), with the tail current and the loads both following the reference.
- With 16/2 um PMOS mirrors in the transconductor at about 1.5 uA, the mirror pole fell near 14 MHz and the loop read 10 deg. Fix: 6/1 um mirrors.
- The transconductor current kept rising by about 10% past saturation, because its tail source's drain follows the higher gate, which put the 90% point at 19 to 20 mV. Fix: tail at L = 2 um and the output mirrors at L = 1 um (15.2 mV at typ).
- The block decks used `optran 0 0 0`, which ngspice-45 refuses. Fix: `optran 1 1 1 0 1n 0`.

## Open items

- The negative correction range of the baseline loop ends between -12 and -16 mV of input offset at slow, inside the spread that mismatch gives the canceller output.
- The supply entry with mismatch is -20.6 dB at slow. The tail current has to stop following vdd (a cascoded `pb` feed, a longer tail) and the pair needs a longer channel, which the canceller's pole has to allow for.

- The main tail has 0.086 V at slow with the input at 0.33 V. Its V_DSsat is already near its floor (about 0.11 V at -40 C), so the fix has to come from a lower input CM at slow or a lower pair V_GS.
- With the loop closed, the gain at 20 MHz is above the open-loop gain (3.83 against 3.00 at typ, 4.69 against 3.45 at slow). The extra phase of the sense output and the mirrors makes |1 + T| less than 1 above crossover. The measured loop gain also rises again above 30 MHz (0.17 at 31.6 MHz, 0.31 at 100 MHz), which points to a parasitic path that has not been found yet.
- The zone spans 8 mV (slow) to 31 mV (fast). A bias that tracks temperature is not in place.
- The output CM follows vdd at -9.7 dB. It reaches the differential output only through mismatch, which the plain psrr deck does not sample.
- The 2.15 ns pole rests partly on device capacitance, so it spreads from 1.99 to 2.53 ns.
