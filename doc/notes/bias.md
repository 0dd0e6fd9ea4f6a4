# Bias generator

## Design

The generator is a beta multiplier. `XMn1` (4/2 um) is the unit NMOS diode and `XMn2` (16/2 um, K = 4) carries the same current with 48 um of rppd in its source, so the current follows 1/rppd and the gm of every device biased from it tracks the rppd loads of the blocks. The PMOS mirror `XMp1`/`XMp2` (8/2 um) closes the loop, and `vp` is the diode node on the K branch. A 10 um square cmim from `vp` to vdd holds the PMOS gates on vdd at high frequency.

Start-up uses a long, narrow pull-up (`XMs1`, 0.5/20 um) on node `su`, which turns on the kick device `XMs3` from `vp` to vss while `vn` is low. Once `vn` rises, `XMs2` pulls `su` down and the kick turns off. A planted test fault rewires the kick line, so these three lines keep their nets.

Six 8/2 um PMOS outputs on `vp` source the reference current into the `ib` pin of each block (signal preamp, dummy preamp, integrator_a, integrator_b, canceller, restorer). In the channel the current is 7.3 uA at slow and 13.3 to 14.1 uA at ffhot_low and fast.

| Pin | Use |
|---|---|
| ib_sig, ib_dum | preamp halves |
| ib_inta, ib_intb | integrators |
| ib_canc | canceller |
| ib_rest | restorer |
| vdd, vss | supply |

## Supply rejection

With the supply fed to the generator alone (psrr_blocks, nominal, slow), `vp` follows vdd with an error of -29.4 dB at 1 MHz, flat to 100 MHz. That error is resistive: it comes from the finite output conductance in the core loop, not from the gate capacitance, which the cmim already covers. Every output then moves its current by gm times that error, and the `ib` pins of the blocks move by -31 to -35 dB (volts per volt of supply). Each block turns the current change into a common-mode step at its output (about -20 dB at the integrator and canceller outputs), and mismatch in the blocks converts that into the bias entry.

| Corner | bias_db, worst of 20 samples, round-2 preamp | bias_db, worst of 20 samples, round-3 preamp | Deck |
|---|---|---|---|
| typ | -34.8 dB | -33.4 dB | psrr_blocks, diagnostics config, 20 samples |
| slow | -31.7 dB | -29.8 dB | same |
| fast | -33.6 dB | -33.4 dB | same |

The generator is the same in both columns. The preamp was being changed during this round, and a change in any block reorders the mismatch draws of every block after it, so single worst samples move by several dB between runs.

The generator was not changed in this round. The next step is a cascode on the core mirror (`XMp1` and `XMn2`), so that `vp` follows vdd to about -50 dB, together with an RC filter on the mirror gates in each receiving block. The start-up lines stay as they are.
