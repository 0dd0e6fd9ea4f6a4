# Preamp

## Design

The preamp is one half of the pseudo-differential input. M0 (NMOS, 300/0.5 um, 32 fingers) is the input device. Its gate is the pin `in`, and the bench couples the straw to it through 4.7 nF. M0 works into an NMOS cascode Mc (400/1 um), and the drain node `d` is loaded by a cascoded PMOS current source (MP1 800/0.5 um, MP2 800/0.3 um). The gates of both PMOS devices are referred to vdd through rhigh and cmim filters.

The gain is set by a diode-like load M1 of one M0 finger (9.375/0.5 um, W0/W1 = 32). M1 has its own cascode M1c, which shares the gate bias of Mc, so M0 and M1 see the same V_GS, the same V_DS and the same current density. The gate of M1 (node `t1`) is fed from the drain through Rm, which carries the same sink current as the upper half of Rf, so `t1` sits exactly at the DC level of the gate of M0.

Rf is two equal rppd segments (Rfa and Rfb, 2/23.9 um each, about 6.5 kohm in total) with Cf (cmim 14.4 um square) across both. A current sink (Msg) at the middle of Rf lifts the drain about 0.17 V above V_GS(M0), which is the headroom that the cascode needs. The follower is a PMOS in its own n-well (bulk tied to `out`), driven from `t1`, so `out` sits one V_SG above the gate level. Every current comes from the 10 uA at `ib`.

A plain common-source M0 was tried first and could not reach A = 32, because the kit gives gm·r_o of only about 20 at L = 0.5 um (see the failures below). The cascode and the level shift were added for that reason.

| Pin | Direction | Description |
|---|---|---|
| in | analog input | gate of M0, 300 ohm input |
| out | analog output | follower output, about 0.75 to 1.0 V |
| ib | bias input | 10 uA into the pin, terminated in XMib |
| vdd, vss | supply | |

The shunt feedback loop has the probes Vprobe_fb and Iprobe_fb between the drain and the top of Rf. The local loop through Rm and M1 has no probe.

## Measured figures

All runs use plain ngspice with the kit header of the named corner and an ideal 10 uA into `ib`, unless stated otherwise.

| Figure | Deck | Corner | Value |
|---|---|---|---|
| Zin, 2 to 100 MHz | preamp_zin | typ | 289 to 291 ohm |
| Zin, 2 to 100 MHz | preamp_zin | slow | 263 to 309 ohm |
| Zin, 2 to 100 MHz | preamp_zin | fast | 291 to 337 ohm |
| Zin, 2 to 100 MHz | preamp_zin | ffhot_low | 298 to 350 ohm |
| Zin, ib = 7 uA | preamp_zin | typ | 306 to 354 ohm |
| Zin, ib = 14 uA | preamp_zin | typ | 262 to 291 ohm |
| A at 1 MHz (W0/W1 = 32) | preamp_gain | typ | 26.6 (−16.9%) |
| A at 1 MHz | preamp_gain | slow | 26.2 (−18.2%) |
| A at 1 MHz | preamp_gain | fast | 24.8 (−22.6%) |
| A from operating-point conductances | preamp_op | typ, slow, fast | 29.0, 28.6, 27.7 (−9.3%, −10.6%, −13.4%) |
| Transimpedance at 2 MHz, out per current drawn out of `in` | preamp_tz | typ | +5.45 kohm |
| Transimpedance pole (−3 dB) | preamp_tz | typ | 2.12 ns |
| Loop gain at 1 MHz, crossover, phase margin | preamp_loop | typ | 19.2, 148 MHz, 131 deg |
| Same | preamp_loop | slow | 18.8, 216 MHz, 129 deg |
| Same | preamp_loop | fast | 18.1, 100 MHz, 126 deg |
| Input current noise at 10, 40, 100 MHz | preamp_noise | typ | 3.8, 4.3, 6.6 pA/√Hz |
| ENC, one half | preamp_noise | typ | 1590 e |
| ENC, signal minus dummy | preamp_noise | typ | 2250 e |
| Admittance from vdd into the drain at 40 MHz | preamp_psrr | typ | 140 uS (556 fF) |
| out(signal) − out(dummy) per vdd at 40 MHz, M1 of the dummy 4% wide | preamp_psrr | typ | 4.3e-4 (−67.4 dB) |
| Peak of out(signal) − out(dummy) at 25 fC | preamp_pulse | typ | 2.14 mV, 5.2 ns after the hit starts |
| Supply current | preamp_op | typ, slow, ffhot_low, fast | 1.86, 1.71, 1.85, 1.94 mA |

The loop gain is Middlebrook's double injection at the probes (two AC runs, `alter` on the probe sources). The open-loop A in preamp_gain drives the gate and shorts the drain through 1 F, so the closed-loop operating point is kept. A is then the short-circuit transconductance over the drain admittance, with the Rf branch removed from both.

The ENC was computed outside the deck from the two spectra that preamp_noise writes (output noise density and out per injected current, 250 kHz to 1 GHz on a 250 kHz grid). Both were weighted by an ideal CR-RC^4 shaper with τ = 2.25 ns (9 ns peaking), and the rms noise was divided by the peak response to a δ of one electron at the pin, with the ladder attached. The pair figure takes √2 for the uncorrelated dummy half.

Before Msg was moved from the gate to the middle of Rf, the output noise at 40 MHz split roughly as follows: the sinks Msg and Msm 18% each, MP1 13%, M0 10%, the follower pair 16%, and the resistors most of the rest.

## DC levels

V_DS − V_DSsat uses the kit's vdss from the operating point. Diode-connected devices (XMib, XMvc, XMpd, XMpc) are saturated by construction and are left out of the smallest margin.

| Corner | in (V) | x (V) | d (V) | out (V) | Smallest margin |
|---|---|---|---|---|---|
| typ | 0.374 | 0.261 | 0.558 | 0.888 | 0.083 V, MP1 |
| slow | 0.445 | 0.273 | 0.650 | 0.996 | −0.065 V, MFs (then MP2 0.041 V, XMnc 0.072 V) |
| ffhot_low | 0.304 | 0.228 | 0.467 | 0.745 | 0.036 V, Mc and M1c (then M0 0.043 V, MP1 0.045 V) |
| fast | 0.307 | 0.240 | 0.471 | 0.756 | 0.025 V, Mc and M1c (then M0 0.054 V, MP1 0.058 V) |

The 100 mV aim is missed at every corner. The follower current source MFs is in triode at slow, because `out` sits one V_SG (about 0.55 V) above a 0.445 V gate level at a 1.08 V supply. The stack vdd to vss through MP1, MP2, Mc and M0 needs about 0.75 V of vdss at ffhot_low, which leaves about 0.15 V for four margins.

## Design failures

- Open-loop gain limited by M0's output resistance. With a plain common-source M0, gds0 was 0.95 mS against gm1 = 0.63 mS, so A came to 12.5 for W0/W1 = 32, and Rf had to fall to 3.3 kohm for 300 ohm (transimpedance 2.9 kohm, 1.1 mV at 25 fC). The cause is gm·r_o of about 20 for sg13_lv_nmos at L = 0.5 to 1 um. The fix was to cascode M0 and M1 and lift the drain with a sink in Rf. M1 then takes its gate through Rm with the same drop as Rfa, so it keeps M0's density.
- Zin peaked at 450 to 570 ohm between 2 and 30 MHz. The cascode gate `vc` and the PMOS cascode gate `cpf` moved with the drain through Cgd above about 0.3 MHz. The moving gates let the drain see gds of M0 and MP1 again. The fix was 9.6 pF of cmim on each node and an rhigh filter on `ib` before the sinks.
- A was 26% low at 1 MHz although the operating point promised −9%. The follower source MFs shared its gate with MP1, so the output swing reached MP1's gate through MFs's Cgd, and MP1's 20 mS turned that into about 0.14 mS at the drain. The fix was a separate filtered gate (`bff`) for MFs and 5.4 pF on `bpf`.
- ENC was 1690 e per half with the level-shift sink at the gate. The sink's noise went straight into the input. The fix was to move the sink to the middle of Rf at twice the current, where about half of its noise current reaches the input, and to double the follower current, which gave 1590 e.
- `optran 0 0 0` stops ngspice-45 with "too few args", and the command is then ignored. Six words are needed, and a first word of 0 skips the Newton iteration. The decks use `optran 1 1 1 0 0 0`, which keeps Newton, gmin and source stepping and turns the transient operating point off with a zero step.

## Open problems

- A is 17 to 23% below W0/W1 at 1 MHz, outside the −12% to +22% window. The rest comes from the cascode output conductance (gm·r_o of Mc about 20) and from the cascode gates still moving a few percent with the drain. Zin stays inside 225 to 375 ohm because Rf was trimmed to it.
- The transimpedance is 5.45 kohm, not 10 kohm, and a 25 fC hit gives 2.1 mV instead of about 4 mV. Zin = (Rf + 1/G_d)/(1 + A) holds here, not Rf/(1 + A), and 1/G_d is about 1.4 kohm, so Zin = 300 ohm with A ≈ 27 allows Rf ≈ 6.5 kohm. The follower passes about 0.85 of the drain swing.
- The admittance from vdd into the drain is 140 uS, 56 times the 2.5 uS target, and the mismatch row gives −67 dB at the preamp output. Which path dominates was not measured. The 800 um PMOS load (drain to n-well and gate overlap) and its cascode gate node are the suspects.
- The drain level spans 0.47 to 0.65 V over the corners, because it follows V_GS(M0). No constant shift fits both slow and ffhot_low with 100 mV margins.
- The gain of the local loop through Rm and M1 was not measured, and it has no probe.

Next we would try the local rail for the PMOS loads, which would also give the stack the headroom it lacks at slow. We would also try a servo that holds the drain at a fixed level instead of a fixed shift above V_GS(M0), and a longer cascode with more gm·r_o.
