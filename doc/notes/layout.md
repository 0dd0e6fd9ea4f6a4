# Canceller layout

The canceller is drawn by one Magic script, layout/canceller.tcl, from the kit's device generators (MOS, rhigh, rppd and cap_cmim cells), and wired on Metal3 (horizontal) and Metal4 (vertical) with Via2 and Via3 at the device straps. `make layout-gds` runs the script and then layout/gds_fix.py, which adds the EXTBlock layer to every poly resistor and nSD to every rhigh, because Magic writes neither. The result is build/layout/canceller.gds.

![Canceller layout](../plots/canceller_layout.png)

The picture is made by `make layout-plot`, which hides the generator cells' pin labels, keeps the port labels of the top cell and draws the capacitor plates hollow to keep the file small.

## Floorplan

The device rows sit in horizontal bands at the lower left, with the routing channels between them. C1 stands to their right on the tracks of channel A, the smaller capacitors fill the space above C1, and the resistor bank and the large capacitors form an upper band on channel D. Origin at the lower left, sizes in um.

| Band | x | y | Contents |
|---|---|---|---|
| NMOS row | 0 to 63 | 1 to 16 | substrate tie rail (vss), XMB0, XMB1, sinks XMSP and XMSN, followers XMFP and XMFN |
| Channel A | 1 to 191 | 16.5 to 25.5 | vdd, vss, ib, pb, inn, inp, np, fp, fn, nn (np to nn run on between the C1 rows) |
| Resistor arrays | 4 to 78 | 26 to 51 | R1 unit array, fixed parts of R1 and R2, R2 unit array |
| Channel B | 7 to 75 | 55 to 60 | segment taps of R1 (left) and R2 (right) |
| Switches | 1 to 78 | 61 to 71 | tie rail, R1 switches, trim inverters (PMOS in their own well), R2 switches |
| Channel C | 2 to 71 | 72 to 78 | t0b, t1b, t2b, trim0 to trim2, vdd |
| C1 array | 83 to 191 | 1.5 to 47 | eight C1 units in two rows, plates taken out into channel A between the rows |
| Pair and CMFB | 0 to 75 | 84 to 100 | CMFB diodes, vdd well (XMP0, XMRF, XMCT, XMPC, XMT), pair well nw, CMFB input well ctail |
| Cross-coupled capacitors | 83 to 98 | 87 to 99.5 | XCNN above XCNP, beside the np and nn lanes |
| Bias capacitors | 99 to 192 | 56.5 to 99.5 | XCPB, XCNW |
| Channel D | 1 to 151 | 101 to 115 | pb, pc, tail, ctail, dc, dr, vref, outp, np, nw, nn, outn, cm, vss, vdd |
| Upper band | 4 to 194 | 116 to 194 | rppd loads, sense and reference resistors and XRNW, then XCLP under XCLN, XCPC, XCRF |

Three lanes on the left edge carry vss, vdd and pb between the bands, and two at x = 81.4 (np) and 78.4 (nn) carry the network nodes from channel A up to the pair. Every capacitor takes its plates out on one side onto Metal4 landings that run beside it into its channel, so no signal wire passes under a plate.

## Matching

- R1 and R2 are each drawn as one row of 16 units: a dummy, then the 14 units of the two sides alternating (p, n, p, ...) in chain order, then a dummy. Both ends of each dummy are joined on Metal2 and tied to vss, so LVS drops it. The four fixed parts sit side by side between their own two dummies.
- Unit k of a side joins unit k+1 on alternate ends, so every tap node of a segment lies on a jumper at the top of the array and runs straight up to its switch. The R1 chain starts at the follower output (`fp`, `fn`) and the R2 chain at vss, so the switched segments are at the low-voltage ends, as in the schematic.
- C1 of each side is four 18.24 um squares in two rows, p n n p over n p p n. The parallel units merge in LVS to the schematic's 36.48 um square.
- The network tracks are ordered so that np and nn see the same neighbours and not each other. In channel A the order is np, fp, fn, nn, so the follower outputs lie between the two network nodes and each node couples to its own side's follower output, in parallel with C1. In channel D it is outp, np, nw, nn, outn, so the coupling to the outputs adds to XCNP and XCNN and the quiet well track nw separates np from nn. The np and nn wires from the pair to XCNP and XCNN are equally long.
- The pair is split into halves of three fingers, placed XM1 XM2 XM2 XM1 in the nw well. The CMFB input pair is placed XMCC XMCR XMCR XMCC in the ctail well.
- The followers and the sinks are matched side by side with the same orientation, and the `pb` mirror devices (XMP0, XMRF, XMCT) are neighbours in one well.
- Each NMOS row has a substrate tie rail below it, and each well has its own n-tap strip tied to its net (vdd, nw, ctail).

## Sizes

Generator cells are centred on their origin, so every drawn width, length and finger width must be a multiple of 10 nm to keep the 5 nm grid. The resistors are drawn at the schematic's sizes. The switches and the pair have finger widths that differ from the schematic's width divided by the finger count, as listed below. LVS compares within 1%, and all of them pass.

| Device | Schematic | Drawn | Change |
|---|---|---|---|
| XS2P1, XS2N1 | 40 um, 7 fingers | 7 x 5.71 um | -0.08% |
| XS2P2, XS2N2 | 20 um, 3 fingers | 3 x 6.67 um | +0.05% |
| XM1, XM2 | 20 um, 6 fingers | 6 x 3.33 um | -0.10% |

The capacitors above 30 um are arrays of equal units: XCPC 2 x 2 of 35 um, XCRF 2 x 2 of 30 um, XCPB 2 x 2 of 20 um, XCNW 2 x 2 of 18 um. XRSP and XRSN are each two 75 um rppd segments in series, joined at the top, which LVS merges.

## Results

From `make layout`, which runs `signoff run signoff/weytail_canceller.toml --only drc,lvs,pex` (the wiring figure is printed by the same command with `-v`):

| Check | Result |
|---|---|
| DRC (kit's KLayout deck) | 0 violations |
| LVS | match, 84 devices and 10 ports |
| Extraction (capacitance only) | netlist written |
| canceller.area_um2 | 37,385 um² (193.7 x 193.0 um) |
| canceller.wiring_fF | 997 fF |

The network nodes carry the wiring capacitance below, summed over the coupling capacitors of the netlist that the pex check writes (build/signoff/weytail_canceller/netlists/canceller.spice).

| Node | p side | n side |
|---|---|---|
| np, nn | 65.6 fF | 65.4 fF |
| fp, fn | 100.6 fF | 100.7 fF |

### Wiring capacitance

The pairs below are summed over the same netlist. The first column is the layout before the changes listed under the table and the second is the layout described here. Both are from `make layout`.

| Net pair | Before | Now | Effect |
|---|---|---|---|
| np-nn | 21.6 fF | 5.0 fF | counts twice for the differential signal, adds a fast pole |
| np-vss, nn-vss | 26.0, 25.4 fF | 30.5, 29.6 fF | load on the network nodes |
| fp-np, fn-nn | 16.5, 16.6 fF | 16.2, 15.9 fF | in parallel with C1 |
| fp-fn | 2.4 fF | 12.2 fF | across the follower outputs, harmless |
| np-nw, nn-nw | 0.8, 0.8 fF | 2.9, 3.4 fF | nw is held by XCNW |
| tail-vdd | 14.9 fF | 8.4 fF | supply current into the tail |
| pc-tail | 5.9 fF | 4.8 fF | pc must follow vdd |
| pc-vss | 13.6 fF | 13.9 fF | pc must follow vdd |
| pb-vss | 14.5 fF | 14.5 fF | pb must follow vdd |
| nw-vdd | 5.3 fF | 0.5 fF | bypasses the well filter |
| vref-vss | 25.8 fF | 25.6 fF | harmless, vref has 5.4 pF to vss |

Leaving out the coupling to fp, which lies across C1, the differential load on each network node falls from about 81 fF (38 fF plus twice 21.6 fF) to about 54 fF (44 fF plus twice 5.0 fF). The changes are:

- Channel A runs np, fp, fn, nn, so the follower outputs separate the network nodes, and vdd moves to the bottom of the channel, where vss shields it from np.
- The np and nn lanes stand 3 um apart instead of 0.8 um.
- In channel D the nw track lies between np and nn, and vss and vdd change places at the top of the channel, so neither nw nor cm runs beside vdd.
- XMT has its drain vias on the upper half of each finger and its source vias on the lower half (generator options viadrn -50 and viasrc +50), so the tail and vdd Metal2 strips no longer face each other. The tail track is taken from XMT's right-hand column only, which shortens it beside pc.

pc-vss and pb-vss did not come down. Most of them is the fringe of the top plates of XCPC (about 10.5 fF) and XCPB (about 6.5 fF) to the substrate. We found this by extracting the cell in Magic with the pc and pb wires cut into separately labelled pieces. Of pc-tail, 4.4 fF lies at XMT itself, between its gates and its drain. A vdd Metal5 rim 2 um wide around both arrays took 2.0 fF off pc-vss and 1.2 fF off pb-vss, and was not kept.

The simulated figures with the extracted canceller, before and after:

| Command | Figure | Before | Now |
|---|---|---|---|
| `signoff sim signoff/weytail.toml psrr --corner fast --samples 0` | canceller_cm_db (limit -21 dB) | -21.66 dB | -21.81 dB |
| same | min_db (no mismatch) | 57.9 dB | 58.8 dB |
| `signoff sim signoff/weytail.toml pulse --corner slow` | peak_ns | 11.302 ns | 11.294 ns |
| same | gain_mv_fc | 3.560 mV/fC | 3.603 mV/fC |
| same | peak_mv | 89.0 mV | 90.1 mV |
| same | residual_pct | -1.39% | -1.37% |

In runs with one change at a time, only the XMT change moved canceller_cm_db (-21.81 dB with it alone). The no-mismatch min_db is set by small p and n differences that partly cancel, so a single change moves it by a dB or two either way.

`signoff run signoff/weytail_canceller.toml --only faults -v` catches the layout fault tests/faults/r2_bit2_bypass_on_bit1_segment.patch in LVS. In that patch the bit 2 bypass of R2 (p side) is strapped to the r2pc track, so it bridges the bit 1 segment.

`signoff run signoff/weytail_canceller.toml --only spec -v` simulates the residual bench with this extracted canceller in the schematic channel (limit 1%):

| Corner | Residual spread |
|---|---|
| typ | 0.0064% |
| slow | 0.0177% |
| fast | 0.0019% |

The MIM (about 14,600 um²) fills 39% of the cell. The height of the upper band is set by the 75 um sense resistors and XCPC, and its width by XCPC and XCRF side by side. A smaller cell would need the large capacitors over the device bands, which we avoid to keep signal wires out from under the plates.

## Design failures

- Magic's batch mode placed no instance and named the wrong one. Cause: there was no box before the first generator call, and the generator leaves its own cell as the box's root. Fix: a box is set at the start, and the top cell is loaded again before each instance is placed.
- LVS refused every poly resistor. Cause: Magic writes rppd and rhigh without EXTBlock and rhigh without nSD. Fix: layout/gds_fix.py adds both. Magic draws the two kinds from the same layers, so the script lists the rhigh centres for it.
- Four capacitor arrays had a second, unconnected plate pair. Cause: the generator joins the units of a column only. Fix: the script bridges the columns on Metal5 and TopMetal1.
- DRC found 85 Metal2 spacing errors (M2.b). Cause: the generator's gate Via1 and Metal2 sit 0.15 um from the drain and source strips. Fix: the gates are drawn without the generator's Via1, and a Metal1 riser carries each gate to a Via1 and Via2 stack 0.4 um higher.
- The residual bench on the extracted canceller stopped with a singular matrix at a dummy's node. Cause: the dummies were shorted but left floating, so that node had no DC path. Fix: each dummy is tied to a vss rail.
- DRC found Metal2 and Metal3 areas under 0.144 um² (M2.d, M3.d) at one-finger gates and via landings. Fix: larger pads.
- DRC found Metal5 and TopMetal1 spacing errors (M5.b, TM1.b) between XCNP and the tab of XCNN when both stood side by side above channel D. Fix: XCNN moved 6 um to the right. They now stand one above the other with their plates out on opposite sides.
- DRC found a Via2 spacing error (V2.b) between a well tie and an inverter source. Fix: the tie's via is placed at the end of the well.
- In the first packed floorplan np and nn differed by 3.4 fF (74.7 and 71.3 fF) and fp and fn by 2.0 fF. Cause: channel A ran fp, fn, np, nn and channel D vref, np, nn, outp, so each node had other neighbours than its partner, and XCNN hung below XCNP with longer wires. Fix: track orders that give both nodes the same neighbours, and the XCNP and XCNN positions above, which bring both pairs within 1.1 fF.
- The R1 bypass switches were widened by 20% (67.5, 33.5 and 15 um) after the canceller's follower outputs rose, because their overdrive at slow fell to 0.22 V and the code-0 zero came 1.01% high (canceller_trim, slow). At 8.4 um fingers the bit 2 switch's gate came within 0.3 um of the switch row's substrate tap (pSD.j). Fix: 7.5 um fingers for bit 2 (15 um), with which the code-0 zero reads 0.89% at slow.
- np and nn coupled 21.6 fF to each other. Cause: they ran on neighbouring tracks in channel A (about 150 um) and in channel D, and their lanes stood 0.8 um apart over 85 um. Fix: the track orders and lane spacing under Wiring capacitance, which leave 5.0 fF.
- DRC found a Metal4 spacing error (M4.b) at (20.555, 108) when vref was first moved between np and nn in channel D. Cause: vref then lay above outp, so the drain drop of XMRF and the outp landing of XCLP, 0.19 um apart, overlapped in height. Fix: nw separates np and nn instead, and vref stays below outp.
- With nw moved down in channel D, cm came next to vdd and picked up 3.7 fF from it. Fix: vss and vdd change places at the top of channel D.
- With channel A first ordered vss, ib, pb, vdd, inn, inp, np, fp, fn, nn, psrr min_db at fast without mismatch read 56.5 dB against 57.9 dB before. Cause: in runs with one change at a time, this order alone cost 1.5 dB. It made fp-vdd nearly equal to fn-vdd (9.9 and 9.2 fF, from 12.7 and 9.3 fF), and np saw vdd over about 20 um (0.3 fF, nn 0.02 fF). The figure is a sum of small p and n differences that partly cancel, so no single coupling accounts for it. Fix: vdd at the bottom of the channel under vss, which removes the np-vdd coupling. With the other changes, min_db reads 58.8 dB.
