# Channel

The top cell (design/channel.spice) joins the six leaf cells with estimated wire loads: 100 fF on each input
for its pad and route, 20 fF on each signal net and 10 fF on each bias line, all cparasitic. Every channel
bench drives it through benches/lib/fixtures.spice: both straw ladders with their 4.7 nF couplings, the
pin-current sense, 1 ohm of supply source resistance, the trim pins through 1 kohm, and the output load.

## Pulse shape against an ideal chain

benches/checks/shape_ideal.sp runs the channel at code 4 beside ideal chains made of RC sections behind
ideal buffers: the preamp as a 300 ohm input with 10 kohm of transimpedance and a 2.15 ns pole, integrator_a
with a 2.15 ns pole, integrator_b with the 13.2 ns zero and 2.15 and 1.15 ns poles, the canceller with the
163 ns zero, the 58.82 ns pole and a 2.15 ns pair pole, and a last 2.15 ns pole for the restorer without its
baseline loop. One ideal chain sits on its own straw ladder, 4.7 nF coupling and hit from the fixtures, and
one takes the hit straight into the 300 ohm. Further ideal sections take the transistor nodes (sig - dum,
the integrator outputs), so each block's share can be read at the canceller output. The bench is outside CI
and runs with `signoff sim benches/diagnostics.toml shape_ideal --corner typ`. It prints the peaking time
from the hit and the level 20 and 50 ns after the peak, in % of the peak, for every trace.

At typ the canceller output's shoulder 20 ns after the peak is 0.58% without the ladder, 6.50% with it and
6.83% in the transistor channel (7.31% with the former integrator_b). The ladder therefore gives most of the
shoulder, and the circuit's share is 0.33 points and 0.74 ns of peaking time. The split by block is in the
integrator note. At slow and fast the ideal chains keep their typ values, because they do not follow the
corner, so the comparison is read at typ.

## Crossings

`make crossings` runs the short benches at the crossings of the specification's ranges, with the canceller extracted, after every change of this round (2026-12-22, after the CI run of 01:18 UTC). Each figure is the bench's own print.

| Figure | ff, 85 C, 1.08 V | ss, -40 C, 1.08 V, best-case passives | ff, 85 C, 1.32 V, worst-case passives |
|---|---|---|---|
| Gain at 25 fC, code 4 (pulse) | 2.14 mV/fC | 2.70 mV/fC | 3.82 mV/fC |
| Peaking time at the searched code (trim) | 8.07 ns | 7.99 ns | 11.13 ns |
| Searched code, tail at that code | 7, 0.53% | 7, 0.081% | 0, 0.044% |
| Channel residual at that code | 0.12% | 0.25% | 0.53% |
| Zin, 2 to 100 MHz | 315 to 335 ohm | 267 to 272 ohm | 325 to 341 ohm |
| Least phase margin: preamp, CMFB, restorer | 104.9, 80.5, 69.0 deg | 107.3, 73.6, 64.7 deg | 108.8, 79.0, 69.7 deg |
| Bias start-up after a 1 us ramp | 1.19 us | 1.15 us | 1.06 us |

Every limit that these benches measure holds at all three. The trim search converges at every code at each crossing, including code 6 at ss, -40 C with best-case passives, which failed in the first cut.

## Power-up

benches/powerup.sp ramps the supply from zero to vdd in 1 us, at code 4 and with no hit, and records
400 us from the start of the ramp. An operating point taken before the transient gives each trace its
working value. The deck records the output common mode, the differential output and integrator_a's gate
common mode, (gp + gn)/2, which reaches its bias only through the 5.8 Mohm coupling resistors. The post
(`python3 -m weytail.post powerup`) gives the time after the start of the ramp at which each trace last
leaves a 1 mV band around its working value. A trace that is outside the band at the end of the record,
or has been back inside for less than 50 us, fails the bench, and so does an ngspice log that shows a
transient operating point. benches/powerup_gain.sp adds hits to the same ramp (see Gain after power-up).
Both benches simulate the canceller as its extraction. `make powerup` runs them at typ and slow through
benches/records.toml, outside CI, and keeps the records under build/records/.

The figures below come from `make powerup` of 2026-12-22, started at 03:03 UTC, which runs
`signoff sim benches/records.toml powerup powerup_gain --corner typ,slow -j 2`. The settling bench took
about 20 s per corner and the gain bench about 95 s, and the whole target 1 min 58 s. No log shows a
transient operating point.

| Figure | typ | slow |
|---|---|---|
| Output common mode inside 1 mV | 2.51 us | 3.52 us |
| Differential output inside 1 mV | 1.02 us | 1.15 us |
| integrator_a gate common mode inside 1 mV | 119.5 us | 188.5 us |
| Output common mode, working value | 0.5014 V | 0.5156 V |
| Differential output, working value | 0.107 mV | 0.080 mV |
| integrator_a gate common mode, working value | 0.7309 V | 0.6772 V |

The outputs are inside their band about 3 us after the ramp, while integrator_a's gates are still
0.6 V below their bias. The canceller and restorer set the output common mode, and the two halves match
in this run without mismatch, so the outputs do not show the state of the stages ahead of them. The
output figures are therefore not the channel's settling time.

The gates follow the preamp outputs through the coupling capacitors, and the preamps start late. A copy
of the gain deck that also saved the preamp nodes (run at typ and slow on the same day, not kept as a
bench) shows the preamp drain near ground until about 6 us at typ and 13 us at slow, while the load gates
(bpf and cpf) come down from vdd through their 4.9 and 8.7 us filters. The drain then goes to the rail,
and the feedback resistors pull the input up across the 4.7 nF coupling to about 0.95 V at typ and 0.9 V
at slow, against 0.38 and 0.43 V at the working point. Both preamps of the pair move together. The input
stage takes over at about 10.4 us at typ and 20.3 us at slow. The preamp outputs then drop by about 0.3 V
and take integrator_a's gates down with them, so the gates are 0.44 V (typ) and 0.38 V (slow) low once
more. From there the gate error decays with the coupling time constant. A straight-line fit to the
logarithm of the recorded gate error between 30 and 3 mV gives 18.9 us at typ and 30.0 us at slow, so
slow lies slightly beyond the 10 to 28 us of case C4 in the Design review, and its gates need 188 us to
come within 1 mV instead of the 120 us estimated there.

### Gain after power-up

benches/powerup_gain.sp repeats the ramp with 25 fC hits (straw_hit) at 5, 10, 15, 20, 25, 30, 35, 40,
60, 80, 120 and 160 us and a reference hit at 390 us, when integrator_a's gates are within 1 mV of their
bias at both corners. Every hit enters at the near end of the straw through a 0 V source whose current
is recorded, and the post finds the hits in it. ngspice has one max step for the whole run, so each hit
brings a pulse source whose edges are breakpoints every 50 ps from 1 ns before the hit to 30 ns after it.
Elsewhere the max step is 50 ns. The reference hit reads 82.84 mV at typ and 89.97 mV at slow, 0.12%
under the 82.94 and 90.08 mV of the pulse bench (`signoff sim signoff/weytail.toml pulse`, run on the
same day). A run at typ with breakpoints every 25 ps moved every gain by at most 0.05 points.

The post (`python3 -m weytail.post powerup_gain`) takes the peak of outp - outn within 50 ns of each hit,
above the mean of the 10 ns before it, in % of the reference hit's peak. A hit that gives no more than
1% of the reference is no pulse, and its figure is the largest excursion in the window. gain_settle_us is
the first hit time from which that hit and every later one are within 1% of the reference. The post also gives integrator_a's
gate common mode at each hit, less its working value, and the time from each pulse's hit to its peak. It
fails on a peak at the edge of its window, a reference that is no positive pulse or that comes while the
gates are more than 1 mV off, hits closer than 1.5 us, a last early hit outside the 1% band, and a
missing or garbled record or log.

| Hit after the start of the ramp | Gain, typ | Gain, slow | Gate offset from bias, typ | Gate offset from bias, slow |
|---|---|---|---|---|
| 5 us | 0.0% | 0.0% | -597 mV | -601 mV |
| 10 us | -0.1% | 0.0% | -90 mV | -509 mV |
| 15 us | 99.1% | 0.0% | -290 mV | -405 mV |
| 20 us | 99.5% | -0.1% | -210 mV | -51 mV |
| 25 us | 100.5% | 31.1% | -156 mV | -266 mV |
| 30 us | 100.8% | 101.6% | -117 mV | -218 mV |
| 35 us | 100.8% | 100.0% | -89 mV | -180 mV |
| 40 us | 100.7% | 99.5% | -68 mV | -149 mV |
| 60 us | 100.3% | 100.2% | -23 mV | -74 mV |
| 80 us | 100.1% | 100.2% | -8.1 mV | -37 mV |
| 120 us | 100.0% | 100.0% | -1.0 mV | -9.8 mV |
| 160 us | 100.0% | 100.0% | -0.1 mV | -2.6 mV |

The gain is not within 1% from the first hit. The channel gives no pulse until the preamps' input stages
take over, about 10 us after the start of the ramp at typ and 20 us at slow. The gain is within 1% of the
reference from 15 us at typ and from 35 us at slow (gain_settle_us), while integrator_a's gates are still
290 and 180 mV below their bias. The gate offset thus costs little gain, as the current-source tail
suggests. At typ every pulse is within 0.9% of the reference, and at slow the hit at 30 us, 218 mV off,
reads 1.6% high. The peak comes 0.58 ns later than the reference's at 15 us (typ) and 0.42 ns later at
30 us (slow), and within 0.1 ns of it from 35 us (typ) and 60 us (slow). For case C4 of the Design review
this means that the channel works about 15 us (typ) and 35 us (slow) after the start of the ramp. The dead
time before that is set by the preamps, and a precharge of integrator_a's couplings would not change it.

## Design failures

- The first channel cut gave 1.62 mV/fC at typ (pulse bench in plain ngspice), below the 2 mV/fC floor.
  Cause: the preamp reached 5.45 kohm of the planned 10 kohm, and its follower later cost another third.
  Fix: the restorer's gain went from 2 to 3, and the preamp's A went up with the tapped diode load. The
  signoff run of 2026-12-21, 20:27 UTC reads 3.17 mV/fC at typ.
- The first ENC at typ was 3068 e (noise bench in plain ngspice), above the 3000 e limit. Cause: the
  preamp's follower level shift and the restorer, whose 5.8 ns loop took 31% off the small delta pulse.
  Fix: a quieter preamp and a restorer loop of about 24 ns. The same signoff run reads 1601 to 1920 e.
- The residual bench's operating point failed at fast with abstol = 1e-15. Fix: abstol = 1e-13 with
  reltol = 1e-6 and vntol = 1e-9; the same deck at reltol = 1e-7 moves the 2 fC residual by 0.004% of peak.
- Bench logs held "singular matrix" warnings. Cause: the kit's r3_cmc resistors make the first Newton
  step of some operating points singular at their internal nodes; ngspice then completes the solution by
  gmin stepping. Fix: the log scan passes a warning that the stepping resolves and fails one that it does
  not, and ngspice runs under stdbuf so that its notes stay in order with the printed lines.
- The no-ladder chain of shape_ideal first had no DC path behind its coupling capacitor, and the operating
  point failed. Fix: 10 Mohm from the hit node to ground, as the ladder's high-voltage feed gives.
- The first shape_ideal deck took each trace's polarity with sgn(), which this ngspice's nutmeg does not
  have, and the run failed. Fix: the sum of the two extremes divided by its magnitude.
- At ss, -40 C, 1.08 V with best-case passives the trim search's operating point did not converge at
  code 6 in the first cut, with every stepping method failing. It converges at every code since the
  canceller's level change (see Crossings), which points at the canceller's low follower and network
  levels of the first cut, but the failing case was not traced further.
- The hit's 0.1 ns delta was a rectangle of u() steps in a behavioural source, which sets no breakpoints, so the charge that got in followed the time step (79.35 mV at 25 fC with a 50 ps step, 78.52 mV at 10 ps). Fix: the delta in a PWL source with 1 ps edges (82.45 and 82.33 mV at typ in the pulse and pulse_fine benches before the canceller was drawn, schematic).
- The first power-up deck recorded only the outputs and read 2.5 us at typ, although integrator_a's
  gates were still far from their bias (see Power-up). Fix: the deck records the gate common mode as well.
- The first breakpoint source of the power-up gain deck had a pulse width of zero, which ngspice takes as
  the stop time, so it set no breakpoints after its first edge and the step near each hit stayed at 2 to
  3 ns. Fix: a 50 ps width.
- Supply rejection with mismatch was 16 dB at first against 35 dB. Four attempts (recorded in
  signoff/pending and in the block notes) brought it to 23.2 dB. Not fixed.

## Open

- The canceller adds 1.36 points of the shoulder and 0.40 ns of peaking time at its output (shape_ideal,
  typ), of which 0.38 points and 0.10 ns follow from its code-4 zero, pole and pair pole. The rest is in the
  transistor canceller and is not changed yet.
- The channel gives no pulse until about 10 us after the start of the supply ramp at typ and 20 us at
  slow, and its gain is within 1% from 15 and 35 us (Power-up). Cause: the preamps' load gates come
  down from vdd through their 4.9 and 8.7 us filters, and the input stage takes over only after the
  feedback has pulled the input across the 4.7 nF coupling. Not changed.
- integrator_a's gates come within 1 mV of their bias 120 us after power-up at typ and 188 us at slow
  (Power-up), although the gain is within 1% long before. Cause: the 5.8 Mohm coupling resistors with a
  time constant of 30 us at slow, and gates that are still about 0.3 V low when the preamps take over.
  The precharge across each coupling resistor during start-up that the Design review suggests is not built.
