# Canceller

## Design

Each input drives an NMOS source follower (48/0.3 um, about 240 uA from a 120/1 um sink mirrored from `ib`). The follower output `fp`/`fn` sits at about 0.35 V at typ and feeds R1 ∥ C1 in series to the network node `np`/`nn`, with R2 from that node to vss. C1 is a 36.48 um square cmim (2.00 pF at typ). R1 and R2 are rhigh, built as a fixed part of 0.8·R plus binary segments of 1, 2 and 4 units of 0.0571·R, each unit a separate resistor so that every segment follows the corner exactly like the others:

| Part | Unit geometry | Value at typ |
|---|---|---|
| R1 fixed | w 0.5, l 20.036 um | 65.2 kohm |
| R1 unit | w 0.5, l 1.3384 um | 4.654 kohm |
| R2 fixed | w 0.886, l 21.703 um | 36.8 kohm |
| R2 unit | w 0.886, l 1.4498 um | 2.627 kohm |

R2 is drawn 0.886 um wide so that its contact share equals that of R1, which keeps R2/(R1+R2) constant over the corners (0.3607 at typ, 0.3606 at slow, code 4).

Each segment is bypassed by an NMOS switch (L 0.13 um) whose gate comes from one inverter per trim bit, so a segment is in the path when its bit is 1. The R2 segments sit at the vss end. The R1 segments sit at the follower end, below 0.3 V at slow (`fp` = 0.25 V). We did not put them at the network node as the plan suggests, because the junction and channel capacitance of the closed switches (about 100 fF) would then load the network node and lower the gain above the zero by several percent. The widest switch is outermost in both arrays (R1: 67.5, 33.5, 15 um; R2: 40, 20, 10 um). The R1 switches were widened by about 20% when the follower outputs rose by 30 mV, to keep the code-0 zero within 1% at slow (0.89%, canceller_trim, slow; 0.68% at typ).

The network node (about 0.12 V at typ) drives a PMOS pair (20/0.13 um in six fingers, wide for a low V_DSsat) with 5.8 kohm rppd loads to vss and a tail from a 120/0.6 um source. The pair's well is tied to vdd through an rhigh of 0.5/50 um (162 kohm at typ) and held to vss by a 36 um square cmim (1.95 pF), so it sits at vdd at DC and stays quiet above about 500 kHz. The pair gain is set to 3.0 rather than 2.5 to make up for the follower gain of 0.83, so the whole block gives 0.90 at DC and 2.41 at 20 MHz. Two cross-coupled 26 fF cmim caps (output to the opposite-phase network node) cancel the pair input capacitance, which would otherwise add to C1 in the pole.

A 40 um square cmim (2.4 pF) holds `pb` on vdd. The common mode is held by a CMFB that senses the outputs through two 40 kohm rppd resistors, compares the result with `vref` (a mirrored reference current in 16 kohm of rppd, about 0.19 V) in a PMOS pair, and sets the whole tail current through an NMOS and a PMOS mirror. The product netlist carries no probe. The loops bench puts one between the sense node `cm` and the CMFB input gate in a copy of the netlist.

The block draws 936 uA at typ (canceller_dc, typ).

## Measured figures

Trim (canceller_trim). The deck takes the corner's R1, R2 and C1 from copies of the fixed parts and of C1, steps the code through the trim pins and fits each code. The DC gain is read at 10 Hz, and the complex response at 1.585 MHz is solved exactly for the zero and the pole of a first-order section. The network is read from the follower outputs to the network node. The output is read the same way after dividing out the pair pole found at 20 MHz. The errors are against R·(0.8 + 0.0571·k)·C.

| Figure | typ | slow |
|---|---|---|
| Zero error, network node, codes 0 to 7 | -0.36 to +0.68 % | -0.67 to +0.89 % |
| Pole error, network node | 0.00 to +0.13 % | -0.94 to -0.52 % |
| Largest zero error, network node or output | 0.82 % | 1.67 % |
| Largest pole error, network node or output | 1.49 % | 2.75 % |
| Zero at code 4 | 168.1 ns | 268.2 ns |
| Pole at code 4 | 60.54 ns | 95.87 ns |
| Network DC gain, codes 0 to 7 | 0.3595 to 0.3607 | 0.3589 to 0.3607 |
| Smallest V_GS - V_th of a closed switch | 0.33 V | 0.23 V |
| Largest closed-switch resistance, in % of its segment | 0.61 % | 0.64 % |

These are from `signoff sim benches/diagnostics.toml canceller_trim --corner typ` and `--corner slow` after the canceller's level change and the wider R1 switches.

AC at code 4 (canceller_ac):

| Figure | typ | slow | fast |
|---|---|---|---|
| Follower gain | 0.832 | 0.833 | 0.832 |
| Network DC gain | 0.3607 | 0.3606 | 0.3607 |
| Pair gain | 3.02 | 3.38 | 2.70 |
| Pair pole (from the -3 dB point) | 2.28 ns | 2.71 ns | 1.85 ns |
| Block gain at DC | 0.905 | 1.015 | 0.809 |
| Block gain at 20 MHz | 2.41 | 2.70 | 2.13 |
| Network vs ideal network, 100 kHz to 20 MHz | 0.19 % | 0.28 % | 0.52 % |
| Input to output vs ideal network × follower gain × single pair pole | 0.68 % | 1.45 % | 0.70 % |
| Follower output to output vs ideal network × single pair pole | 1.11 % | 1.69 % | 0.34 % |

The 1% match is held at typ from the input (0.68%) and at the network node, and missed by 0.11% from the follower outputs to the output, where the pair is not exactly single-pole.

CMFB loop, from the channel's loops bench (Tian's method) with the 3.75 pF pole capacitor on pc, code 4, and from canceller_loops (10 uA into `ib`):

| Corner | loops (channel) | canceller_loops |
|---|---|---|
| typ | 71.5 deg | 71.8 deg |
| slow | 79.0 deg | 67.7 deg |
| fast | 65.8 deg | 76.2 deg |
| ffhot_low | 73.3 deg | 83.5 deg |

The two decks differ at slow and fast because the channel feeds the block 7.2 and 14.1 uA there.

## Trim search

The channel's trim bench (`signoff sim signoff/weytail.toml trim --corner CORNER`, which runs `python3 -m weytail.trim`) simulates the channel at 25 fC for each code and keeps the code with the least rms of the canceller output from 150 to 300 ns after its peak, in % of the peak, once a constant is taken out. A tie goes to the code nearer 4. The residual and peaking time of the channel output are then read at that code.

The window starts late because the pulse's shoulder 20 to 50 ns after the peak shrinks as R·C is cut. With the window from 20 ns the shoulder held 88 to 94% of the window's mean square at typ (71 to 81% at slow), and the search picked code 0 at typ and slow and code 2 at fast. The constant is the share of the slow high-passes (mainly the 20 us input coupling of integrator_a). It is the same at every code, and an rms that keeps it is least at a mistrimmed code whose tail offsets it.

The constant is fitted to all codes together. Each window is taken as A·exp(-t/τ) + B·exp(-t/T) + C, where τ is the network pole at code 4 scaled by (0.8 + 0.0571k)/1.0284, T is the integrators' tail that the zero cancels, and τ, T and C are shared while A and B belong to each code. The two time constants are searched on a grid (τ from 0.5 to 2 times 58.82 ns, T from 60 ns to 1 us and at least 1.25 times the slowest pole) with a linear least-squares fit at each point, then refined. A fit that ends on a bound is refused, because its constant is then set by the bound. We did not fit each code on its own as A·exp(-t/τ) + C. Over 150 ns a single record cannot tell the slow uncancelled tail from a constant, and at typ the constant so found moved from +0.18% at code 0 to -0.35% at code 7 with τ bounded to the network's range, and diverged at codes 0 to 2 with τ free. Refitting the records of the runs below gave τ = 56.6, 79.9 and 41.1 ns and T = 170, 208 and 164 ns at typ, slow and fast, with a fit residual under 0.5% of the tail.

The table is from the clean clone's CI run of 2026-12-22, 01:18 UTC, with the canceller drawn and extracted. The last three columns are the first cut with the schematic canceller, from `signoff sim signoff/weytail.toml trim` at each corner before the canceller's level change.

| Figure | typ | slow | fast | typ, first cut | slow, first cut | fast, first cut |
|---|---|---|---|---|---|---|
| rms, code 0 | 0.314 % | 0.402 % | 0.937 % | 0.319 % | 0.420 % | 0.922 % |
| rms, code 1 | 0.228 % | 0.476 % | 0.887 % | 0.227 % | 0.504 % | 0.869 % |
| rms, code 2 | 0.131 % | 0.552 % | 0.819 % | 0.127 % | 0.586 % | 0.804 % |
| rms, code 3 | 0.054 % | 0.605 % | 0.764 % | 0.043 % | 0.647 % | 0.747 % |
| rms, code 4 | 0.054 % | 0.674 % | 0.682 % | 0.057 % | 0.716 % | 0.672 % |
| rms, code 5 | 0.121 % | 0.709 % | 0.627 % | 0.131 % | 0.758 % | 0.616 % |
| rms, code 6 | 0.195 % | 0.746 % | 0.560 % | 0.209 % | 0.800 % | 0.550 % |
| rms, code 7 | 0.254 % | 0.767 % | 0.504 % | 0.274 % | 0.827 % | 0.493 % |
| Code | 4 | 0 | 7 | 3 | 0 | 7 |
| Tail at that code (`tail_pct`) | 0.054 % | 0.402 % | 0.504 % | 0.043 % | 0.420 % | 0.493 % |
| Constant at that code (`constant_pct`) | -0.060 % | -0.014 % | -0.123 % | -0.055 % | -0.008 % | -0.121 % |
| Channel residual (`residual_pct`) | 0.522 % | 0.962 % | 0.023 % | 0.361 % | 0.921 % | 0.067 % |
| Peaking time (`peak_ns`) | 9.53 ns | 11.25 ns | 7.94 ns | 9.72 ns | 11.62 ns | 7.91 ns |

make crossings gives code 7 at ff, 85 C, 1.08 V and at ss, -40 C, 1.08 V with best-case passives, and code 0 at ff, 85 C, 1.32 V with worst-case passives, where hot and slow passives bring R·C back near the range's lower end and the null lies between codes 0 and 1 (tail 0.044% at code 0 and 0.055% at code 1, doc/notes/channel.md).

At slow and fast the search ends at the end of the range (code 0 and code 7). The kit's rhigh moves by -34% to +45% over the corners while the trim covers ±20%, so the zero cannot reach the integrators' tail there and the rms falls steadily toward the end code.

At typ codes 3 and 4 are close (0.0539 and 0.0537% in the CI run, which picked code 4). They swap when the constant passes about -0.06%, and fitting the same typ records over 150 to 250 ns and 150 to 390 ns gave -0.038% and -0.066%, so the typ pick depends on the window's end.

## Output common mode against vdd

The CMFB loop gain is only 3 to 3.7 at DC and crosses over near 17 MHz, so from 10 to 30 MHz the loop does not hold the output common mode, and near 22 to 30 MHz it even raises it (|1/(1 + T)| of 1.1 to 1.4 at typ). A higher DC gain cannot help there: with resistive loads it is capped near V_CM/(2nU_T), and a second stage would need a dominant pole far below 22 MHz. We therefore took vdd off what the loop copies. `vref` now has a 5.4 pF cmim to vss (a 1.2 MHz pole, 42 MHz before), and the pole capacitor on `pc` went from a 50 um to a 70 um square, so that the tail gate follows vdd more closely against the tail's gate-drain overlap.

What-if runs on copies of the channel's psrr deck at typ (canceller output CM per volt of vdd, no mismatch):

| Case | 10 MHz | 22 MHz | 30 MHz |
|---|---|---|---|
| Before the change | -18.2 dB | -20.7 dB | -19.4 dB |
| `vref` ideal (diagnostic) | -22.7 dB | -20.3 dB | -18.8 dB |
| `vref` and `pc` ideal (diagnostic, loop open at AC) | -27.1 dB | -26.5 dB | -26.2 dB |
| Every PMOS reference and the tail on an ideal rail (diagnostic) | -44.9 dB | -47.6 dB | -48.0 dB |
| Tail at 60/0.3, 80/0.4 and 240/1.2 um with the filtered `vref` and 70 um `pc` cap (not kept) | -21.0, -21.6 and -19.7 dB, worst of the band | | |
| `vref` filtered, 100 um square on `pc` (not kept, 15 pF) | -25.8 dB | -24.5 dB | -24.3 dB |

With the filtered `vref` and the 70 um square, `psrr.canceller_cm_db` (the largest value from 10 to 30 MHz) reads -23.9 dB at typ, -23.8 dB at slow and -23.5 dB at fast (`signoff sim signoff/weytail.toml psrr --corner CORNER --samples 0`), and the CMFB phase margin rises to 85 to 95 deg (loops). The rest comes from the tail's own drain and overlap capacitance, which any PMOS source from vdd has. The project's row canceller_cm holds the figure at -21 dB. With the drawn canceller the clean clone's CI run of 2026-12-22, 01:18 UTC reads -22.4, -22.5 and -21.8 dB at typ, slow and fast. The extraction's largest couplings on these nodes are the tail-to-vdd wiring (8.4 fF) and the top-plate fringe of the `pc` and `pb` capacitors to the substrate (about 10 and 7 fF, doc/notes/layout.md). Which of them costs the 1.5 to 2 dB against the schematic was not separated.

## DC table

From canceller_dc, code 4, inputs at 0.8 V through 2 kohm, restorer as load. The trim switches and inverters run in triode by design and are left out of the margin.

| Node | typ | slow | ffhot_low |
|---|---|---|---|
| Follower output `fp` | 0.316 V | 0.250 V | 0.370 V |
| Network node `np` | 0.114 V | 0.090 V | 0.133 V |
| Pair tail | 0.704 V | 0.743 V | 0.623 V |
| Output CM | 0.345 V | 0.313 V | 0.324 V |
| Smallest V_DS - V_DSsat | 0.168 V (XMSP, follower sink) | 0.130 V (XMSP) | 0.079 V (XMB0, bias diode) |

At ffhot_low the next smallest are the CMFB diode XMDC (0.101 V) and the pair XM1/XM2 (0.104 V). With 7 and 14 uA into `ib` at typ the smallest margins are 0.155 V and 0.093 V, and the output CM moves to 0.264 V and 0.446 V, because `vref` follows the reference current.

In the channel (dc bench, `make dc-table`, doc/dc_table.md) the canceller's smallest margins are now 101 mV on the pair at ffhot_low and 107 mV on the follower sinks at slow, against 8 mV and 41 mV in the first cut. Only the CMFB diode XMDC (74 mV) and the bias diode XMB0 (93 mV) read less at ffhot_low, and for a diode that figure is only the model's V_DSsat against its V_GS. The changes were a lower output common mode (`vref` at 0.19 V instead of 0.305 V, output CM 0.186, 0.270 and 0.319 V at slow, typ and ffhot_low), a pair of 20/0.13 um (13/0.13 um before) for a lower V_DSsat, with its neutralisation caps grown to 26 fF and the load caps trimmed to 16.4 um squares to keep the pair pole, and followers of 48/0.3 um (16/0.3 um before), which lift `fp` and with it the sinks' V_DS. The closed trim switches keep their overdrive, and the restorer's pair keeps its margin through its own well change (doc/notes/restorer.md).

## Supply rejection with mismatch

The canceller was not changed in round 3. With the supply fed to the canceller alone (psrr_blocks circuit, nominal, slow), its output CM follows vdd at -13.8 dB from 1 to 15 MHz. `vref` follows at -17.3 dB. It is a PMOS on `pb` into 25 kohm of rppd, and `pb` lags vdd by -28 dB because its diode is fed by a 6/1 um NMOS mirror. The CMFB carries that to the output. The 60/0.3 um tail adds its own gds (30 uS).

The canceller is also where the integrators' output CM becomes a differential signal. With the CM from integrator_b as the drive (fast, nominal), a 1% step on one side gives the following entry at the channel output:

| Element changed by 1% | Entry | Sigma of that element in the kit |
|---|---|---|
| pair `XM1` length | -32.4 dB | 1.5% (2 nm at 0.13 um) |
| pair `XM1` width | -41.9 dB | |
| follower `XMFP` width | -41.5 dB | |
| follower sink `XMSP` width | -42.4 dB | |
| R1 fixed part | -42.9 dB | 1.6% (rhigh 0.5 x 20 um) |
| R2 fixed part | -41.5 dB | 1.2% |
| C1 | -45.2 dB | 0.03% |
| load `XRLP` | -41.7 dB | 0.3% |
| neutralisation cap `XCNP` | -69.0 dB | |

No single element dominates, so matching one of them gains little. A pair of 26/0.26 um (same W/L) improved the integrator entries at fast by only 2 to 3 dB in rms over 20 samples and raised the largest trim pole error from 1.24% to 3.19% (canceller_trim, typ), so it was not kept. The lever is less CM at the canceller input.

canceller_trim at typ now reads a largest zero error of 0.84% and a largest pole error of 1.24% (the restorer load has changed since the figures above).

### Round 5: pair well and `pb`

In the worst sample at slow (psrr_blocks, supply on the canceller only), the canceller's own output differential reached -35.5 dB while its network nodes differed by only -70 dB. Ideal sources for `vref` and the CMFB tail lowered the output CM from -14 to -24.5 dB at 1 MHz but left the differential at -36.7 dB. The path was the pair's bulk on vdd. The body effect of the two mismatched 0.13 um devices turns supply ripple into a differential current directly. Trials in that sample (restorer output, canc_db):

| Trial | canc_db |
|---|---|
| Round-4 canceller | -24.4 dB |
| Pair bulk on the tail | -38.4 dB |
| Pair well on vdd through 544 kohm and 1.9 pF | -44.4 dB |

Bulk on the tail costs about 45 mV of pair margin at ffhot_low, which the round-2 notes show the pair cannot give, so the well went on a filtered vdd. The next worst sample (slow, -28.3 dB, 25 mV of output offset) was limited by the output CM following vdd (-13.6 dB):

| Trial (same sample) | canc_db | Kept |
|---|---|---|
| Ideal `vref` source (diagnostic) | -31.1 dB | |
| Ideal `vref` and CMFB tail (diagnostic) | -33.1 dB | |
| XMT 120/0.6 um, XMPC 12/0.6 um | -29.0 dB | yes |
| 40 um square cmim from `pb` to vdd | -35.6 dB | yes |
| Both | -36.5 dB | yes |
| Both, with a 60 um square on `pb` | -36.5 dB | no |

In the worst sample after that (slow, -34.8 dB, 22 mV of output offset), nothing tried moved it by more than 1.3 dB: ideal `vref` (-34.8 dB), ideal `vref` and CMFB tail (-35.0 dB), XMP0, XMCT and XMRF at L = 2 um (-34.4 dB), XMT 200/1 um (-35.7 dB), a 70 um square on `pc` (-36.1 dB), XMT 80/0.6 um (-33.7 dB). XMB1 at L = 2 or 4 um moved the output CM to 0.43 and 0.53 V, because its current no longer matched XMB0. None of these was kept.

A larger pair (26/0.26 um) with the neutralisation caps scaled to 4.7 or 6.7 um squares moved the pair pole from 2.78 to 3.35 to 3.45 ns and the largest network pole error to 1.36% at typ and 4.53% at slow (canceller_trim), so it was not kept.

| Run (20 samples, diagnostics config, same upstream blocks) | This canceller and restorer | Round-4 canceller and restorer |
|---|---|---|
| canc_db, worst (psrr_blocks), slow / typ / fast | -34.8 / -36.9 / -36.5 dB | -24.4 / -23.4 / -25.1 dB |

canceller_dc, canceller_ac and canceller_trim read the same as before this change (smallest margins 0.168 V at typ, 0.130 V at slow, 0.079 V at ffhot_low, network zero and pole errors within 0.73% at slow).

## Design failures

- The first segment order put the 4-unit R1 segment next to the follower and the widest switches next to the fixed part. The switch capacitance on nodes that an open segment isolates from the follower bent the response between the zero and the pole (2.8% low at 10 MHz, zero off by up to 1.3%). Fix: widest switch outermost, R1 segments at the follower end and R2 segments at the vss end.
- With the follower output at 0.43 V the closed R1 switches had only 0.25 V of overdrive, and because their gates sit at vdd while source and drain carry the signal, their small-signal resistance came out about three times the static value. The zero at code 0 was 1.6% high at typ and 2.3% at slow. Fix: follower output lowered to 0.32 V (narrower follower, 120 um sink) and switch widths doubled.
- The pair input capacitance raised the pole by 0.8 to 1.3%. Fix: cross-coupled cmim neutralisation. A 4 um square over-corrected (pole -1.5% at slow), so 3.35 um squares are used.
- With its bulk tied to the tail the pair kept 0.025 V of margin at ffhot_low. Fix: bulk to vdd, which raises the tail by the body effect.
- The CMFB tail had 0.003 V of margin at slow. Fix: CMFB input pair in its own well, longer devices.
- The first CMFB read 105 deg of phase margin at block level, but the block deck had the sign of the current-injection ratio wrong. The channel's loops bench, whose formula is tested against a loop of known gain, read 36.6 deg at typ. Fix: 3.75 pF of cap_cmim from pc to vdd makes the mirror node the loop's dominant pole, and the block deck's formula is corrected.
- With mismatch, the canceller turns the integrators' output CM into a differential signal at about -25 dB at fast (psrr_blocks, 20 samples). Cause: the follower, network and pair mismatches each convert CM at about -42 dB per 1%. Fix still open (less CM from the integrators).
- The canceller's own supply entry reached -24 dB with mismatch. Cause: the pair's bulk on vdd (body effect of mismatched devices), then `pb` lagging vdd. Fix: pair well on a filtered vdd and a cap from `pb` to vdd (-34.8 dB worst at slow).
- With 544 kohm in the well filter, the operating point failed in 1 of 20 mismatch samples in two runs (the restorer's `ci` node stopped converging). Fix: 0.5/50 um of rhigh (162 kohm at typ), with which both samples converge and canc_db is unchanged.
- canceller_loops used `optran 0 0 0` and a node `cmg` that no longer exists. Fix: `optran 1 1 1 0 1n 0` and `cmx`.
- The pair had 8 mV of margin at ffhot_low and the follower sinks 41 mV at slow. Doubling the sinks (240/1 um with a 12/1 um diode) lifted the sinks only to 49 mV, because they run near moderate inversion at that V_DS, and it cost the bias diode 30 mV at ffhot_low, so it was dropped. Fix: wider followers that lift `fp`, a wider pair and a lower output common mode (see DC table).
- The lower output common mode cost the restorer's pair most of its margin (32 mV at ffhot_low). Fix: the restorer pair's well on a filtered vdd, and `vref` set where both pairs keep 100 mV at ffhot_low (16 kohm of rppd, 101 mV on each).
- The block loop deck canceller_loops was removed with the probe sources. The channel's loops bench gives the CMFB margin.

## Open items

- canc_db is -34.8 dB in the worst sample at slow. What remains is the output CM following vdd (-15 to -20 dB from 1 to 25 MHz) times the offset of the canceller and of the restorer. A `pb` mirror with less gds (XMB1 at the same L as a longer XMB0) and an output CM reference that follows vdd less are the next steps.
- The output offset reaches 46 mV in 1 of 20 samples (psrr_blocks, typ and fast, with the integrators at the end of round 5), which the restorer's supply entry follows. A larger pair needs the neutralisation and load caps retuned together (see the 26/0.26 um trial).
- The output-referred trim errors (1.23% pole at typ, 2.37% at slow) are above 1% as before this round. The network node is within 0.73%.
