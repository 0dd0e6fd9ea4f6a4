# Preamp

## Design

The preamp is one half of the pseudo-differential input. M0 (NMOS, 300/0.5 um, 32 fingers) is the input device. Its gate is the pin `in`, and the bench couples the straw to it through 4.7 nF. M0 works into an NMOS cascode Mc (400/1 um), and the drain node `d` is loaded by a cascoded PMOS current source (MP1 1600/0.5 um, MP2 400/0.3 um). MP2 sits in its own n-well tied to its source `s1`. The gates of both PMOS devices and of Mc are referred to their supply through rhigh and cmim filters.

Rf is three equal rppd segments (2/23.9 um, about 9.4 kohm in total) with Cf (cmim 12.4 um square) across all three. A current sink Msg (about 50 uA) at the tap `fm` one third down from the drain lifts the drain about 0.17 V above V_GS(M0), which is the headroom of the cascode. No DC current flows from the tap to the gate, so `fm` sits exactly at the gate level.

The gain is set by a diode-like load M1 whose gate is the tap. M1 is four fingers of M0 (9.375/0.5 um each), two in parallel in series with two in parallel, so it has the W/L of one M0 finger and four times its area. M1 has the current density of M0 and sees two thirds of the drain swing, so the ideal A is 1.5 W0/W1 = 48. The lower half of the stack (XM1b) works in triode by design. M1 has its own cascode M1c on the gate bias of Mc.

The output buffer is an NMOS source follower MF (40/0.5 um) with an rppd pull-down (about 850 ohm) to vss. Its output sits 0.15 to 0.18 V above vss over the corners, which integrator_a's coupling capacitor ignores. The follower's drain is held by a cascode MFc whose gate `vq` is vdd low-passed by rhigh (972 kohm at typ) and 5.4 pF, so the follower sees neither the supply through its output conductance nor through its gate-drain overlap. The gate of MFc draws no DC current, so the filter costs nothing at DC. Cd (cmim 16 um square) and the follower's input capacitance set the drain's open-loop pole against Rf·Cf. Every current comes from the 10 uA at `ib`.

| Pin | Direction | Description |
|---|---|---|
| in | analog input | gate of M0, 300 ohm input |
| out | analog output | follower output, 0.15 to 0.18 V |
| ib | bias input | 10 uA into the pin, terminated in XMib |
| vdd, vss | supply | |

The shunt feedback loop has the probes Vprobe_fb and Iprobe_fb between the drain and the top of Rf. The block benches load `out` with 320 fF, which is the input of integrator_a plus 20 fF of wire.

## Supply path

The pair rejects the supply only as well as its halves match, so the work goes into two things: less supply signal at each drain, and less difference in how the two halves convert it.

Supply reaches the drain in three ways, all measured with preamp_track (drain AC-shorted, current per supply volt):

- The PMOS gates lag vdd. MP1 has about 23 mS at typ, so every 0.1% by which `bpf` lags vdd drives 23 uA/V into the drain. The lag comes from the gate-drain overlap of MP1 to `s1` and from the filter resistor to the diode node. Cbp is now 21.6 pF and Ccp 38 pF, which brings the lag of `bpf` to 0.11% at typ.
- The cascode's own output conductance. `s1` follows vdd only to gds2/gm2 (2.9% at typ, 6.8% at slow where MP2 is close to triode), and MP1's output conductance turns that into current.
- Capacitance from vdd-referred terminals of MP2 to the drain (gate overlap and drain junction). This term grows with frequency and sets the figure at 40 MHz.

The halves convert the supply differently mainly through their bias currents. A 1 sigma threshold shift of XMib moved the pair's difference more than the same shift of M1. The mirrors are therefore large (XMib 16/8 um, XMnp and XMnc 64/8 um, Msg 80/8 um), and the PMOS diodes XMpd and XMpc run at 40 uA. XMpv is scaled with XMpd to keep 10 uA in the cascode gate branch.

## Measured figures

Block figures use plain ngspice with the kit header of the named corner and an ideal 10 uA into `ib`.

| Figure | Deck | Corner | Value |
|---|---|---|---|
| Zin, 2 to 100 MHz | preamp_zin | typ | 283 to 292 ohm |
| Zin, 2 to 100 MHz | preamp_zin | slow | 257 to 319 ohm |
| Zin, 2 to 100 MHz | preamp_zin | fast | 298 to 354 ohm |
| Zin, 2 to 100 MHz | preamp_zin | ffhot_low | 305 to 362 ohm |
| Zin, ib = 7 uA | preamp_zin | typ | 306 to 342 ohm |
| Zin, ib = 14 uA | preamp_zin | typ | 261 to 301 ohm |
| Transimpedance at 2 MHz, pole | preamp_tz | typ | 5.78 kohm, 1.89 ns |
| Same | preamp_tz | slow | 6.74 kohm, 2.39 ns |
| Same | preamp_tz | fast | 4.91 kohm, 1.47 ns |
| Loop gain at 1 MHz, crossover, phase margin | preamp_loop | typ | 62.5, 193 MHz, 110.5 deg |
| Same | preamp_loop | slow | 55.5, 257 MHz, 117.6 deg |
| Same | preamp_loop | fast | 49.3, 136 MHz, 101.9 deg |
| Same | preamp_loop | ffhot_low | 46.4, 133 MHz, 101.8 deg |
| A from operating-point conductances | preamp_op | typ, slow, fast, ffhot_low | 42.3, 41.5, 38.5, 38.0 |
| Supply current | preamp_op | typ, slow, fast, ffhot_low | 2.03, 1.92, 2.10, 2.03 mA |
| Admittance from vdd into the drain at 40 MHz | preamp_psrr | typ | 67.8 uS (270 fF), was 109 uS |
| out(signal) − out(dummy) per vdd at 40 MHz, M1 stack of the dummy 4% wide | preamp_psrr | typ | −76.2 dB, was −67.8 dB |
| Lag of `bpf`, `cpf`, `s1` behind vdd at 1 MHz | preamp_track | typ | 0.11%, 0.52%, 2.9% (was 0.26%, 1.8%, 3.7%) |
| Drain current per supply volt at 1 and 41 MHz | preamp_track | typ | 43 uA/V, 69 uA/V (was 64, 115) |
| Same | preamp_track | slow | 93 uA/V, 123 uA/V (was 102, 159) |
| `out` per supply volt at 1, 41, 81 MHz | preamp_track | typ | 0.0030, 0.024, 0.040 (was 0.021, 0.051, 0.079) |
| Same | preamp_track | slow | 0.0054, 0.040, 0.057 (was 0.023, 0.066, 0.093) |
| Same | preamp_track | fast | 0.0029, 0.021, 0.037 (was 0.019, 0.046, 0.074) |

The "was" values come from the same deck run on the previous cut.

Supply rejection of the preamp pair in the channel, from `signoff sim` on a copy of benches/diagnostics.toml (psrr_blocks, 20 fixed-seed mismatch samples, preamp_db, largest output per supply volt from 1 to 100 MHz):

| Corner | Worst sample, previous cut | Worst sample, this cut | Median, previous cut | Median, this cut |
|---|---|---|---|---|
| slow | −20.6 dB | −27.9 dB | −32.5 dB | −39.3 dB |
| typ | −25.2 dB | −31.5 dB | −35.2 dB | −40.4 dB |
| fast | −23.4 dB | −27.9 dB | −34.1 dB | −36.9 dB |

Channel figures at typ with this preamp and the other blocks as they stood in design/ (kit run.sh, then `weytail.post`):

| Figure | Deck | Value |
|---|---|---|
| Gain at 25 fC | pulse | 3.16 mV/fC, peak 9.63 ns |
| ENC | noise | 1755 e |
| Zin, 2 to 100 MHz | zin | 280 to 292 ohm |
| Supply rejection, no mismatch | psrr | 64.2 dB |
| Power | power | 8.27 mW |
| Preamp loop phase margin | loops | 109.1 deg |

The channel's supply rejection with 20 mismatch samples (psrr bench in the same copy of the diagnostics) read 10.5 dB at slow, 12.8 dB at typ and 15.8 dB at fast in its worst sample. In the same psrr_blocks runs the later stages had worst samples of −17 to −26 dB (integrator_a −17.4 dB and integrator_b −17.3 dB at fast, restorer −20.6 dB at slow), so the preamp is no longer the largest entry.

## DC levels

V_DS − V_DSsat uses the kit's vdss from the operating point (preamp_op). Diode-connected devices (XMib, XMvca, XMvcb, XMpd, XMpc) and XM1b, which is in triode by design, are left out.

| Corner | in (V) | x (V) | d (V) | s1 (V) | Smallest margins |
|---|---|---|---|---|---|
| typ | 0.379 | 0.261 | 0.546 | 0.968 | M1 0.080 V, MP1 0.081 V, M0 0.099 V |
| slow | 0.449 | 0.276 | 0.635 | 0.851 | MP2 0.048 V, XMnc 0.080 V, MP1 0.105 V |
| ffhot_low | 0.310 | 0.226 | 0.459 | 0.870 | M1 0.015 V, Mc 0.026 V, M0 0.038 V, MP1 0.039 V |
| fast | 0.313 | 0.237 | 0.462 | 1.095 | Mc 0.015 V, M1 0.025 V, M0 0.048 V, MP1 0.052 V |

The 100 mV aim is missed at every corner but typ, as before. The drain follows V_GS(M0) plus a fixed lift, so the spare sits on the NMOS side at slow and on the PMOS side at fast and ffhot_low. Compared with the previous cut, MP1 lost 16 mV at ffhot_low and 17 mV at fast, and MP2 lost 6 mV at slow. The upper half of the M1 stack has less V_DS than a single M1 had, because the stack shares the drop.

## Design failures

- The second cut removed the output follower for noise and headroom, but the specification's preamp has a source follower. A PMOS follower cannot fit at slow (drain 0.63 V plus one V_SG exceeds 1.08 V less a current source), so the follower came back as an NMOS follower pulled down by rppd. It cost about 36% of the transimpedance and lowered |Zin| at 100 MHz. Fix: Cd raised from 7 to 14.5 um square. The restorer's gain makes up the lost transimpedance.
- The supply was thought to reach the drain through MP2's capacitance, so MP2 was put in its own well. In fact `s1` follows vdd (0.96 at typ), so the drain junction still couples, and most of the drain current at 1 MHz came from the PMOS gates lagging vdd (0.26% for `bpf`, 1.8% for `cpf` at typ) times the gm of MP1. Fix: Cbp and Ccp enlarged, MP2 narrowed to 400 um with MP1 widened to 1600 um to keep the headroom.
- The follower's drain sat on vdd, and its output conductance put 0.019 V/V of supply on `out`, flat with frequency, more than the drain path at 1 MHz. Fix: cascode MFc with its gate on low-passed vdd.
- The mismatch that converts the supply into a differential signal came mostly from the bias mirrors, not from M1: a 1 sigma shift of XMib (8/4 um) moved the pair's difference at 41 MHz by 9.5e-4 per supply volt at slow, five times more than the same shift of M1. Fix: larger mirrors and 40 uA PMOS diodes.
- Widening XMpd without scaling XMpv cut the cascode gate branch to 6.7 uA. `vc` fell by 0.11 V and M0 went into triode at fast. Fix: XMpv scaled with XMpd.
- With MP2 narrowed and M1 stacked, |Zin| at 100 MHz fell to 271 ohm at typ and 247 ohm at slow. Fix: Cd raised from 14.5 to 16 um square.

## Open problems

- preamp_db is −28 to −32 dB in the worst of 20 samples against the −45 dB target. The worst samples at slow and fast are the corners where a device of the main stack is near triode (MP2 at slow, Mc, M0 and MP1 at fast), which makes the pickup depend on small DC shifts. Switching mismatch off per block with mm_ok=0 did not give a clean split, because it changes the random sequence of the instances that follow.
- The two halves take their `ib` from separate outputs of the bias generator (8/2 um PMOS), and any mismatch between them moves the halves' supply pickup apart. One bias branch shared by both halves would remove this, but it needs a change of the channel's wiring.
- A local rail for the loads (pass device and decoupling) needs about 0.15 V of dropout, which the stack does not have at slow (MP1 and MP2 together keep 0.15 V of margin). It becomes possible only if the lift or the NMOS cascode is reworked.
- XMnc has 80 mV of margin at slow after the larger drop across Rc.
