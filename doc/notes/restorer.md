# Restorer

## Design

The input pair is PMOS (40/0.2 um each, bulk tied to the tail, 100 uA tail) because the canceller output sits at about 0.33 V. Its drains are `outn` (gate `inp`) and `outp` (gate `inn`), so the block is non-inverting. Each drain has a 2.9 kohm rppd load to a common node `vx` held by an NMOS diode (8/0.5 um). The output CM is one NMOS V_GS plus the load drop, 0.545 V at typ, and it follows the NMOS threshold down at the fast corners, where the PMOS pair has the least drain room. A 20.6 um square cmim on each output sets the 2.15 ns pole together with the output_load fixture and 20 fF of wire.

Baseline restoration:

- A sense stage (NMOS pair 24/0.3 um, 100 uA tail) amplifies outp - outn by about 7.5. Its loads are PMOS current sources with gates referred to vdd and 24 kohm rppd resistors to an NMOS diode node, so its output CM is set from the reference current and not from vdd.
- A saturating transconductor (NMOS pair 8/0.3 um in weak inversion, 10 uA tail, PMOS mirror) charges C_I (40 um square cmim, 2.4 pF) at node `ci`.
- A feedback NMOS pair (20 uA tail) compares `ci` with `vr` and pulls current from `outp`/`outn`. `vr` is an NMOS diode plus an rppd drop fed from the reference current, so it follows the same threshold as the feedback pair.

The loop probes `Vprobe_blr_p`/`_n` and `Iprobe_blr_p`/`_n` sit between each output and the sense-stage gate. The block draws 255 uA at typ (restorer_dc, typ).

Benches drive the inputs at 0.33 V CM through 5 kohm and load the outputs with output_load and 20 fF of wire. The loop is opened in restorer_ac by altering C_I to 1 F in the AC run. restorer_zone holds `ci` at `vr` through a 0 V source, which opens the loop at DC, and reads that source's current.

## Measured figures

| Figure | Deck | typ | slow | fast |
|---|---|---|---|---|
| Gain, loop open | restorer_ac | 1.99 | 2.29 | 1.70 |
| Pole, loop open (-3 dB) | restorer_ac | 2.34 ns | 2.74 ns | 1.96 ns |
| Gain with the loop closed, 1 MHz | restorer_ac | 0.068 | 0.045 | 0.156 |
| Gain with the loop closed, 20 MHz | restorer_ac | 1.28 | 0.97 | 1.34 |
| Baseline loop DC gain | restorer_loops | 59 | 152 | 11 |
| Baseline loop crossover | restorer_loops | 27.8 MHz (5.7 ns) | 39.7 MHz (4.0 ns) | 19.8 MHz (8.0 ns) |
| Baseline loop phase margin | restorer_loops | 63.6 deg | 48.0 deg | 77.8 deg |
| zone_mv (90% of the current limit) | restorer_zone | 21.5 mV | 10.9 mV | 52.5 mV |
| Current limit | restorer_zone | 9.7 uA | 8.6 uA | 10.3 uA |

The loop gain and the zone both come from weak-inversion transconductance on a fixed 10 uA reference, so they follow kT/q and the threshold spread. The slow phase margin is below the 60 deg limit, and the zone is 1.5 times the 14 mV target at typ and 3.7 times at fast.

## DC table

From restorer_dc, inputs at 0.33 V.

| Node | typ | slow | ffhot_low |
|---|---|---|---|
| Output CM | 0.545 V | 0.579 V | 0.477 V |
| Pair tail | 0.785 V | 0.861 V | 0.694 V |
| Sense-stage output CM | 0.696 V | 0.622 V | 0.617 V |
| `ci` / `vr` | 0.624 V | 0.688 V | 0.520 V |
| Smallest V_DS - V_DSsat | 0.024 V (XMGT, sense tail) | -0.0004 V (XMGT) | 0.0001 V (XMTB, transconductor) |

Other misses below 0.1 V: at typ the pair XM1/XM2 (0.098 V); at slow the main tail XMT (0.073 V) and the transconductor tail XMTT (0.088 V); at ffhot_low XM1/XM2 (0.052 V), XMTA (0.038 V), the feedback pair (0.060 V), its tail (0.067 V) and the `vr` diode (0.070 V). The stack between 0.33 V and the sense stage leaves too little room, and this block is a first cut on DC margin. With 7 and 14 uA into `ib` at typ the output CM is 0.490 V and 0.609 V.

## Design failures

- With a sense gain of 5.7 and the transconductor at 4/0.5 um the zone was 41 mV. The transconductor's 90% point needs about 140 mV of input in this kit, because the weak-inversion slope factor is 1.7 to 1.9 rather than 1.3. Fix so far: sense gain raised to 7.5 with more current and larger loads, transconductor at 8/0.3 um, zone now 21.5 mV at typ. This is still open.
- PMOS sense loads at L = 0.3 um, mirrored from the L = 0.5 um reference diode, gave less current than the ratio and pulled the sense-stage CM to 0.43 V. That put the transconductor tail in triode and widened the zone. Fix: loads at L = 0.5 um like the diode.
- The main pair had 0.015 V of margin at ffhot_low with the output CM at 0.60 V. Fix so far: wider `vx` diode (CM 0.545 V at typ, 0.477 V at ffhot_low), still short at ffhot_low.
