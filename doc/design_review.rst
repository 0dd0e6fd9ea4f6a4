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
     - integrator_b_ac deck (make review). Result at typ, slow, fast: DC gain 0.727, 0.768, 0.679; zero 13.4,
       15.2, 11.5 ns; poles 2.75/1.02, 2.91/1.10, 2.53/0.92 ns (off the 2.15/1.15 ns target, case C3).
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
       missed, 23.2 dB at worst against 35 dB after four attempts; pending.
   * - R7
     - The fast corner peaks at 7.0 to 7.15 ns with ideal blocks and the restorer pulls it earlier, while
       longer poles push slow past 12 ns.
     - binding row peak_time
     - Shaping poles of 2.15 ns, peaking time read at the searched code, at most 0.5 ns of parasitic delay.
     - trim bench at every corner. Result: 7.79 to 11.57 ns; 7.83 to 11.38 ns at the crossings.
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
     - canceller_trim deck (make review). Result at slow: zero within 0.73% and pole within 0.58% of
       R (0.8 + 0.0571 k) C at every code, closed switches with at least 0.30 V of overdrive. The R1
       switches sit at the follower end of R1 (doc/architecture_changes.md).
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
     - The search minimises the rms of the canceller output from 20 to 300 ns after the peak.
     - trim bench prints the rms of every code. Result: the window is led by a shoulder 20 to 50 ns after
       the peak, so the search picks code 0 at most corners; the 100 ns residual rows hold there.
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
     - Not changed yet. The trim bench holds the row at every corner.
     - trim bench at slow
   * - C3
     - integrator_b's poles (2.74 and 1.02 ns) and the slower restorer loop move the slow corner's peaking
       time to within about 0.1 to 0.4 ns of the 12 ns limit once parasitics are counted.
     - margin on peak_time
     - Not changed yet. The trim bench holds the row at every corner, and make crossings runs it with
       best-case passives at slow and cold.
     - trim bench at slow; make crossings
   * - C4
     - integrator_a's inputs reach their bias only through 5.8 Mohm after power-up. With the kit's spread
       of rhigh times cmim the time constant is 10 to 28 us, so the channel needs 45 to 120 us to settle
       after power-up, which no bench shows.
     - channel start-up (no row)
     - Not fixed. A precharge across each coupling resistor during start-up is the suggested fix. Listed
       in signoff/pending.
     - not run
