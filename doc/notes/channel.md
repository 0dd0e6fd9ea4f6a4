# Channel

The top cell (design/channel.spice) joins the six leaf cells with estimated wire loads: 100 fF on each input
for its pad and route, 20 fF on each signal net and 10 fF on each bias line, all cparasitic. Every channel
bench drives it through benches/lib/fixtures.spice: both straw ladders with their 4.7 nF couplings, the
pin-current sense, 1 ohm of supply source resistance, the trim pins through 1 kohm, and the output load.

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
- Supply rejection with mismatch was 16 dB at first against 35 dB. Four attempts (recorded in
  signoff/pending and in the block notes) brought it to 23.2 dB. Not fixed.

## Open

- At ss, -40 C, 1.08 V with best-case passives the trim search's operating point does not converge at
  code 6, with dynamic and true gmin stepping and source stepping all failing, and also when each code
  starts from the previous code's solution. The cause is not found. The other benches hold at that
  crossing (make crossings).
