"""Figures of the channel benches, from what each deck wrote in its run folder.

    python3 -m weytail.post BENCH [options]

Reads $SIGNOFF_DIR (or --dir) and prints 'name = value' lines. Any missing or unreadable record exits non-zero.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import baseline, logscan, measure
from . import loops as loop_gain

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def quantity(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"not a quantity: {text}")
    return float(match[1]) * SUFFIX[match[2]]


def table(folder, name):
    return measure.read_table(Path(folder) / name)


def show(name, value):
    print(f"{name} = {value:.6g}")


# BENCHES

def pulse(args):
    record = table(args.dir, "pulse.dat")
    time, vout = record["time"], measure.column(record, "vout")
    peak_time, height = measure.peak(time, vout, args.start)
    show("peak_mv", 1e3 * height)
    show("peak_ns", 1e9 * peak_time)
    show("gain_mv_fc", 1e3 * height / (args.charge * 1e15))
    show("residual_pct", measure.residual_pct(time, vout, args.start))


def residual(args):
    figures = {}
    records = {}
    for charge in ("2", "60"):
        records[charge] = record = table(args.dir, f"residual_{charge}.dat")
        vcanc = measure.column(record, "vcanc")
        figures[charge] = measure.residual_pct(record["time"], vcanc, args.start)
        show(f"r{charge}_pct", figures[charge])
    show("spread_pct", abs(figures["60"] - figures["2"]))

    # Undershoot behind the restorer: a fraction of the peak inside its zone (2 fC), volts above it (60 fC)
    small, large = records["2"], records["60"]
    _, fraction = baseline.undershoot(small["time"], measure.column(small, "vout"), args.start)
    show("undershoot_2_pct", -100 * fraction)
    depth, fraction = baseline.undershoot(large["time"], measure.column(large, "vout"), args.start)
    show("undershoot_60_mv", -1e3 * depth)
    show("undershoot_60_fc", -60 * fraction)
    tau, _, _, misfit = baseline.loop_time_constant(small["time"], measure.column(small, "vcanc"),
                                                    measure.column(small, "vout"), args.start)
    show("restorer_tau_ns", 1e9 * tau)
    show("restorer_fit_pct", 100 * misfit)


CHARGES_FC = (2, 4, 8, 15, 25, 40, 60)  # the charge sweep deck's runs


def charge_sweep(args):
    for charge in args.charges:
        record = table(args.dir, f"charge_{charge:g}.dat")
        time = record["time"]
        vcanc, vout = measure.column(record, "vcanc"), measure.column(record, "vout")
        show(f"rcanc_{charge:g}_pct", measure.residual_pct(time, vcanc, args.start))
        show(f"rout_{charge:g}_pct", measure.residual_pct(time, vout, args.start))
        depth, fraction = baseline.undershoot(time, vout, args.start)
        show(f"undershoot_{charge:g}_mv", -1e3 * depth)
        show(f"undershoot_{charge:g}_pct", -100 * fraction)


def noise(args):
    spectrum = table(args.dir, "noise.dat")
    frequency = spectrum["frequency"]
    density = measure.column(spectrum, "onoise_spectrum")
    band = (frequency >= 10e3) & (frequency <= 10e9)
    rms = measure.integrated_rms(frequency[band], density[band])
    record = table(args.dir, "delta.dat")
    _, height = measure.peak(record["time"], measure.column(record, "vout"), args.start)
    show("noise_uv", 1e6 * rms)
    show("delta_peak_uv", 1e6 * height)
    show("enc_e", measure.enc_electrons(rms, height, args.charge))


def zin(args):
    record = table(args.dir, "zin.dat")
    frequency, magnitude = record["frequency"], measure.column(record, "zmag")
    band = (frequency >= 2e6 * (1 - 1e-9)) & (frequency <= 100e6 * (1 + 1e-9))
    if np.count_nonzero(band) < 10:
        raise measure.MeasurementError("too few points from 2 to 100 MHz")
    show("min_ohm", float(np.min(magnitude[band])))
    show("max_ohm", float(np.max(magnitude[band])))


def psrr(args):
    record = table(args.dir, "psrr.dat")
    frequency = record["frequency"]
    ratio = measure.column(record, "ratio")
    show("min_db", measure.least_db(frequency, ratio, 1e6 * (1 - 1e-9), 100e6 * (1 + 1e-9)))
    common = measure.column(record, "cancellercm")
    show("canceller_cm_db", measure.largest_db(frequency, common, 10e6 * (1 - 1e-9), 30e6 * (1 + 1e-9)))


def power(args):
    record = table(args.dir, "power.dat")
    time, watts = record["time"], measure.column(record, "pvdd")
    window = time >= args.settle
    if np.count_nonzero(window) < 10:
        raise measure.MeasurementError("record too short after settling")
    average = np.trapezoid(watts[window], time[window]) / (time[window][-1] - time[window][0])
    show("total_mw", 1e3 * average)


def startup(args):
    worst = 0.0
    for name in args.records:
        record = table(args.dir, name)
        after = record["time"] >= measure.column(record, "from")[0]
        settle, settled = measure.settling_time(record["time"][after], measure.column(record, "level")[after],
                                                measure.column(record, "target")[0], args.tolerance, args.floor)
        settle -= record["time"][after][0]
        if not settled:
            print(f"weytail.post startup: {name} has not settled by its end; its figure is that bound", file=sys.stderr)
        show(f"settle_{Path(name).stem}_us", 1e6 * settle)
        worst = max(worst, settle)
    show("settle_us", 1e6 * worst)


# Power-up traces, each with the figure of its final value and that figure's scale
POWERUP_TRACES = {"cm": ("cm_final_v", 1.0), "diff": ("diff_final_mv", 1e3), "gate": ("gate_final_v", 1.0)}


def clean_log(folder):
    # The working values come from the deck's operating point, so one that fell back to a transient is refused.
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise measure.MeasurementError(f"{log}: no such file")
    found, _ = logscan.scan(log.read_text(errors="replace").splitlines())
    if found:
        raise measure.MeasurementError(f"{log} shows a hazard: {found[0]}")


def single_value(record, name):
    values = measure.column(record, name)
    if np.ptp(values) != 0:
        raise measure.MeasurementError(f"{name} is not one value")
    return float(values[0])


def powerup(args):
    clean_log(args.dir)
    record = table(args.dir, "powerup.dat")
    figures = []
    for trace, (final, scale) in POWERUP_TRACES.items():
        working = single_value(record, f"{trace}_working")
        try:
            settle = measure.band_exit(record["time"], measure.column(record, trace), working, args.band, args.hold)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{trace}: {error}") from None
        figures += [(f"{trace}_settle_us", 1e6 * settle), (final, scale * working)]
    for name, value in figures:
        show(name, value)


HIT_SPAN = 50e-9  # window for each hit's peak
HIT_SPACING = 1.5e-6  # the 163 ns ion tail is down to 1e-4 of its start


def hit_starts(time, current):
    """Last sample before each rise of the hit current through half its largest value."""
    largest = float(np.max(current))
    if not largest > 0:
        raise measure.MeasurementError("the hit current shows no hit")
    above = current > largest / 2
    return time[np.nonzero(above[1:] & ~above[:-1])[0]]


def powerup_gain(args):
    clean_log(args.dir)
    record = table(args.dir, "powerup_gain.dat")
    time, diff, gate = record["time"], measure.column(record, "diff"), measure.column(record, "gate")
    working = single_value(record, "gate_working")
    starts = hit_starts(time, measure.column(record, "hit"))
    if len(starts) < 2:
        raise measure.MeasurementError(f"{len(starts)} hit in the record, where early hits and a reference are needed")
    close = np.nonzero(np.diff(starts) < HIT_SPACING)[0]
    if len(close):
        first, second = starts[close[0]:close[0] + 2]
        raise measure.MeasurementError(f"hits at {1e6 * first:.4g} and {1e6 * second:.4g} us are closer than "
                                       f"{1e6 * HIT_SPACING:g} us, so one tail reaches the next hit")
    *early, reference = starts

    # Reference hit, the last one
    offset = measure.level_at(time, gate, reference) - working
    if abs(offset) > args.band:
        raise measure.MeasurementError(f"integrator_a's gates are {1e3 * offset:+.3g} mV off their bias at the "
                                       f"reference hit ({1e6 * reference:.4g} us), so it is no settled reference")
    try:
        peak_time, height = measure.hit_peak(time, diff, reference, HIT_SPAN)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"reference hit: {error}") from None
    if not height > 0:
        raise measure.MeasurementError(f"the reference hit gives {1e3 * height:.4g} mV, no positive pulse")

    # Early hits against it, named by their time to 0.1 us, which is the deck's t0 within a sample. A hit
    # that gives no more than the band has no pulse, so it gets no peaking time.
    floor = args.gain_band / 100 * height
    figures, gains = [], []
    hit_us = [round(1e6 * start, 1) for start in early]
    for start, when in zip(early, hit_us):
        name = f"{when:g}".replace(".", "p")
        try:
            delay, peak = measure.hit_peak(time, diff, start, HIT_SPAN, floor)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"hit at {1e6 * start:.4g} us: {error}") from None
        gains.append(100 * peak / height)
        figures += [(f"gain_{name}us_pct", gains[-1]),
                    (f"gate_{name}us_mv", 1e3 * (measure.level_at(time, gate, start) - working))]
        if abs(peak) > floor:
            figures.append((f"peak_{name}us_ns", 1e9 * delay))
    outside = [index for index, gain in enumerate(gains) if abs(gain - 100) > args.gain_band]
    if outside and outside[-1] == len(early) - 1:
        raise measure.MeasurementError(f"the last early hit, at {1e6 * early[-1]:.4g} us, gives {gains[-1]:.4g}% "
                                       f"of the reference, so the gain is not seen to settle")
    settle = hit_us[outside[-1] + 1] if outside else hit_us[0]
    figures += [("reference_mv", 1e3 * height), ("reference_ns", 1e9 * peak_time), ("gain_settle_us", settle)]
    for name, value in figures:
        show(name, value)


# Each loop: record stem, whether the probe source's plus terminal faces the drive side, and whether the
# current probe sits on the loop input side. Every current probe runs from its node to vss.
LOOPS = {
    "preamp": [("loop_preamp", False, True)],
    "cmfb": [("loop_cmfb_xinta", True, False), ("loop_cmfb_xintb", True, False), ("loop_cmfb_xcanc", True, False)],
    "blr": [("loop_blr", True, False)],
}


def loops(args):
    for kind, probes in LOOPS.items():
        margins = []
        for stem, drive_is_plus, inject_at_input in probes:
            voltages = table(args.dir, f"{stem}_v.dat")
            currents = table(args.dir, f"{stem}_i.dat")
            gain = loop_gain.tian(measure.column(voltages, "vdrive"), measure.column(voltages, "vinput"),
                                  measure.column(currents, "iprobe"), -1, drive_is_plus, inject_at_input)
            margin = measure.phase_margin_deg(voltages["frequency"].real, gain)
            if len(probes) > 1:
                show(f"{stem.removeprefix('loop_')}_pm_deg", margin)
            margins.append(margin)
        show(f"{kind}_pm_deg", min(margins))


BENCHES = {"pulse": pulse, "residual": residual, "charge_sweep": charge_sweep, "noise": noise, "zin": zin,
           "psrr": psrr, "power": power, "startup": startup, "loops": loops, "powerup": powerup,
           "powerup_gain": powerup_gain}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weytail.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", type=quantity, default=20e-9, help="hit start")
    parser.add_argument("--charge", type=quantity, default=25e-15, help="hit charge")
    parser.add_argument("--settle", type=quantity, default=200e-9, help="power: start of the averaging window")
    parser.add_argument("--charges", type=float, nargs="+", default=CHARGES_FC, help="charge sweep: charges in fC")
    parser.add_argument("--records", nargs="+", default=["startup_fast.dat", "startup_slow.dat"])
    parser.add_argument("--tolerance", type=float, default=0.02)
    parser.add_argument("--floor", type=quantity, default=10e-3, help="startup: least working level across the core resistor")
    parser.add_argument("--band", type=quantity, default=1e-3,
                        help="powerup: half-width of the settling band; powerup_gain: gate offset at the reference")
    parser.add_argument("--hold", type=quantity, default=50e-6, help="powerup: least time inside the band at the end")
    parser.add_argument("--gain-band", type=float, default=1.0,
                        help="powerup_gain: half-width of the band around the reference hit's peak, in %%")
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](args)
    except measure.MeasurementError as error:
        print(f"weytail.post {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
