# Weytail

Weytail is a one-channel front end for straw tubes and wire chambers on IHP SG13G2, built from sg13_lv MOS
devices at 1.2 V. It takes the anode current through an external 4.7 nF capacitor, shapes it with five
2.15 ns poles and the 13.2, 163, 1.15 and 58.82 ns pole-zero set that cancels the straw's ion tail, and
hands a differential, baseline-restored pulse to a discriminator. The 163 ns cancellation zero and its
58.82 ns pole are made of rhigh and cap_cmim, not of a transistor's output conductance, so the residual
tail stays flat from 2 fC to 60 fC. A 3-bit trim on pins scales both resistors of that network.

```
straw --||-- in -------> preamp (signal) --sig--> integrator_a --> integrator_b --> canceller --> restorer --> outp, outn
        4.7 nF                                  \   gain 4         13.2 ns zero     163 ns zero     gain 3
dummy --||-- in_dummy -> preamp (dummy)  --dum-->   2.15 ns        2.15, 1.15 ns    58.82 ns pole   baseline loop
                                                                                     trim<2:0>
bias: constant-gm beta multiplier with rppd and start-up, 10 uA to every block
```

Each block is one hand-written SPICE subcircuit in design/, with the reason for each size beside the
device. The top cell channel (design/channel.spice) instantiates them with estimated wire loads. The
canceller with its trim array is drawn by one Magic script (layout/canceller.tcl) and every bench simulates
its extraction. A Verilog-A model of the channel (model/channel.va) takes its parameters from block
benches at each corner and runs the long records. The channel has no logic: the trim pins are static levels
decoded by one inverter per bit inside the canceller. There is therefore no logic bench, reset test,
OpenROAD flow or logic fault.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| in | analog input | anode, through the external 4.7 nF; about 300 ohm |
| in_dummy | analog input | dummy half, terminated like in |
| trim0, trim1, trim2 | digital input | canceller code k, R = R0 (0.8 + 0.0571 k); code 4 is the untrimmed state |
| outp, outn | analog output | outp above outn for a hit, CM about 0.5 V |

## Results

The datasheet (doc/datasheet.md, written by `make datasheet`) holds every figure with its plots. The table
below comes from `signoff run signoff/weytail.toml` of 2026-12-22, 03:10 to 03:16 UTC, and from
`signoff run signoff/weytail_canceller.toml` after it. Every row simulates the canceller as its extraction
(capacitance only) inside the channel, whose other blocks are schematics with estimated wire loads. Worst is
over typ, slow and fast, and over 20 fixed-seed mismatch samples at each corner for supply rejection.
doc/results.md has the whole table.

| Row | Limit | typ | Worst | Status |
|---|---|---|---|---|
| Peaking time at 25 fC, searched code | 7 to 12 ns | 9.53 ns | 11.25 ns (slow) | met |
| Residual spread, 60 fC less 2 fC, code 4 (both configurations) | at most 1% | 0.0064% | 0.018% (slow) | met |
| Residual after trim at 25 fC | at most 2.5% | 0.52% | 0.96% (slow) | met |
| ENC from .noise | at most 3000 e | 1753 e | 1920 e (fast) | met |
| Input impedance, 2 to 100 MHz | 225 to 375 ohm | 281 to 292 ohm | 281 to 313 ohm | met |
| Supply rejection, 1 to 100 MHz, with mismatch | at least 35 dB | 59.2 dB without mismatch (1) | 23.9 dB (slow sample 11) | missed, pending |
| Power | at most 14 mW | 7.87 mW | | met |
| Gain at 25 fC, code 4 | 2 to 6 mV/fC | 3.32 mV/fC | 2.91 mV/fC (fast) | met |
| Phase margins: preamp, CMFB, restorer | at least 60 deg | | 104.7, 74.2, 65.5 deg (fast) | met |
| Bias start-up after a 1 us ramp | at most 10 us | 0.99 us | 1.32 us (slow) | met |
| Model against transistors, peak at 25 fC | at most 5% | 1.47% | 2.68% (slow) | met, model |
| Baseline shift at 2 MHz, Landau-like hits (stretch) | at most 0.5 fC | 0.0073 fC | 0.0139 fC (slow) | met, model |
| Restorer zone in the channel (the project's row) | 7 to 28 mV | 9.4 mV | 7.7 to 11.8 mV | met |
| integrator_b zero (the project's row) | 10 to 18 ns | 13.3 ns | 11.1 to 16.2 ns | met |
| Canceller output CM per volt of vdd, 10 to 30 MHz (the project's row) | at most -21 dB | -22.4 dB | -21.8 dB (fast) | met |
| Canceller late tail at the searched code, typ (the project's row) | at most 0.15% | 0.054% | | met |
| Searched code at slow and fast (the project's rows) | 0 and 7 | 4 at typ | 0 and 7 | met |

(1) From the psrr bench's own run without mismatch, printed beside the samples. With the canceller as a
schematic this read 67.2 dB; the drawn canceller's small differences between its p and n sides lower it.
The supply-rejection row is missed after four recorded attempts and stays on signoff/pending with its best
figure and its diagnosis.

Behind the restorer, the residual bench reads an undershoot of 30.9% (26.5% at slow, 35.0% at fast) of the
peak at 2 fC, inside the baseline loop's linear zone, and 5.31 mV or 1.68 fC (3.97 to 7.66 mV over the
corners) at 60 fC, where the transconductor slews. The loop's fitted in-zone time constant is 17.7 ns at
typ, 24.6 ns at slow and 12.9 ns at fast. Under 1000 Landau-like hits at 2 MHz the model's baseline between
hits moves by under 0.014 fC with a spread under 0.071 fC rms (doc/notes/model.md). After a 1 us supply ramp the
channel gives its gain within 1% from 15 us (typ) and 35 us (slow), once the preamps have started, and
integrator_a's gates come within 1 mV of their bias after 120 us (typ) and 189 us (slow) (`make powerup`,
doc/notes/channel.md).

The drawn canceller occupies 37,385 um2 with 997 fF of extracted wiring capacitance
(canceller.area_um2 and canceller.wiring_fF from `signoff run signoff/weytail_canceller.toml`, which ends
SIGNOFF PASS with zero DRC errors and an LVS match). The channel holds about 197,000 um2 of cap_cmim, of
which 115,000 um2 sit in the two preamps' gate filters and 14,600 um2 in the canceller
(`python3 -m weytail.caparea`).

![The drawn canceller (make layout-plot)](doc/plots/canceller_layout.png)

![25 fC hit at the three corners](doc/plots/pulse_corners.png)

## Use

    make sim CORNER=typ     # the whole channel at 25 fC at the typical corner, its figures and a PNG of the pulse
    make sim CORNER=all     # the same at slow and fast, and five fixed-seed mismatch samples at typ
    make test               # pytest, then signoff run on each configuration in signoff/, then the log scan

Outside CI, `make crossings` runs the short benches at the crossings of the ranges (ff at 85 C and 1.08 V,
ss at -40 C with best-case passives, ff at 85 C with worst-case passives), `make dc-table` writes the
operating point table doc/dc_table.md, `make review` reruns the block decks that the design review asks
for, and `make results` writes doc/results.md from the last sign-off run. Each keeps what it printed under
build/records/. `make layout-gds` draws the canceller (build/layout/canceller.gds), `make layout` also runs
its DRC, LVS and extraction, and `make layout-plot` draws doc/plots/canceller_layout.png (doc/notes/layout.md).
`make model` compiles the model (build/model/channel.osdi) and runs the model and rate benches at typ,
`make powerup` records the channel's settling after a supply ramp at typ and slow, `make datasheet-records`
runs the charge sweep and the input impedance with mismatch samples, and `make datasheet` writes
doc/datasheet.md and its plots from the last sign-off run of both configurations and those records.

The project needs, on the machine: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, OpenVAF, Magic, KLayout's Python
module (in $PYTHON_EXE, else python3), GNU make, Python 3
with numpy, scipy, matplotlib and pytest (requirements.txt, from PyPI), and `signoff`, the sign-off tool
that judges every figure against the specification's table. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on the list in
signoff/pending, which CI prints.

CI (.ci/run) checks for the tools, installs the Python packages, runs `make test` and prints
signoff/pending. On this 8-core machine a clean clone's .ci/run with an empty HOME took 464 s on
2026-12-22 at 03:19 UTC, of which `make test` took 463 s (the spec check of signoff/weytail.toml 353 s,
where the trim, model and rate benches each run the trim search of eight channel transients). One 400 ns
channel transient (the pulse bench) takes about 8 s on one thread, and signoff runs the corners and samples
in parallel, so a 2-core machine should take about four times as long.

## Documents

- doc/datasheet.md: the channel's figures and plots from the last sign-off run (generated).
- doc/design_review.rst: the design review's cases, their fixes and the runs that cover them, and the
  model's limits.
- doc/notes/model.md: the Verilog-A model, how its parameters are fitted, its results and limits.
- doc/notes/: one note per block, with its design, block figures, operating point and design failures.
- doc/dc_table.md: the channel's operating point at typ, slow and ff at 85 C and 1.08 V (generated).
- doc/results.md: the specification's table from the last sign-off run (generated).
- doc/notes/layout.md: the drawn canceller's floorplan, matching, sizes, checks and design failures.
- doc/architecture_changes.md: where the channel departs from the plan, and why.
