# Changes from the channel plan

The channel follows the plan's signal chain, budgets and definitions. The first transistor cut changed
the points below, each for a reason that a block bench showed. The block notes in doc/notes/ hold the
figures and the design failures behind them.

## Preamp

- M0 and M1 each carry an NMOS cascode. With a plain common source the kit's intrinsic gain at
  L = 0.5 to 1 um (about 20 to 27) held A near 12, far from the 32 that W0/W1 sets.
- The gate of M1 sits on a tap one third of the way down Rf, so M1 keeps M0's V_GS and current density
  and sees two thirds of the drain swing. The ideal A is 1.5 W0/W1 = 48; the preamp_gain deck reads 37.5 at
  slow and 35.5 at fast (make review).
  A sink at the tap lifts the drain by the cascode's headroom.
- Rf is 9.4 kohm in three rppd segments. Zin is (Rf + 1/G_d)/(1 + A), where G_d is the drain's own
  conductance, so Rf is set by simulation rather than by Rf/(1 + A).
- The output buffer is an NMOS source follower pulled down by rppd, with a cascode whose gate follows a
  low-passed copy of vdd. A PMOS follower does not fit at the slow corner (drain plus one V_SG exceeds
  1.08 V less its current source). The follower's output sits 0.12 to 0.16 V above vss and passes about
  0.64 of the drain swing.
- integrator_a couples its inputs through cap_cmim and rhigh (about 3 pF and 5.8 Mohm), the plan's
  fallback, taken from the start, so the preamp's output level does not reach the chain. The
  integrator_coupling deck gives a time constant of 19.8 us at typ and 11.8 us at fast; the kit's spread of
  rhigh times cmim allows 10 to 28 us.

## Chain

- integrator_a and integrator_b load their pairs with a centre-tapped rppd between the outputs, which
  carries no DC current and is also the CMFB sense. The PMOS loads are not cascoded, since a 0.75 V output
  leaves too little for two devices at 1.08 V. Their outputs sit at 0.65 to 0.75 V, not 0.8 V (doc/dc_table.md).
  Their centre taps return to vss through cap_cmim, so the output common mode does not follow vdd above the
  CMFB bandwidth.
- integrator_b's poles come out at 2.48 and 0.84 ns at typ instead of 2.15 and 1.15 ns (integrator_b_ac,
  make review). The pair's output conductance couples the source node to the output and keeps the pole
  ratio above about 2.6, so the passives hold the plan's pole sum of 3.3 ns on that limit, with the zero at
  13.4 ns (doc/notes/integrators.md, Pulse shape).
- In the canceller the switched R1 segments sit at the follower end of R1 (0.25 V at slow), not at the
  network node, because closed switches at the network node add about 100 fF there and bend the response
  above the zero. The R2 segments sit at the vss end. The pair's gain is 3 to make up for the followers'
  0.83.
- The canceller's CMFB has a 7.4 pF dominant pole on its mirror node, and its reference `vref` a 5.4 pF
  filter, so that from 10 to 30 MHz, where the loop no longer acts, the output common mode is held by
  references that follow vdd closely (doc/notes/canceller.md, Output common mode against vdd).
- The canceller's output common mode sits at 0.19 to 0.32 V over slow, typ and ff at 85 C and 1.08 V, lower
  than the first cut's 0.24 to 0.41 V, so that its pair keeps 100 mV at ff, 85 C, 1.08 V. The restorer's
  pair moved its well from its tail to a filtered vdd to keep its own 100 mV at the lower input level.
- The restorer has gain 3, not 2, to make up for the preamp follower. Its baseline loop has a time
  constant of about 24 ns at typ (20 to 32 ns over the corners), not 5.8 ns, which lowers the ENC and
  keeps its other poles far above the crossover. A sense stage of gain about 12 ahead of the saturating
  transconductor sets the narrow zone (design review case S2).
- The channel output's common mode is 0.48 to 0.52 V over typ, slow and ff at 85 C and 1.08 V, not 0.6 V,
  set by the restorer's PMOS pair (doc/dc_table.md).
- The canceller's and the restorer's PMOS pairs sit in their own wells, which return to vdd through rhigh
  (162 and 325 kohm at typ) with a capacitor, so that supply ripple does not reach the mismatched pairs
  through the body effect; the wells carry no signal current.
- The product netlists carry no probe sources, because LVS refuses ideal elements. The loops bench inserts
  its probes into a copy of the netlist that signoff simulates (weytail/probes.py).
- The canceller is drawn and extracted (doc/notes/layout.md). Its outputs lose their estimated wire loads
  in the channel, and every row of the models configuration simulates its extraction.

## Bias

- The bias generator is a beta multiplier with K = 4 and a 12 kohm rppd, whose start-up kick pulls the
  PMOS gate node down while the NMOS gate node is low. Its NMOS core is cascoded and its gate nodes carry
  capacitors to their rails, so its outputs follow the supply less. It gives about 7 to 14 uA to each
  block over the corners.

## Model

- The model keeps one state for each shaping pole, the 13.2 ns zero with the 1.15 ns-class pole and the
  163 ns zero with the 58.82 ns pole, and adds three where the transistors differ from the plan's blocks:
  a second preamp pole (the loop and the follower, 1.7 and 0.7 ns at typ), integrator_a's 20 us input
  coupling, and in the restorer one pole behind the tanh for the sense stage and the mirrors with a
  right-half-plane zero of the baseline reference. Without the second preamp pole the model's 25 fC peak
  read 3.8% low at typ, and without the loop's pole and zero its undershoot took the wrong shape
  (doc/notes/model.md).
- The restorer's zone, current limit and feedback gain are read in the channel with the loop held open,
  not on the restorer's block deck, whose input common mode predates the canceller's lower output.
