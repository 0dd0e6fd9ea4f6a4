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
device. The top cell channel (design/channel.spice) instantiates them with estimated wire loads.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| in | analog input | anode, through the external 4.7 nF; about 300 ohm |
| in_dummy | analog input | dummy half, terminated like in |
| trim0, trim1, trim2 | digital input | canceller code k, R = R0 (0.8 + 0.0571 k); code 4 is the untrimmed state |
| outp, outn | analog output | outp above outn for a hit, CM about 0.5 V |

## Results

Figures from the signoff run of 2026-12-21, 20:27 UTC (`make test`), all on the schematic with estimated
wire loads; no layout is drawn yet. Worst is over typ, slow and fast, and over 20 fixed-seed mismatch
samples at each corner for supply rejection. doc/results.md has the whole table.

| Row | Limit | typ | Worst | Status |
|---|---|---|---|---|
| Peaking time at 25 fC, searched code | 7 to 12 ns | 9.64 ns | 11.57 ns (slow) | met |
| Residual spread, 60 fC less 2 fC, code 4 | at most 1% | 0.0091% | 0.0091% (typ) | met |
| Residual after trim at 25 fC | at most 2.5% | 0.047% | 0.91% (slow) | met |
| ENC from .noise | at most 3000 e | 1766 e | 1920 e (fast) | met |
| Input impedance, 2 to 100 MHz | 225 to 375 ohm | 281 to 292 ohm | 281 to 313 ohm | met |
| Supply rejection, 1 to 100 MHz, with mismatch | at least 35 dB | 67.0 dB without mismatch (1) | 23.2 dB (slow sample 11) | missed, pending |
| Power | at most 14 mW | 7.87 mW | | met |
| Gain at 25 fC, code 4 | 2 to 6 mV/fC | 3.17 mV/fC | 2.47 mV/fC (fast) | met |
| Phase margins: preamp, CMFB, restorer | at least 60 deg | | 104.7, 65.8, 65.2 deg | met |
| Bias start-up after a 1 us ramp | at most 10 us | 0.99 us | 1.33 us (slow) | met |
| Model against transistors | at most 5% | | | not built, pending |

(1) From `signoff sim signoff/weytail.toml psrr --corner typ --samples 0`, the same design without
mismatch. The supply-rejection row is missed after four recorded attempts and stays on
signoff/pending with its best figure; the model, the drawn core and the datasheet are not built yet.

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
`make model` and `make datasheet` are not built yet and fail.

The project needs, on the machine: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, GNU make, Python 3
with numpy, scipy, matplotlib and pytest (requirements.txt, from PyPI), and `signoff`, the sign-off tool
that judges every figure against the specification's table. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on the list in
signoff/pending, which CI prints.

CI (.ci/run) installs the Python packages, runs `make test` and prints signoff/pending. On this 8-core machine a clean
clone's .ci/run took 77 s on 2026-12-21, of which `make test` took 75 s; one 400 ns channel transient
(the pulse bench) takes about 8 s on one thread. A 2-core machine should take about four times as long.

## Documents

- doc/design_review.rst: the design review's cases, their fixes and the runs that cover them.
- doc/notes/: one note per block, with its design, block figures, operating point and design failures.
- doc/dc_table.md: the channel's operating point at typ, slow and ff at 85 C and 1.08 V (generated).
- doc/results.md: the specification's table from the last sign-off run (generated).
