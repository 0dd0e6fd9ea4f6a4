Design review
=============

The channel plan was reviewed once before any circuit was designed. Three reviewers took one class of
failure each (normal operation; limits, errors and mode changes; the budgets), worked cases with ideal
transfer functions and the kit's published figures, and simulated no transistor circuit. A second read of
the plan and the specification added cases S1 to S3. The first transistor cut changed the plan
(doc/architecture_changes.md), and those changes went through the same kind of review, by a reviewer who
got only the specification, the plan and the changes. It found C1 to C4, worked with ideal transfer
functions. The table keeps each case that held, its severity, the fix and the run that covers it, with
the run's result.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the follower inside the preamp's DC loop, the PMOS load is left 0.01 to -0.08 V at slow
       (1.08 V, ss, -40 C), so A collapses and Zin rises above 375 ohm.
     - binding rows
     - Rf and Cf return from the drain of M0. The follower is an output buffer in its own n-well, and
       integrator_a couples its inputs through cap_cmim, so the follower's level does not reach the chain.
     - DC table (make dc-table, doc/dc_table.md) and zin bench at every corner. Result: Zin 281 to 313 ohm
       over typ, slow and fast, and 315 to 335 ohm at ff, 85 C, 1.08 V (make crossings).
   * - R2
     - M0 in weak inversion at 40 mS needs 1.8 to 3 mm of width. Its Cgd moves the preamp pole to 6 to
       13 ns and its Cgs pulls Zin to 50 to 100 ohm at 100 MHz.
     - binding rows
     - M0 at about 20 mS, W = 150 to 300 um at L = 0.5 um, Cgd counted in Rf (Cf + Cgd) = 2.15 ns.
     - zin bench at every corner; noise bench. Result: M0 is 300/0.5 um; ENC 1601 to 1920 e over the corners.
   * - R3
     - A set by output resistances moves from 23 to 52 over the kit's DIBL range, so Zin leaves its window.
     - binding rows
     - A = gm0/gm1 from an NMOS diode M1 at M0's current density, a width ratio referred to vss.
     - preamp_gain deck (make review). Result: A = 37.5 at slow and 35.5 at fast against the tapped ideal of
       48 (-22% and -26%), outside the plan's -12% window; Rf is set by simulation so Zin still holds.
   * - R4
     - One degenerated pair cannot give the 13.2 ns zero, the 1.15 ns pole and a DC gain of 2.5
       without gm R_L = 28.7 and a load drop above 1 V.
     - binding rows
     - Degeneration sets the 2.15 ns pole, the load sets 1.15 ns, DC gain 0.7, and the gain moves to
       integrator_a and the canceller pair. No pair exceeds gm R_L = 5.
     - integrator_b_ac deck (make review). Result at typ, slow, fast: DC gain 0.727, 0.769, 0.676; zero 13.4,
       15.0, 11.6 ns; poles 2.48/0.84, 2.60/0.90, 2.29/0.76 ns, the plan's pole sum of 3.3 ns at typ on the
       ratio that the pair's output conductance allows (cases C3 and F4).
   * - R5
     - integrator_a's output level never reaches integrator_b's input window.
     - binding rows
     - A DC table per node decides each pair's polarity. Loads carry no more than 30% of the current beside
       CMFB-controlled bleed sources.
     - DC table (make dc-table). Result: every stage's input sits inside the next one's window at typ,
       slow and ff, 85 C, 1.08 V; margins under 100 mV are listed in signoff/pending (dc_margins).
   * - R6
     - The chain gains about 30 dB after the preamp near 40 MHz, and the row takes the worst of 20
       samples, so the planned supply rejection came to 29 to 34 dB.
     - binding row psrr
     - Each supply entry is budgeted at the output (preamp -47 dB, later stages -50 dB), CMFB references
       come from the bias current, and the halves are matched. A local rail for the preamp loads is the
       next step if the first cut misses.
     - psrr bench with 20 samples at every corner; psrr_blocks with 20 samples (make review). Result:
       missed, 23.9 dB at worst against 35 dB after four attempts; pending with its diagnosis (F7).
   * - R7
     - The fast corner peaks at 7.0 to 7.15 ns with ideal blocks and the restorer pulls it earlier, while
       longer poles push slow past 12 ns.
     - binding row peak_time
     - Shaping poles of 2.15 ns, peaking time read at the searched code, at most 0.5 ns of parasitic delay.
     - trim bench at every corner. Result: 7.94 to 11.25 ns with the canceller extracted; 7.99 to 11.13 ns at the
       crossings (make crossings).
   * - R8
     - Straw ladders without a DC path make the operating point fail and fall back to a pseudo-transient,
       which can hide a dead bias generator.
     - every row
     - 10 Mohm from each ladder's far end. Every deck sets ``optran 1 1 1 0 1n 0`` (ngspice 45 refuses
       the three-argument form), and a scan of every bench log fails an operating point that came from
       the transient fallback.
     - make logs scans every bench log. Result: no transient operating point and no singular matrix that
       the operating point did not get past. The kit's r3_cmc resistors make some first Newton steps
       singular at their internal nodes; gmin stepping completes those, and the scan counts them.
   * - R9
     - With the ladder on the pin, the zin deck measures 300 ohm in parallel with the source.
     - false failure
     - Zin = v(in)/i(in) with the pin current sensed by a 0 V source.
     - pytest (tests/test_zin_reference.py). Result: 300 ohm within 1% from 2 to 100 MHz.
   * - R10
     - Transmission gates do not conduct near mid-supply at slow, so the trim does nothing there.
     - margin
     - Switched segments at the low end of each array, NMOS switches, R2 returned to vss.
     - canceller_trim deck (make review). Result at slow: zero within 0.89% and pole within 0.94% of
       R (0.8 + 0.0571 k) C at the network node at every code, closed switches with at least 0.23 V of
       overdrive (the followers sit 30 mV higher since F10, and the R1 switches are 20% wider for it).
       The R1 switches sit at the follower end of R1 (doc/architecture_changes.md).
   * - R11
     - The 2 fC residual is tens of microvolts at the limit, below the simulator's default error.
     - margin
     - Both charges on one step grid (20 ps), vntol 1e-9, abstol 1e-15, reltol 1e-6.
     - residual bench and residual_fine at reltol 1e-7 (make review). Result at typ: the 2 fC residual moves
       by 0.004% of peak and the spread by 0.002%. abstol is 1e-13, not 1e-15, because the operating
       point does not converge at the fast corner at 1e-15.
   * - R12
     - The 100 ns residual alone barely tells the trim codes apart.
     - margin
     - The search minimised the rms of the canceller output from 20 to 300 ns after the peak. That window
       was led by the pulse's shoulder, and F1 replaced it.
     - trim bench prints the rms of every code. Result: see F1.
   * - S1
     - A start-up bench that compares against the final current passes when the core never starts,
       and a 1 us ramp can start a loop by its displacement current alone.
     - start-up row
     - The startup bench measures against the working operating point and fails when it is not reached,
       after ramps of 1 us and 10 ms, and reports the worse.
     - startup bench; planted fault with the start-up kick on the wrong node. Result: 0.99 to 1.33 us;
       the fault leaves the core off and the row fails, so signoff's faults check passes.
   * - S2
     - A plain MOS pair saturates only at about +-67 mV, so the restorer's zone would be +-19 fC instead
       of +-4 fC.
     - restorer function
     - A gain of about 5 ahead of the saturating transconductor, its pole counted in the loop margin.
     - zone bench as the project's row restorer_zone (7 to 28 mV, about 2 to 8 fC). Result: 7.9 to 17.0 mV.
   * - S3
     - A regulator for the preamp loads can oscillate or fail to start without failing a row.
     - stability, start-up
     - No regulator is built yet. If one is added, its loop joins the loops bench and its output the
       startup bench.
     - not built
   * - C1
     - Uncascoded PMOS loads in both integrators, with the restorer's gain of 3 raising the gain behind
       integrator_a to about 32 dB at 40 MHz. At 2 to 4% mismatch the integrators' supply entries reach
       -45 to -39 dB, and the sum of the entries misses 35 dB. The centre-tapped load also leaves the
       integrator outputs' common mode to follow vdd above the CMFB bandwidth.
     - binding row psrr
     - Not fixed. The row stays on the pending list with its attempts. A quiet local rail for the
       integrator loads, or lower output levels that leave room for cascodes, is the next attempt.
     - psrr bench with 20 samples; psrr_blocks with 20 samples (make review)
   * - C2
     - The restorer loop's 20 to 32 ns time constant leaves the stored baseline visible 100 ns after the
       peak, so the trimmed channel residual at slow rises toward the 2.5% limit for wider zones.
     - margin on residual_trimmed
     - The loop's time constant was weighed against the undershoot, the ENC and the margin (F5) and kept.
     - trim bench at every corner. Result: 0.02 to 0.96% of the peak, worst at slow.
   * - C3
     - integrator_b's poles (2.74 and 1.02 ns) and the slower restorer loop move the slow corner's peaking
       time to within about 0.1 to 0.4 ns of the 12 ns limit once parasitics are counted.
     - margin on peak_time
     - integrator_b's pole sum brought to 3.3 ns (F4).
     - trim bench at every corner; make crossings. Result: 7.94 to 11.25 ns with the canceller extracted, 11.25 ns
       at slow against the 11.4 ns that F4 asks.
   * - C4
     - integrator_a's inputs reach their bias only through 5.8 Mohm after power-up. With the kit's spread
       of rhigh times cmim the time constant is 10 to 28 us, so the channel needs 45 to 120 us to settle
       after power-up, which no bench shows.
     - channel start-up (no row)
     - Measured, not changed. The gates' offset costs little gain, because integrator_a's pair has a
       current-source tail. What delays the channel is the preamps' own start: their load-gate filters
       (4.9 and 8.7 us) hold the drains low, and the feedback charges the 4.7 nF couplings before the input
       stage takes over, so a precharge across integrator_a's coupling resistors would not shorten it.
     - power-up benches (make powerup, doc/notes/channel.md), 2026-12-22, 03:03 UTC, canceller extracted.
       Result: no pulse until about 10 us (typ) and 20 us (slow) after the ramp; the gain is within 1% from
       15 us (typ) and 35 us (slow); the outputs settle within 1 mV in 2.5 and 3.5 us; integrator_a's gates
       in 120 and 189 us (time constant 18.9 and 30.0 us, so slow lies beyond the estimate).

Review of the first transistor cut
----------------------------------

The first cut was read as at a design review: its netlists, benches, measurement code, tests, fault,
pending list and documents, with the records of a clean clone's sign-off run and decks copied from its run
folders. The changes that followed were reviewed once more against the specification and the plan before
they were made. The results below come from the clean clone's ``.ci/run`` of 2026-12-22, 01:18 UTC unless a row names
another run, with the canceller extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The trim search picked code 0 at typ and slow and code 2 at fast. 88 to 94% of its 20 to 300 ns
       window at typ was the pulse's shoulder 20 to 50 ns after the peak, which shrinks as R C is cut,
       while the canceller's late tail nulls near code 3.
     - margin (trim mis-set by about 20%)
     - The rms is taken from 150 to 300 ns after the canceller's peak, less a constant. The constant (the
       slow high-passes' share, about -0.065% of the peak from integrator_a's input coupling) comes from
       one fit of every code's window to its own network decay, a shared slower tail and the constant.
     - trim bench, which prints every code's rms; tests/test_trim.py with synthetic pulses that carry a
       shoulder, a constant and a tail of known null, in both orders of the codes, and a missing and a
       garbled record. Result: code 4, 0 and 7 at typ, slow and fast; codes 7, 7 and 0 at the three
       crossings (make crossings).
   * - F2
     - No row saw a mis-set canceller: the spread cannot see a linear error, and the trimmed residual is
       read behind the restorer, which takes most of the slow tail out.
     - margin
     - Rows of the project's own. canceller_tail holds the late tail at the searched code at typ to 0.15%
       of the peak. At slow and fast the passives' spread lies beyond the trim range, so canceller_trim_slow
       and canceller_trim_fast hold that the search returns code 0 and code 7.
     - trim bench. Result: 0.054% at typ at code 4 (code 3 reads 0.054% too, codes 0 and 7 read 0.31 and 0.25%), code 0 at slow and code 7 at fast.
   * - F3
     - The hit's 0.1 ns rectangle was built from u() steps with no breakpoints, so its charge depended on
       the time step (79.35 mV at a 50 ps step, 78.52 mV at 10 ps).
     - figure error of about 1%
     - The delta is a PWL source with 1 ps edges, in the hit and in the delta of the noise bench.
     - pulse bench against pulse_fine at a 10 ps step (make review). Result at typ: 82.45 and 82.33 mV, 0.14%
       apart (``signoff sim`` of both at typ, before the canceller was drawn).
   * - F4
     - The canceller output carried +5 to +9% of its peak 20 ns after it against about 1.5% for an ideal
       chain, and the slow corner peaked at 11.57 ns against 12 ns before any drawn parasitics.
     - margin (peak_time), pulse shape
     - A comparison with an ideal pole-zero chain on the same ladder (shape_ideal) put 5.9 of the 7.3
       points at 20 ns on the ladder's delayed return of the charge. Of the circuit's share, integrator_b's
       poles were brought to the plan's pole sum of 3.3 ns on the ratio that its pair's output conductance
       allows. The canceller's own share (1.4 points, 0.4 ns) is not changed.
     - shape_ideal (make review, doc/notes/integrators.md); trim bench at slow. Result: the circuit's share
       fell from 0.81 to 0.33 points at 20 ns (typ), and slow peaks at 11.25 ns with the canceller extracted.
   * - F5
     - Inside its zone the restorer is a high-pass of about 23 ns, so a 2 fC hit undershoots by a fixed 32%
       of its peak. Above the zone it slews (4.6 mV at 25 fC, 5.4 mV at 60 fC). No figure showed either.
     - pulse shape, datasheet
     - The residual bench saves the outputs and prints the undershoot at 2 fC in % of the peak, at 60 fC in
       mV and fC, and the in-zone time constant fitted to the 2 fC record. Four C_I sizes were weighed
       against the trimmed residual, the ENC and the loop's margin, and 3.2 pF was kept. The baseline shift
       at rate, weighed afterwards on the model (case M4), is under 0.014 fC with this C_I.
     - residual bench at every corner; tests/test_baseline.py and tests/test_post.py. Result: undershoot at 2 fC of 30.9, 26.5 and 35.0% of the peak at typ, slow and fast, at 60 fC of 5.31, 3.97 and 7.66 mV (1.68, 1.24 and 2.69 fC), fitted time constant 17.7, 24.6 and 12.9 ns.
   * - F6
     - Probe sources sat inside the product netlists. LVS refuses ideal elements, and the canceller's cm and
       cmx would be two nets in the schematic and one in the layout.
     - drawn core (LVS)
     - The product netlists carry no probe. The loops bench puts them into a copy of the netlist that signoff
       simulates, the canceller's extraction included (weytail/probes.py).
     - LVS of the drawn canceller; loops bench; tests/test_probes.py. Result: LVS match, and the loop margins
       are the same as with the probes in the product (71.5 deg for the canceller CMFB at typ before its
       reference change).
   * - F7
     - Supply rejection, worst samples: the entries add in phase near 22 MHz, where the gain behind the
       preamps peaks near 35 dB. Slow: integrator_a leads at -29 dB, made by its own 14 mV output offset
       (nulled in a copy, 34.8 dB). Fast: a 42 mV canceller offset leads (nulled, 35.3 dB). Beneath both the
       preamp pair gives -32 to -35 dB. With the gate filters tied and both offsets nulled, all 60 samples
       read 35.2, 32.7 and 37.4 dB worst at typ, slow and fast, each led by the preamp pair.
     - binding row (psrr)
     - Only the canceller's common mode was changed here (T1). The preamp pair's own pickup and offset
       servos for integrator_a and the canceller follow once the specification is built.
     - psrr bench with 20 samples at every corner. Result: 23.9 dB worst (slow sample 11), 26.8 dB at typ and 25.6 dB at fast; pending with the diagnosis.
   * - F8
     - Tests picked a worst without unequal values in both orders (loops, start-up), the spread had no
       known-answer test, and the Zin test used a flat reference.
     - test strength
     - Each added.
     - tests/test_post.py. Result: each test fails when the pick, the sign or the band edge is broken in a
       copy of the code (tried once for each).
   * - T1
     - The canceller's CMFB has a DC loop gain of only 3 to 3.7 and crosses over near 17 MHz, so its output
       common mode followed vdd at -18 to -20 dB from 10 to 30 MHz. With resistive loads a higher DC gain is
       not to be had.
     - binding row (psrr), stability_cmfb
     - vdd taken off what the loop copies: vref filtered to 1.2 MHz by 5.4 pF, the pc pole capacitor grown
       to 7.4 pF so that the tail gate follows vdd.
     - psrr bench (canceller_cm, a row of the project's own at -21 dB); loops bench. Result: -22.4, -22.5 and -21.8 dB at typ, slow and fast,
       against -18.2 dB at typ before; CMFB margin 84 to 95 deg for the canceller.
   * - F10
     - The canceller pair kept 8 mV above saturation at ff, 85 C, 1.08 V, and its follower sinks 41 mV at
       slow.
     - margin (headroom)
     - Output common mode lowered (vref 0.19 V), pair widened to 20/0.13 um, followers widened to 48/0.3 um.
       The restorer pair's well went on a filtered vdd to keep its own margin at the lower input level.
     - DC table (make dc-table). Result: 101 mV on the canceller pair and 101 mV on the restorer pair at
       ff, 85 C, 1.08 V, 107 mV on the sinks at slow.

Review of the model
-------------------

The Verilog-A model (doc/notes/model.md) was compared with the transistor channel by the model bench at
every corner, and its block fits were read against the responses they came from. The results below come
from ``signoff run signoff/weytail.toml`` of 2026-12-22, 03:10 UTC, with the canceller extracted. The
table keeps where the model departs from the transistors, which figures that limits, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Departure
     - Severity
     - Handling
     - Covered by
   * - M1
     - The model's stages are linear, so it lacks the restorer's compression (4% at 60 fC) and any stage
       saturation. Its 25 fC peak reads high by 1.47, 2.68 and 0.58% at typ, slow and fast.
     - model_agreement margin
     - Accepted inside the 5% row. The rate bench redraws charges above 120 fC, and the model is not used
       above 60 fC for any figure of the specification.
     - model bench at every corner (model_agreement). Result: 0.58 to 2.68%.
   * - M2
     - After a slewing pulse the model's undershoot is shallower: 3.70 against 4.37 mV at typ, 2.66 against
       2.78 mV at slow and 5.09 against 6.11 mV at fast (25 fC), and 4.58 against 5.31 mV at 60 fC at typ.
       The loop's fit leaves up to 13% error at 30 MHz, and the sense stage's own clipping is not modelled.
     - rate figures (shape above the zone)
     - The sense and mirror pole sits behind the tanh, which brought the 25 fC undershoot from 6.5 mV to
       3.7 mV at typ. The datasheet prints both undershoots side by side.
     - model bench (undershoot_mv, undershoot_60_mv against the residual bench).
   * - M3
     - Inside the zone the model's undershoot at 2 fC is 28.5, 27.1 and 31.4% of the peak against 30.9,
       26.5 and 35.0% on the transistors (the model at the searched code, the transistors at code 4).
     - datasheet wording
     - The loop's rate is fitted in the channel with the loop closed and open, so the in-zone time constant
       follows the transistors; the remaining difference is the loop's shape near its crossover.
     - model bench (undershoot_2_pct) against the residual bench.
   * - M4
     - The rate figure rests on the model's restorer, which M2 and M3 bound to within 17% in undershoot.
       The measured shift is 0.0028 to 0.0139 fC against the 0.5 fC stretch limit.
     - stretch row (baseline_shift)
     - An error of the undershoot's size leaves the figure two orders of magnitude inside the limit.
     - rate bench at every corner. Result: -0.0073, -0.0139 and -0.0028 fC mean shift, 0.045, 0.071 and
       0.006 fC spread, 1000 hits at 1.95 MHz, 822 samples between hits.
   * - M5
     - The preamp input is a real rin (289, 307 and 289 ohm at typ, slow and fast), where the transistors'
       Zin moves by about 4% and gains phase towards 100 MHz; integrator_a departs from one pole by up to 7%
       at 100 MHz.
     - model_agreement margin
     - Accepted: the chain's product of fits follows the channel's AC response within 1% to 50 MHz at typ
       (checked once while the fits were chosen, not a bench).
     - model bench, fit errors printed per block (fit_rin_pct, fit_integrator_a_pct).
   * - M6
     - The model has no noise, offset, mismatch, supply or start-up.
     - scope
     - Noise, supply rejection, start-up and mismatch stay on transistor benches.
     - noise, psrr, startup and power-up benches on transistors.

