# Weytail datasheet

`make datasheet` (weytail/datasheet.py) writes this file and its plots under doc/plots/ from the last
sign-off runs of both configurations and from the records of `make datasheet-records`, and runs no
simulation itself. Do not edit it by hand.

## Design

Weytail is a one-channel front end for straw tubes on IHP SG13G2, built from sg13_lv MOS devices at 1.2 V.
The anode current enters through an external 4.7 nF capacitor into a shunt-feedback preamp, and a second
preamp on a dummy straw makes the chain differential. The preamps, two integrators, the canceller and a
baseline restorer shape the pulse with five 2.15 ns poles and the 13.2, 163, 1.15 and 58.82 ns pole-zero
set that cancels the straw's ion tail, and the restorer, with a gain of 3, drives the differential output
to a discriminator. The canceller's 163 ns zero and 58.82 ns pole are made of rhigh and cap_cmim, and a
static 3-bit trim scales both of its resistors. A constant-gm bias generator with a start-up circuit feeds
every block with 10 uA. The canceller is drawn (37,385 um2), and the channel benches below simulate
its extraction (capacitance only) inside a channel whose other blocks are schematics with estimated wire
loads. The specification's table names the netlist of each row.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| in | analog input | anode, through the external 4.7 nF |
| in_dummy | analog input | dummy half, terminated like in |
| trim0, trim1, trim2 | digital input | canceller code k, R = R0 (0.8 + 0.0571 k); code 4 is untrimmed |
| outp, outn | analog output | outp above outn for a hit, common mode about 0.5 V |

## Runs

Every figure and table below names the run that made it. The sign-off runs are the last ones left under
build/signoff/, and the records are those that `make datasheet-records` and `make powerup` keep under
build/records/. The
crossings of the specification's ranges (`make crossings`) and the block benches are not part of this
datasheet.

| Command | Finished (UTC) | Verdict | Content |
|---|---|---|---|
| `signoff run signoff/weytail.toml` | 2026-12-22 03:16 | OPEN | every row of the specification |
| `signoff run signoff/weytail_canceller.toml` | 2026-12-22 03:17 | PASS | the drawn canceller: DRC, LVS, extraction and the residual spread |
| `signoff sim benches/records.toml charge_sweep --corner typ,slow,fast -j 3` | 2026-12-22 02:57 | not a sign-off | residual and undershoot from 2 to 60 fC, code 4 |
| `signoff sim benches/records.toml zin --corner typ,slow,fast --samples 5 -j 3` | 2026-12-22 02:57 | not a sign-off | input impedance with mismatch |
| `signoff sim benches/records.toml powerup powerup_gain --corner typ,slow -j 2` | 2026-12-22 03:12 | not a sign-off | settling and gain after a supply ramp, typ and slow |

## Corners

From the pulse bench's decks in `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).

| Corner | MOS | vdd | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typ | typ |
| slow | ss | 1.08 V | -40 C | wcs | wcs |
| fast | ff | 1.32 V | 85 C | bcs | bcs |

## Specification

Each cell is the row's figure at that corner, and with mismatch the worst of the corner's samples, whose number is given in parentheses. A corner that a row does not name is left blank. The netlist is what the row's bench simulated, either the extracted core (the canceller's extraction in a channel of schematics) or schematics alone. The status is signoff's own, which reads a row as met or missed on the schematic wherever a block other than the canceller is a schematic. Stretch rows gate nothing.

### Channel

From `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).

| Row | Limit | Unit | typ | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| peaking time at 25 fC, hit start to channel output peak, with the code that the corner's trim search picks; extracted core | 7 to 12 | ns | 9.531 | 11.25 | 7.941 | extracted core | met on the schematic |
| \|r(60 fC) - r(2 fC)\|, r = cancellation stage output 100 ns after its peak in % of that peak, trim code 4 (before trim); extracted core | at most 1 | % | 0.006434 | 0.01768 | 0.001947 | extracted core | met on the schematic |
| \|channel output 100 ns after its peak, less the level before the hit\| in % of the peak at 25 fC, with the code that the corner's trim search picks; extracted core | at most 2.5 | % | 0.5222 | 0.9624 | 0.02294 | extracted core | met on the schematic |
| electronics ENC at the channel output from .noise, referred to a delta charge at the input, straw ladder noiseless | at most 3000 | e rms | 1753 | 1586 | 1920 | extracted core | met on the schematic |
| least \|v(in) / i(in)\| from 2 to 100 MHz, i(in) being the current into the input pin alone with the ladder attached | at least 225 | ohm | 280.7 | 287.7 | 285.5 | extracted core | met on the schematic |
| largest \|v(in) / i(in)\| from 2 to 100 MHz, i(in) being the current into the input pin alone with the ladder attached | at most 375 | ohm | 291.7 | 313.1 | 303.5 | extracted core | met on the schematic |
| least 20 log10 \|v(vdd pin) / (v(outp) - v(outn))\| from 1 to 100 MHz, with mismatch | at least 35 | dB | 26.83 (sample 11) | 23.92 (sample 11) | 25.62 (sample 1) | extracted core | missed on the schematic, pending |
| idle supply power, averaged over a transient | at most 14 | mW | 7.868 |  |  | extracted core | met on the schematic |
| channel output peak per fC of hit charge at 25 fC, trim code 4; a wrong polarity reads negative | 2 to 6 | mV/fC | 3.318 |  |  | extracted core | met on the schematic |
| the channel amplifies and shapes a 25 fC hit with the right polarity at every corner | at least 1.5 | mV/fC | 3.318 | 3.603 | 2.909 | extracted core | met on the schematic |
| phase margin of the preamp shunt-feedback loop, signal half | at least 60 | deg | 109 | 111.5 | 104.7 | extracted core | met on the schematic |
| least phase margin of the channel's common-mode feedback loops | at least 60 | deg | 76.09 | 78.26 | 74.22 | extracted core | met on the schematic |
| phase margin of the baseline restorer loop inside its linear zone | at least 60 | deg | 67.86 | 69.02 | 65.53 | extracted core | met on the schematic |
| bias generator within 2% of its final current after a 1 us supply ramp | at most 10 | us | 0.985 | 1.323 | 1.074 | extracted core | met on the schematic |
| \|model - transistors\| peak amplitude at 25 fC, model parameters from the same corner's block benches | at most 5 | % | 1.466 | 2.681 | 0.5841 | model against the extracted core | met on the schematic |
| supply rejection, as psrr | at least 45 | dB | 26.83 (sample 11) | 23.92 (sample 11) | 25.62 (sample 1) | extracted core | missed on the schematic (stretch) |
| \|mean baseline shift\| at the channel output, in fC of hit charge, Landau-like hits at 2 MHz, on the model | at most 0.5 | fC | 0.007305 | 0.01394 | 0.002827 | model | met on the schematic (stretch) |
| half-width of the restorer transconductor's linear zone at the channel output, 90% of its current over +-40 mV of output, read in the channel with the baseline loop held open | 7 to 28 | mV | 9.43 | 7.736 | 11.84 | extracted core | met on the schematic |
| integrator_b's zero, fitted to its response in the channel at code 4 | 10 to 18 | ns | 13.34 | 16.23 | 11.06 | extracted core | met on the schematic |
| canceller output common mode per volt of vdd, largest from 10 to 30 MHz, no mismatch | at most -21 | dB | -22.37 | -22.54 | -21.81 | extracted core | met on the schematic |
| rms of the canceller output 150 to 300 ns after its peak at the searched code, fitted constant out, in % of the peak | at most 0.15 | % | 0.05374 |  |  | extracted core | met on the schematic |
| searched trim code at slow | at most 0 |  |  | 0 |  | extracted core | met on the schematic |
| searched trim code at fast | at least 7 |  |  |  | 7 | extracted core | met on the schematic |

### Drawn canceller

From `signoff run signoff/weytail_canceller.toml` (finished 2026-12-22 03:17 UTC).

| Row | Limit | Unit | typ | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| \|r(60 fC) - r(2 fC)\|, r = cancellation stage output 100 ns after its peak in % of that peak, trim code 4 (before trim), with the canceller extracted | at most 1 | % | 0.006434 | 0.01768 | 0.001947 | extracted core | met |

## Pulse

The channel's differential output for a 25 fC hit at the straw's near end, 20 ns into the record, with
the trim at code 4. The peaking time is counted from the hit, and the residual is the output 100 ns after
its peak, less the level before the hit, in % of the peak.

![25 fC hit](plots/datasheet_pulse.png)

*25 fC hit at each corner, extracted core, pulse bench of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*

| Corner | Peak (mV) | Peaking time (ns) | Gain (mV/fC) | Residual (%) |
|---|---|---|---|---|
| typ | 82.94 | 9.531 | 3.318 | -0.5222 |
| slow | 90.08 | 11.29 | 3.603 | -1.371 |
| fast | 72.74 | 7.924 | 2.909 | 0.1586 |

*Pulse figures, extracted core, printed by the pulse bench of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*

## Residual and undershoot against charge

The channel at code 4 for hits from 2 to 60 fC, every charge on one step grid. The residual is the level
100 ns after the peak, less the level before the hit, in % of the peak, at the canceller output and at the
channel output. The undershoot is the deepest level after the peak at the channel output, below the level
before the hit. The open squares are the residual bench of the sign-off run at 2 and 60 fC, which runs
the same deck settings.

![Residual against charge](plots/datasheet_residual.png)

*Residual against charge, extracted core, from `signoff sim benches/records.toml charge_sweep --corner typ,slow,fast -j 3` (finished 2026-12-22 02:57 UTC), squares from `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*

![Undershoot against charge](plots/datasheet_undershoot.png)

*Undershoot against charge, extracted core, from `signoff sim benches/records.toml charge_sweep --corner typ,slow,fast -j 3` (finished 2026-12-22 02:57 UTC).*

| Charge (fC) | Canceller, typ (%) | Canceller, slow (%) | Canceller, fast (%) | Output, typ (%) | Output, slow (%) | Output, fast (%) | Undershoot, typ (mV) | Undershoot, slow (mV) | Undershoot, fast (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 0.262 | 0.884 | 0.628 | -0.409 | -1.21 | 0.142 | 2.06 | 1.93 | 2.03 |
| 4 | 0.262 | 0.884 | 0.629 | -0.429 | -1.25 | 0.148 | 3.13 | 2.49 | 3.52 |
| 8 | 0.26 | 0.885 | 0.628 | -0.46 | -1.28 | 0.155 | 3.83 | 2.65 | 4.9 |
| 15 | 0.259 | 0.886 | 0.628 | -0.492 | -1.32 | 0.158 | 4.16 | 2.49 | 5.79 |
| 25 | 0.258 | 0.888 | 0.627 | -0.524 | -1.37 | 0.158 | 4.37 | 2.46 | 6.41 |
| 40 | 0.257 | 0.893 | 0.626 | -0.567 | -1.5 | 0.157 | 4.72 | 3.04 | 7.01 |
| 60 | 0.256 | 0.902 | 0.626 | -0.64 | -1.72 | 0.156 | 5.31 | 3.97 | 7.66 |

*Figures against charge, extracted core, printed by `signoff sim benches/records.toml charge_sweep --corner typ,slow,fast -j 3` (finished 2026-12-22 02:57 UTC).*

## Input impedance and supply rejection

Thick lines are the runs without mismatch and thin lines the fixed-seed mismatch samples, and the shaded
band is the one that the row judges. The input impedance is the input pin's voltage over the current into
the pin alone, with the straw ladder attached. The supply rejection is the supply pin's voltage over the
differential output.

![Input impedance and supply rejection](plots/datasheet_zin_psrr.png)

*Input impedance and supply rejection, extracted core. The runs without mismatch and the supply rejection samples are from `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC), and the input impedance samples from `signoff sim benches/records.toml zin --corner typ,slow,fast --samples 5 -j 3` (finished 2026-12-22 02:57 UTC).*

| Corner | Zin, 2 to 100 MHz (ohm) | Zin over 5 samples (ohm) | Supply rejection without mismatch (dB) | Worst of 20 samples (dB) |
|---|---|---|---|---|
| typ | 280.7 to 291.7 | 277.1 to 292 | 59.24 | 26.83 (sample 11) |
| slow | 287.7 to 313.1 | 282.2 to 312.9 | 59.43 | 23.92 (sample 11) |
| fast | 285.5 to 303.5 | 284.8 to 320.3 | 58.82 | 25.62 (sample 1) |

*Small-signal figures, extracted core, printed by the zin and psrr benches of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC), the input impedance
samples by `signoff sim benches/records.toml zin --corner typ,slow,fast --samples 5 -j 3` (finished 2026-12-22 02:57 UTC).*

## Noise

The output noise density comes from .noise with the straw ladder noiseless, so it is the electronics'
alone. It is integrated from 10 kHz to 10 GHz and referred to the input by the output peak of a 0.1 fC
delta charge.

![Output noise density](plots/datasheet_noise.png)

*Output noise density, extracted core, noise bench of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*

| Corner | Output noise (uV rms) | 0.1 fC delta peak (uV) | ENC (e rms) |
|---|---|---|---|
| typ | 7349 | 2617 | 1753 |
| slow | 6476 | 2548 | 1586 |
| fast | 7927 | 2578 | 1920 |

*Noise figures, extracted core, printed by the noise bench of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*

## Trim

The trim search runs the channel at 25 fC at every code and picks the code with the least rms of the
canceller output 150 to 300 ns after its peak (the shaded window), once the constant that the slow
high-passes leave is fitted out. The channel's residual and peaking time are read at that code. At slow
and fast the passives' spread lies beyond the trim range, so the search ends at the range's end there.

![Trim search](plots/datasheet_trim.png)

*Trim search, extracted core, trim bench of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*

| Corner | Searched code | Late tail (%) | Channel residual (%) | Peaking time (ns) |
|---|---|---|---|---|
| typ | 4 | 0.0537 | 0.522 | 9.531 |
| slow | 0 | 0.402 | 0.962 | 11.25 |
| fast | 7 | 0.504 | 0.0229 | 7.941 |

*Trim figures, extracted core, printed by the trim bench of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*

## Layout

The canceller with its trim array is drawn by one Magic script. It occupies
37,385 um2 with 997 fF of extracted wiring
capacitance, and it passes DRC, LVS (84 devices and 10 ports match) and extraction in `signoff run signoff/weytail_canceller.toml` (finished 2026-12-22 03:17 UTC).

![The drawn canceller](plots/canceller_layout.png)

*The drawn canceller, layout, drawn by `make layout-plot` and committed 2026-12-22 01:17 UTC.*

## Power-up

The supply ramps from zero to vdd in 1 us at code 4. The settling times are the last exit of each trace
from a 1 mV band around its working value, counted from the start of the ramp. The gain is the peak of a
25 fC hit at each time in % of a hit at 390 us, when every node has settled. The channel gives no pulse
until its preamps have started, about 10 us after the ramp at typ and 20 us at slow.

![Gain after power-up](plots/datasheet_powerup.png)

*Gain after power-up, extracted core, `signoff sim benches/records.toml powerup powerup_gain --corner typ,slow -j 2` (finished 2026-12-22 03:12 UTC).*

| Corner | Output CM (us) | Differential output (us) | integrator_a gates (us) | Gain within 1% from (us) |
|---|---|---|---|---|
| typ | 2.514 | 1.016 | 119.5 | 15 |
| slow | 3.524 | 1.154 | 188.5 | 35 |

*Power-up figures, extracted core, printed by the powerup and powerup_gain benches of `signoff sim benches/records.toml powerup powerup_gain --corner typ,slow -j 2` (finished 2026-12-22 03:12 UTC).*

## Model

The Verilog-A model of the channel beside the transistor channel, both at 25 fC at the corner's searched
code. Each cell of the table gives the model's figure, then the transistors'.

![Model against transistors](plots/datasheet_model.png)

*Model against transistors, model against the extracted core, model bench of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*

| Corner | Code | Peak (mV) | Peak error (%) | Peaking time (ns) | Residual (%) | Undershoot (mV) |
|---|---|---|---|---|---|---|
| typ | 4 | 84.16 / 82.94 | 1.47 | 9.538 / 9.531 | -0.542 / -0.522 | 3.7 / 4.37 |
| slow | 0 | 91.86 / 89.46 | 2.68 | 11.24 / 11.25 | -0.927 / -0.962 | 2.66 / 2.78 |
| fast | 7 | 73.15 / 72.72 | 0.584 | 7.972 / 7.941 | -0.00778 / 0.0229 | 5.09 / 6.11 |

*Model figures, model against the extracted core, printed by the model bench of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*

The restorer's undershoot at 2 fC, inside its zone, in % of the peak, and at 60 fC, where it slews, in mV.
Each cell gives the model (model bench) and then the transistors (residual bench, code 4), and the model
runs at the searched code.

| Corner | Undershoot at 2 fC (%) | Undershoot at 60 fC (mV) |
|---|---|---|
| typ | 28.5 / 30.9 | 4.58 / 5.31 |
| slow | 27.1 / 26.5 | 3.26 / 3.97 |
| fast | 31.4 / 35 | 6.32 / 7.66 |

*Model and extracted core, model and residual benches of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*

The model's parameters at each corner, fitted by the model bench to the block responses in the channel
at the searched code, with the worst error of each fit in its band in %.

| Parameter | typ | slow | fast |
|---|---|---|---|
| rin_ohm | 289 | 306.7 | 289.1 |
| transimpedance_ohm | 5794 | 6402 | 5233 |
| tau_pre_ns | 1.711 | 2.189 | 1.044 |
| tau_follower_ns | 0.7036 | 0.6601 | 1.044 |
| gain_a | 4.286 | 4.464 | 4.048 |
| tau_coupling_us | 19.73 | 31.19 | 11.81 |
| tau_a_ns | 2.279 | 2.716 | 1.893 |
| gain_b | 0.7272 | 0.7227 | 0.7142 |
| tau_zero_b_ns | 13.34 | 16.23 | 11.06 |
| tau_b_ns | 2.449 | 2.829 | 2.089 |
| tau_pole_b_ns | 0.8992 | 1.114 | 0.7316 |
| gain_c | 0.9467 | 0.9474 | 0.9333 |
| tau_zero_c_ns | 170.7 | 212.5 | 118 |
| tau_pole_c_ns | 63.46 | 78.35 | 44.7 |
| tau_c_ns | 2.874 | 3.4 | 2.326 |
| gain_r | 2.886 | 2.8 | 3.012 |
| tau_r_ns | 1.378 | 1.584 | 1.183 |
| zone_mv | 9.43 | 7.736 | 11.84 |
| current_limit_ua | 2.257 | 1.56 | 3.186 |
| feedback | 0.4619 | 0.467 | 0.455 |
| tau_mirror_ns | 4.966 | 5.348 | 4.563 |
| tau_reference_ns | 2.199 | 2.323 | 2.08 |
| c_integrator_pf | 3.526 | 3.424 | 3.237 |
| fit_rin_pct | 20.1 | 23.7 | 15.9 |
| fit_preamp_pct | 1.37 | 1.58 | 1.9 |
| fit_integrator_a_pct | 6.68 | 5.71 | 7.42 |
| fit_integrator_b_pct | 0.351 | 0.473 | 0.244 |
| fit_canceller_pct | 1.91 | 2.1 | 2.47 |
| fit_restorer_pct | 3.16 | 3.33 | 3.05 |
| fit_loop_pct | 10.3 | 8.02 | 13.4 |

*Fitted on the extracted core, model bench of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*

## Rate

The model's channel output under a train of Landau-like hits at a mean rate of 2 MHz (exponential
spacing, most probable charge 10 fC, Landau scale 2 fC, draws above 120 fC drawn again, fixed seed). The
output is sampled 1 ns before each hit that follows the last one by at least 100 ns, after 250 settling
hits, and taken relative to the idle level. The shift and the spread are referred to fC with the model's
own gain at 25 fC.

![Baseline under a hit train](plots/datasheet_rate.png)

*Baseline under a hit train, model, rate bench of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*

| Corner | Rate (MHz) | Hits | Mean baseline shift, magnitude (fC) | Spread, rms (fC) |
|---|---|---|---|---|
| typ | 1.946 | 1000 | 0.007305 | 0.04468 |
| slow | 1.946 | 1000 | 0.01394 | 0.07076 |
| fast | 1.946 | 1000 | 0.002827 | 0.006201 |

*Rate figures, model, printed by the rate bench of `signoff run signoff/weytail.toml` (finished 2026-12-22 03:16 UTC).*
