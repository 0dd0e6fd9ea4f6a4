# Canceller layout

The canceller is drawn by one Magic script, layout/canceller.tcl, from the kit's device generators (MOS, rhigh, rppd and cap_cmim cells), and wired on Metal3 (horizontal) and Metal4 (vertical) with Via2 and Via3 at the device straps. `make layout-gds` runs the script and then layout/gds_fix.py, which adds the EXTBlock layer to every poly resistor and nSD to every rhigh, because Magic writes neither. The result is build/layout/canceller.gds.

![Canceller layout](../plots/canceller_layout.png)

The picture is made by `make layout-plot`.

## Floorplan

The cell is built in horizontal bands, with the routing channels between them. Origin at the lower left, sizes in um.

| Band | y | Contents |
|---|---|---|
| NMOS row | 1 to 16 | substrate tie rail (vss), XMB0, XMB1, sinks XMSP and XMSN, followers XMFP and XMFN |
| Channel A | 16.5 to 25.5 | vss, ib, pb, inp, inn, vdd, fp, fn, np, nn |
| Resistor arrays | 26 to 51 | R1 unit array, fixed parts of R1 and R2, R2 unit array |
| Channel B | 55 to 60 | segment taps of R1 (left) and R2 (right) |
| Switches | 61 to 71 | tie rail, R1 switches, trim inverters (PMOS in their own well), R2 switches |
| Channel C | 72 to 78 | t0b, t1b, t2b, trim0 to trim2, vdd |
| C1 array | 28 to 75, x 94 to 206 | eight C1 units in two rows, plates taken out into the channel between the rows |
| Pair and CMFB | 84 to 100 | CMFB diodes, vdd well (XMP0, XMRF, XMCT, XMPC, XMT), pair well nw, CMFB input well ctail |
| Channel D | 101 to 115 | the nets of the pair and CMFB, outp, outn, vdd, vss |
| Loads and capacitors | 116 to 308 | rppd loads, sense and reference resistors, XRNW, then XCPC, XCRF, XCNW, XCPB, XCLP, XCLN, XCNP, XCNN |

Three lanes on the left edge carry vss, vdd and pb between the bands, and four at x = 80 to 82.4 carry fp, fn, np and nn to the C1 array and on to the pair.

## Matching

- R1 and R2 are each drawn as one row of 16 units: a dummy, then the 14 units of the two sides alternating (p, n, p, ...) in chain order, then a dummy. Both ends of each dummy are joined on Metal2 and tied to vss, so LVS drops it. The four fixed parts sit side by side between their own two dummies.
- Unit k of a side joins unit k+1 on alternate ends, so every tap node of a segment lies on a jumper at the top of the array and runs straight up to its switch. The R1 chain starts at the follower output (`fp`, `fn`) and the R2 chain at vss, so the switched segments are at the low-voltage ends, as in the schematic.
- C1 of each side is four 18.24 um squares in two rows, p n n p over n p p n. The parallel units merge in LVS to the schematic's 36.48 um square.
- The pair is split into halves of three fingers, placed XM1 XM2 XM2 XM1 in the nw well. The CMFB input pair is placed XMCC XMCR XMCR XMCC in the ctail well.
- The followers and the sinks are matched side by side with the same orientation, and the `pb` mirror devices (XMP0, XMRF, XMCT) are neighbours in one well.
- Each NMOS row has a substrate tie rail below it, and each well has its own n-tap strip tied to its net (vdd, nw, ctail).

## Sizes

Generator cells are centred on their origin, so every drawn width, length and finger width must be a multiple of 10 nm to keep the 5 nm grid. The sizes that differ from the schematic are listed below. LVS compares within 1%, and all of them pass.

| Device | Schematic | Drawn | Change |
|---|---|---|---|
| R1 unit | l 1.3384 um | l 1.34 um | +0.12% |
| R1 fixed part | l 20.036 um | l 20.04 um | +0.02% |
| R2 units and fixed part | w 0.886 um | w 0.89 um | +0.45% |
| R2 unit | l 1.4498 um | l 1.45 um | +0.01% |
| R2 fixed part | l 21.703 um | l 21.70 um | -0.01% |
| XS1P1, XS1N1 | 56 um, 9 fingers | 9 x 6.22 um | -0.04% |
| XS2P1, XS2N1 | 40 um, 7 fingers | 7 x 5.71 um | -0.08% |
| XS2P2, XS2N2 | 20 um, 3 fingers | 3 x 6.67 um | +0.05% |
| XM1, XM2 | 20 um, 6 fingers | 6 x 3.33 um | -0.10% |

The R2 width moves R2 down by about 0.45% against R1 and so the network gain by about 0.3%. A schematic with w = 0.89 um and the R2 lengths scaled by 0.89/0.886 (fixed part 21.80 um, unit 1.46 um) would bring R2 back to within 0.3% of its present value on sizes that are drawn exactly.

The capacitors above 30 um are arrays of equal units: XCPC 2 x 2 of 35 um, XCRF 2 x 2 of 30 um, XCPB 2 x 2 of 20 um, XCNW 2 x 2 of 18 um. XRSP and XRSN are each two 75 um rppd segments in series, joined at the top, which LVS merges.

## Results

From `make layout`, which runs `signoff run signoff/weytail_canceller.toml --only drc,lvs,pex`:

| Check | Result |
|---|---|
| DRC (kit's KLayout deck) | 0 violations |
| LVS | match |
| Extraction (capacitance only) | netlist written |
| canceller.area_um2 | 70,280 um² |
| canceller.wiring_fF | 1,127 fF |

`signoff run signoff/weytail_canceller.toml --only faults` catches the layout fault tests/faults/r2_bit2_bypass_on_bit1_segment.patch in LVS. In that patch the bit 2 bypass of R2 (p side) is strapped to the r2pc track, so it bridges the bit 1 segment.

`signoff run signoff/weytail_canceller.toml --only spec` simulates the residual bench with this extracted canceller in the schematic channel. It reads 0.0019 to 0.022% (at most 1%, worst at slow). The row itself stays failed, because the other blocks have no layout yet.

The area is set by the capacitor field, which holds about 14,600 um² of MIM and is not packed yet.

## Design failures

- Magic's batch mode placed no instance and named the wrong one. Cause: there was no box before the first generator call, and the generator leaves its own cell as the box's root. Fix: a box is set at the start, and the top cell is loaded again before each instance is placed.
- LVS refused every poly resistor. Cause: Magic writes rppd and rhigh without EXTBlock and rhigh without nSD. Fix: layout/gds_fix.py adds both. Magic draws the two kinds from the same layers, so the script lists the rhigh centres for it.
- Four capacitor arrays had a second, unconnected plate pair. Cause: the generator joins the units of a column only. Fix: the script bridges the columns on Metal5 and TopMetal1.
- DRC found 85 Metal2 spacing errors (M2.b). Cause: the generator's gate Via1 and Metal2 sit 0.15 um from the drain and source strips. Fix: the gates are drawn without the generator's Via1, and a Metal1 riser carries each gate to a Via1 and Via2 stack 0.4 um higher.
- The residual bench on the extracted canceller stopped with a singular matrix at a dummy's node. Cause: the dummies were shorted but left floating, so that node had no DC path. Fix: each dummy is tied to a vss rail.
- DRC found Metal2 and Metal3 areas under 0.144 um² (M2.d, M3.d) at one-finger gates and via landings. Fix: larger pads.
- DRC found Metal5 and TopMetal1 spacing errors (M5.b, TM1.b) between XCNP and the tab of XCNN. Fix: XCNN moved 6 um to the right.
- DRC found a Via2 spacing error (V2.b) between a well tie and an inverter source. Fix: the tie's via is placed at the end of the well.
