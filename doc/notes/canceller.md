# Canceller

## Design

Each input drives an NMOS source follower (16/0.3 um, about 240 uA from a 120/1 um sink mirrored from `ib`). The follower output `fp`/`fn` sits at 0.32 V at typ and feeds R1 ∥ C1 in series to the network node `np`/`nn`, with R2 from that node to vss. C1 is a 36.48 um square cmim (2.00 pF at typ). R1 and R2 are rhigh, built as a fixed part of 0.8·R plus binary segments of 1, 2 and 4 units of 0.0571·R, each unit a separate resistor so that every segment follows the corner exactly like the others:

| Part | Unit geometry | Value at typ |
|---|---|---|
| R1 fixed | w 0.5, l 20.036 um | 65.2 kohm |
| R1 unit | w 0.5, l 1.3384 um | 4.654 kohm |
| R2 fixed | w 0.886, l 21.703 um | 36.8 kohm |
| R2 unit | w 0.886, l 1.4498 um | 2.627 kohm |

R2 is drawn 0.886 um wide so that its contact share equals that of R1, which keeps R2/(R1+R2) constant over the corners (0.3607 at typ, 0.3606 at slow, code 4).

Each segment is bypassed by an NMOS switch (L 0.13 um) whose gate comes from one inverter per trim bit, so a segment is in the path when its bit is 1. The R2 segments sit at the vss end. The R1 segments sit at the follower end, below 0.3 V at slow (`fp` = 0.25 V). We did not put them at the network node as the plan suggests, because the junction and channel capacitance of the closed switches (about 100 fF) would then load the network node and lower the gain above the zero by several percent. The widest switch is outermost in both arrays (R1: 56, 28, 14 um; R2: 40, 20, 10 um).

The network node (0.11 V at typ) drives a PMOS pair (13/0.13 um, bulk at vdd) with 5.8 kohm rppd loads to vss and 120 uA of tail current. The pair gain is set to 3.0 rather than 2.5 to make up for the follower gain of 0.83, so the whole block gives 0.90 at DC and 2.41 at 20 MHz. Two cross-coupled 17 fF cmim caps (output to the opposite-phase network node) cancel the pair input capacitance, which would otherwise add to C1 in the pole.

The common mode is held by a CMFB that senses the outputs through two 40 kohm rppd resistors, compares the result with `vref` (a mirrored reference current in an rppd, 0.305 V) in a PMOS pair, and sets the whole tail current through an NMOS and a PMOS mirror. The loop probe is `Vprobe_cmfb`/`Iprobe_cmfb` between the sense node and the CMFB input gate.

The block draws 936 uA at typ (canceller_dc, typ).

## Measured figures

Trim (canceller_trim). The deck takes the corner's R1, R2 and C1 from copies of the fixed parts and of C1, steps the code through the trim pins and fits each code. The DC gain is read at 10 Hz, and the complex response at 1.585 MHz is solved exactly for the zero and the pole of a first-order section. The network is read from the follower outputs to the network node. The output is read the same way after dividing out the pair pole found at 20 MHz. The errors are against R·(0.8 + 0.0571·k)·C.

| Figure | typ | slow |
|---|---|---|
| Zero error, network node, codes 0 to 7 | -0.40 to +0.41 % | -0.74 to +0.47 % |
| Pole error, network node | +0.19 to +0.32 % | -0.58 to -0.11 % |
| Largest zero error, network node or output | 0.44 % | 0.77 % |
| Largest pole error, network node or output | 0.32 % | 0.63 % |
| Zero at code 4 | 167.9 ns | 267.6 ns |
| Pole at code 4 | 60.65 ns | 96.24 ns |
| Network DC gain, codes 0 to 7 | 0.3604 to 0.3608 | 0.3602 to 0.3608 |
| Smallest V_GS - V_th of a closed switch | 0.42 V | 0.30 V |
| Largest closed-switch resistance, in % of its segment | 0.61 % | 0.49 % |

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

CMFB loop, from the channel's loops bench (Tian's method) with the 3.75 pF pole capacitor on pc, code 4:

| Corner | Phase margin |
|---|---|
| typ | 72.2 deg |
| slow | 80.5 deg |
| fast | 65.6 deg |
| ff, 85 C, 1.08 V | 75.2 deg |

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

## Design failures

- The first segment order put the 4-unit R1 segment next to the follower and the widest switches next to the fixed part. The switch capacitance on nodes that an open segment isolates from the follower bent the response between the zero and the pole (2.8% low at 10 MHz, zero off by up to 1.3%). Fix: widest switch outermost, R1 segments at the follower end and R2 segments at the vss end.
- With the follower output at 0.43 V the closed R1 switches had only 0.25 V of overdrive, and because their gates sit at vdd while source and drain carry the signal, their small-signal resistance came out about three times the static value. The zero at code 0 was 1.6% high at typ and 2.3% at slow. Fix: follower output lowered to 0.32 V (narrower follower, 120 um sink) and switch widths doubled.
- The pair input capacitance raised the pole by 0.8 to 1.3%. Fix: cross-coupled cmim neutralisation. A 4 um square over-corrected (pole -1.5% at slow), so 3.35 um squares are used.
- With its bulk tied to the tail the pair kept 0.025 V of margin at ffhot_low. Fix: bulk to vdd, which raises the tail by the body effect.
- The CMFB tail had 0.003 V of margin at slow. Fix: CMFB input pair in its own well, longer devices.
- The first CMFB read 105 deg of phase margin at block level, but the block deck had the sign of the current-injection ratio wrong. The channel's loops bench, whose formula is tested against a loop of known gain, read 36.6 deg at typ. Fix: 3.75 pF of cap_cmim from pc to vdd makes the mirror node the loop's dominant pole, and the block deck's formula is corrected.
- With mismatch, the canceller turns the integrators' output CM into a differential signal at about -25 dB at fast, and its own entry reaches -25 dB (psrr_blocks, 20 samples). Cause: the follower, network and pair mismatches each convert CM at about -42 dB per 1%, and `vref` follows vdd through the `pb` mirror. Fix still open (a cascoded `pb` feed and less CM from the integrators).
