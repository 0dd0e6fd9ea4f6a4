# Preamp

## Design

The preamp is one half of the pseudo-differential input. M0 (NMOS, 300/0.5 um, 32 fingers) is the input device. Its gate is the pin `in`, and the bench couples the straw to it through 4.7 nF. M0 works into an NMOS cascode Mc (400/1 um), and the drain node `d` is loaded by a cascoded PMOS current source (MP1 800/0.5 um, MP2 800/0.3 um). MP2 sits in its own n-well tied to its source `s1`. The gates of both PMOS devices and of Mc are referred to their supply through rhigh and cmim filters, and the two cascode gates carry 20 pF each.

Rf is three equal rppd segments (2/23.9 um, about 9.4 kohm in total) with Cf (cmim 12.4 um square) across all three. A current sink Msg (about 55 uA) at the tap `fm` one third down from the drain lifts the drain about 0.17 V above V_GS(M0), which is the headroom of the cascode. No DC current flows from the tap to the gate, so `fm` sits exactly at the gate level.

The gain is set by a diode-like load M1 of one M0 finger (9.375/0.5 um, W0/W1 = 32) whose gate is the tap. M1 has the V_GS, V_DS and current density of M0 and sees two thirds of the drain swing, so the ideal A is 1.5 W0/W1 = 48. M1 has its own cascode M1c on the gate bias of Mc.

The output buffer is an NMOS source follower MF (40/0.5 um) with an rppd pull-down (about 850 ohm) to vss. Its output sits 0.12 to 0.16 V above vss over the corners, which integrator_a's coupling capacitor ignores, and a resistor needs no headroom where a current source at that level would have none. In weak inversion the follower's gm R is only V(out)/(n VT), so it passes about 0.64 of the drain swing. The follower's input capacitance and Cd (cmim 14.5 um square) set the drain's open-loop pole against Rf·Cf. Every current comes from the 10 uA at `ib`.

| Pin | Direction | Description |
|---|---|---|
| in | analog input | gate of M0, 300 ohm input |
| out | analog output | follower output, 0.12 to 0.16 V |
| ib | bias input | 10 uA into the pin, terminated in XMib |
| vdd, vss | supply | |

The shunt feedback loop has the probes Vprobe_fb and Iprobe_fb between the drain and the top of Rf. The block benches load `out` with 320 fF, which is the input of integrator_a (290 to 316 fF per side from 10 to 50 MHz, differential AC drive at typ) plus 20 fF of wire.

## Measured figures

Block figures use plain ngspice with the kit header of the named corner and an ideal 10 uA into `ib`, unless stated otherwise. The table below was made on the second cut, before the output follower came back. With the follower, preamp_tz reads 5.99 kohm at typ, 7.02 kohm at slow and 5.06 kohm at fast, and preamp_zin reads the ranges given under Design failures. The other rows were not rerun.

| Figure | Deck | Corner | Value |
|---|---|---|---|
| Zin, 2 to 100 MHz | preamp_zin | typ | 289 to 297 ohm |
| Zin, 2 to 100 MHz | preamp_zin | slow | 260 to 321 ohm |
| Zin, 2 to 100 MHz | preamp_zin | fast | 303 to 358 ohm |
| Zin, 2 to 100 MHz | preamp_zin | ffhot_low | 310 to 368 ohm |
| Zin, ib = 7 uA | preamp_zin | typ | 311 to 346 ohm |
| Zin, ib = 14 uA | preamp_zin | typ | 266 to 303 ohm |
| Transimpedance at 2 MHz, out per current drawn out of `in` | preamp_tz | typ | +9.44 kohm |
| Transimpedance pole (−3 dB) | preamp_tz | typ | 2.20 ns |
| A at 1 MHz (ideal 48) | preamp_gain | typ, slow, fast | 38.7, 37.7, 35.3 |
| A from operating-point conductances | preamp_op | typ, slow, ffhot_low, fast | 41.6, 41.3, 38.2, 38.3 |
| Loop gain at 1 MHz, crossover, phase margin | preamp_loop | typ | 56.5, 238 MHz, 111 deg |
| Same | preamp_loop | slow | 52.6, 340 MHz, 111 deg |
| Same | preamp_loop | fast | 45.1, 150 MHz, 107 deg |
| Same | preamp_loop | ffhot_low | 42.5, 145 MHz, 107 deg |
| Input current noise at 10, 40, 100 MHz | preamp_noise | typ | 2.2, 2.8, 3.8 pA/√Hz |
| ENC, one half | preamp_noise | typ | 1000 e |
| ENC, signal minus dummy | preamp_noise | typ | 1414 e |
| Admittance from vdd into the drain at 40 MHz | preamp_psrr | typ | 109 uS (434 fF) |
| out(signal) − out(dummy) per vdd at 40 MHz, M1 of the dummy 4% wide | preamp_psrr | typ | 4.1e-4 (−67.8 dB) |
| Peak of out(signal) − out(dummy) at 25 fC | preamp_pulse | typ | 3.68 mV, 5.0 ns after the hit starts |
| Supply current | preamp_op | typ, slow, ffhot_low, fast | 1.73, 1.62, 1.73, 1.81 mA |

The ENC was computed outside the deck from the two spectra that preamp_noise writes, weighted by an ideal CR-RC^4 shaper with τ = 2.25 ns and divided by the peak response to one electron at the pin, as before. At typ the half splits as follows: MP1 37%, M0 24%, the upper Rf segment 13% (it also reaches the gate of M1), Msg 10%, the two lower segments 7% each.

Channel figures at typ with this preamp and the other blocks as they stood in design/ (kit run.sh, then `weytail.post`):

| Figure | Deck | Value | First cut |
|---|---|---|---|
| Gain at 25 fC | pulse | 2.97 mV/fC, peak 9.56 ns | 1.62 mV/fC, 9.8 ns |
| ENC | noise | 1906 e | 3068 e |
| Zin, 2 to 100 MHz | zin | 272 to 297 ohm | 287 to 291 ohm |
| Supply rejection | psrr | 31.6 dB | 32.1 dB |
| Preamp pair, output per supply | checks/psrr_blocks | −84.4 dB | −76.3 dB |
| Power | power | 7.15 mW | 7.44 mW |
| Preamp loop phase margin | loops | 108.9 deg | |

The supply rejection of the channel is still set by the restorer (−32.8 dB in checks/psrr_blocks). With the bias generator in place of the ideal 10 uA, an earlier cut of this circuit (Rf tapped at one quarter, Zin 304 ohm at typ in preamp_zin) gave 288 to 333 ohm over typ, slow, fast and ffhot_low in the zin deck, against 304 to 391 ohm in preamp_zin, because the reference current then follows rppd.

## DC levels

V_DS − V_DSsat uses the kit's vdss from the operating point (preamp_op). Diode-connected devices (XMib, XMvc, XMpd, XMpc) are left out.

| Corner | in (V) | x (V) | d (V) | s1 (V) | Smallest margins |
|---|---|---|---|---|---|
| typ | 0.378 | 0.257 | 0.545 | 0.930 | MP1 0.090 V, M0 0.096 V, Mc 0.113 V |
| slow | 0.448 | 0.269 | 0.634 | 0.823 | MP2 0.054 V, MP1 0.107 V, XMnc 0.109 V |
| ffhot_low | 0.308 | 0.224 | 0.457 | 0.825 | Mc 0.028 V, M0 0.036 V, MP1 0.055 V |
| fast | 0.311 | 0.236 | 0.461 | 1.049 | Mc 0.016 V, M0 0.047 V, MP1 0.069 V |

The 100 mV aim is met at typ within 10 mV and missed at slow and ffhot_low. The four devices of the main stack need about 0.55 V of vdss at slow and 0.77 V at ffhot_low, which leaves 0.53 V and 0.31 V for four margins. The drain follows V_GS(M0) plus a fixed lift, 0.63 V at slow and 0.46 V at ffhot_low, so the spare sits on the NMOS side at slow and on the PMOS side at ffhot_low. The cascode bias of the PMOS load (Rc) was set to split the slow spare between MP1 and MP2.

## Design failures

- The second cut removed the output follower for noise and headroom, but the specification's preamp has a source follower. A PMOS follower cannot fit at slow (drain 0.63 V plus one V_SG exceeds 1.08 V less a current source), so the follower came back as an NMOS follower pulled down by rppd. Its output is near vss and AC-coupled. The follower costs about 36% of the transimpedance (9.44 to 6.0 kohm at typ, preamp_tz) and lowered |Zin| at 100 MHz to 240 ohm at typ and 220 ohm at slow, because it changed the drain's pole. Fix: Cd raised from 7 to 14.5 um square, which gives 287 to 297 ohm at typ, 261 to 321 at slow, 303 to 352 at fast and 310 to 362 at ff, 85 C, 1.08 V (preamp_zin). The restorer's gain makes up the lost transimpedance.
