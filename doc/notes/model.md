# Model

## Design

The channel's model (model/channel.va) is Verilog-A, compiled by OpenVAF into an OSDI file that ngspice
loads. It takes the place of the channel between the pins and the outputs, and the straw ladders, the
4.7 nF couplings and the hit stay SPICE around it. Every state is an internal node whose current is the
residue of its equation, so each line reads as one first-order section in ddt, and the only nonlinearity
is the restorer's tanh. OpenVAF is continuous-time only, so the model uses no events.

| Block | States | Equation |
|---|---|---|
| preamp pair | drain, pre | each pin is rin to ground; sig - dum is the pin current difference through the transimpedance and two poles (feedback loop, follower) |
| integrator_a | coupled, inta | the 20 us input coupling as a high-pass, then gain_a with one pole |
| integrator_b | intb_pole, intb | gain_b with its 2.15 ns-class pole, then the 13.2 ns zero with the 1.15 ns-class pole |
| canceller | canc_net, canc | gain_c with the 163 ns zero and 58.82 ns pole at the code, then the pair's pole |
| restorer | out, mirror, stored | gain_r with its pole, less feedback times the stored voltage; the output drives a tanh transconductor of the zone and current limit, one pole behind it, charging c_integrator |

The output is vcm plus and minus half of `out` on outp and outn. `make model` compiles the model into
build/model/channel.osdi, which any deck can load with `pre_osdi`, and runs the model and rate benches at
typ, keeping their records under build/records/.

## Parameters

The model and rate benches fit the parameters at their own corner (weytail/blocks.py), at the code that
the transistor channel's trim search picks. The block benches run the channel with its canceller extracted,
as signoff supplies it:

- An AC current at the straw's near end, with the restorer's loop closed and then opened (C_I made 1 F).
  Each block's transfer is read at its own pins, so each block has its real neighbours as source and load.
  The forms of the table are fitted by least squares to the complex response, weighted by 1/|H|, from
  100 Hz to 100 kHz at the low end (by block) to 100 MHz, where the pulse holds all but a few % of its
  energy. rin is the mean real part of v(in)/i(in) from 2 to 100 MHz.
- The baseline loop's gain is the ratio of the restorer's open- and closed-loop responses less one, with
  the output pole taken out. From 100 kHz to 30 MHz it fits rate (1 - s tau_reference)/(s (1 + s tau_mirror)).
  The extra pole stands for the sense stage and the mirrors. The zero is right-half-plane, because the
  baseline reference `vr` carries the integrator's current as well, and XMF2 follows it at once.
- In a copy of the netlist, a source on the restorer's plus gate ramps the input by +-20 mV while `ci` is
  held at `vr`. The held current against outp - outn gives the current limit (half the swing between
  -40 and +40 mV of output, about half a 25 fC peak) and the zone (90% of it). A ramp of the held node by
  +-2 mV then gives the feedback gain. c_integrator follows from rate = feedback x 1.4722 x current limit /
  (zone x c_integrator), so the model's loop matches the transistors' inside the zone and its slew rate
  follows from the zone.

The same block figures print in the blocks bench at code 4, which holds the rows restorer_zone and
integrator_b_zero.

## Results

Figures from `signoff run signoff/weytail.toml` of 2026-12-22, 03:10 to 03:16 UTC, with the canceller
extracted. Each cell gives the model, then the transistor channel at the same code (model bench; the
undershoot at 2 and 60 fC of the transistors comes from the residual bench at code 4).

| Figure | typ (code 4) | slow (code 0) | fast (code 7) |
|---|---|---|---|
| Peak at 25 fC | 84.16 / 82.94 mV | 91.86 / 89.46 mV | 73.15 / 72.72 mV |
| Peak error (model_agreement, at most 5%) | 1.47% | 2.68% | 0.58% |
| Peaking time | 9.54 / 9.53 ns | 11.24 / 11.25 ns | 7.97 / 7.94 ns |
| Residual 100 ns after the peak | -0.54 / -0.52% | -0.93 / -0.96% | -0.01 / 0.02% |
| Undershoot at 25 fC | 3.70 / 4.37 mV | 2.66 / 2.78 mV | 5.09 / 6.11 mV |
| Undershoot at 2 fC, in % of the peak | 28.5 / 30.9% | 27.1 / 26.5% | 31.4 / 35.0% |
| Undershoot at 60 fC | 4.58 / 5.31 mV | 3.26 / 3.97 mV | 6.32 / 7.66 mV |
| c_integrator (3.2 pF drawn) | 3.53 pF | 3.42 pF | 3.24 pF |

The rate bench of the same run drives the model with 1250 Landau-like hits (fixed seed, 250 of them to
settle) and samples the output 1 ns before each of the last 1000 hits that follows its predecessor by at
least 100 ns (822 samples). The train averages 1.95 MHz and 15.3 fC, and 20 of its hits exceed 60 fC.

| Figure | typ | slow | fast |
|---|---|---|---|
| Mean baseline shift (baseline_shift, at most 0.5 fC) | -0.0073 fC | -0.0139 fC | -0.0028 fC |
| Baseline spread, rms | 0.045 fC | 0.071 fC | 0.006 fC |

The shift is small because the loop's 20 to 30 ns recovery is short against the mean spacing of 500 ns, so
the baseline has returned to rest before most hits, and the restorer only clips for the 10 to 20 ns of
each pulse above its zone.

## Limits

- The model's stages are linear. It has none of the restorer's compression (4% at 60 fC on the
  transistors) and no stage saturates, so the model's peak reads high by 1.5% at typ and 2.7% at slow,
  and a hit beyond 60 fC is larger in the model than on the transistors. The rate bench redraws charges
  above 120 fC for that reason, and about 2% of its hits lie between 60 and 120 fC.
- The undershoot after a slewing pulse is 4% (slow) to 17% (fast) shallower in the model. The baseline
  loop's fit leaves up to 13% of error at 30 MHz, and the sense stage's own clipping is not modelled, so
  the model's recovery differs in shape above the zone. Inside the zone (2 fC) the model is within 3.6
  points of the transistors' fraction.
- The preamp's input is a real rin. The transistors' Zin turns from 291 ohm at 5 MHz to 280 ohm with some
  phase at 100 MHz (fit_rin_pct up to 24%, mostly phase), which moves the current split with the ladder
  by under 1% at the pulse's frequencies.
- integrator_a's response is flatter than one pole to 20 MHz and falls faster above 50 MHz (fit error
  up to 7% at 100 MHz). The canceller and the restorer fit within 2.5 and 3.3%.
- The model has no noise, offsets, mismatch or supply, and no start-up. Its output common mode is the
  parameter vcm, not the transistors' 0.5 V. The baseline shift at rate therefore leaves out the
  transistors' own offsets, which the restorer corrects anyway.

## Design failures

- The first fits gave each block one pole and ran to 150 MHz. The preamp's fit then put its DC
  transimpedance 3% high to follow its second pole, and the model's 25 fC peak read 3.8% low at typ. We
  gave the preamp both of its poles and stopped every fit at 100 MHz, and the error fell to 0.7%.
- The zone and current limit were first read on the restorer's own block deck, whose input common mode
  comes from a formula of temperature and vdd made before the canceller's output common mode was lowered
  (the formula gives 0.35, 0.24 and 0.46 V at typ, slow and fast, where the channel now sits at 0.27, 0.19
  and 0.36 V). c_integrator then came out at 1.7 to 5.1 pF over the corners against the 3.2 pF drawn. We
  read the transconductor in the channel itself, and c_integrator reads 3.2 to 3.5 pF. The restorer's
  block decks in benches/blocks/ still carry the old formula.
- With one pole for the sense stage ahead of the tanh, the transconductor stayed clipped too long, and the
  25 fC undershoot read 6.5 mV against 4.4 mV on the transistors at typ. The pole now sits behind the tanh,
  where it filters the clipped current.
- DC sweeps of the open loop stopped converging at slow near 14 mV of input, and the fresh operating
  points of the held-node sweeps warned of singular matrices on the extraction's resistor nodes twice
  before gmin stepping resolved them, which the log scan counts as a hazard. The planted integrator_b
  fault then voided the blocks bench at fast instead of failing its row. Both ramps now sit in one
  transient with one operating point.
