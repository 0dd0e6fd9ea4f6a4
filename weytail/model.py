"""The channel's Verilog-A model against the transistor channel at 25 fC.

    python3 -m weytail.model [--code N]

The trim search runs on the transistor channel, the block benches give the model's parameters at the
searched code, OpenVAF compiles the model, and the model runs the same hit on the same ladder. Prints
'name = value' lines and exits non-zero when a simulation, a fit or a record fails.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import baseline, blocks, command, measure, trim

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "channel.va"
HIT_START = trim.HIT_START

DECK = """Weytail channel model, {title}
.include {root}/benches/lib/fixtures.spice
.model channel_model weytail_channel {parameters}
{stimulus}
Xstraw near 0 straw_ladder
Ccouple near in 4.7n
Xstraw_dummy near_dummy 0 straw_ladder
Ccouple_dummy near_dummy in_dummy 4.7n
Nchannel in in_dummy outp outn 0 channel_model

.options method=gear reltol=1e-4
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran {step}
let vout = v(outp) - v(outn)
wrdata {record} vout
.endc
.end
"""

HIT = "Xhit near 0 straw_hit q={charge} t0={start}"


def compile_model(folder, source=SOURCE):
    """OpenVAF's OSDI file of the model, in folder; raise MeasurementError when it does not build."""
    output = Path(folder).resolve() / "channel.osdi"
    output.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(source), "-o", str(output)], capture_output=True, text=True)
    (Path(folder) / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not output.is_file():
        raise measure.MeasurementError(f"openvaf failed on {source} (exit {done.returncode}); see openvaf.log")
    return output


def model_card(found):
    return " ".join(f"{name}={value:.8g}" for name, value in found.items())


def run_model(folder, osdi, found, stimulus, record, step, title, root=ROOT):
    """Simulate the model in folder and return its record; raise MeasurementError when ngspice fails."""
    folder = Path(folder)
    deck = folder / f"{Path(record).stem}.sp"
    deck.write_text(DECK.format(title=title, root=Path(root).resolve(), parameters=model_card(found),
                                stimulus=stimulus, osdi=osdi, step=step, record=record))
    _, failed = command.ngspice(folder, deck.name, f"{Path(record).stem}.log")
    if failed:
        raise measure.MeasurementError(f"ngspice failed on {deck.name}: {failed[:3]}")
    return measure.read_table(folder / record)


def pulse_figures(time, vout, start=HIT_START):
    """Peak height (V), peaking time (s), residual 100 ns after the peak (%) and undershoot depth (V)."""
    peak_time, height = measure.peak(time, vout, start)
    depth, _ = baseline.undershoot(time, vout, start)
    return {"peak": height, "peak_time": peak_time, "residual": measure.residual_pct(time, vout, start),
            "undershoot": -depth}


def peak_error_pct(model, transistors):
    if transistors <= 0:
        raise measure.MeasurementError("the transistor channel's pulse must be positive")
    return 100 * abs(model - transistors) / transistors


def compare(transistor_record, model_record, start=HIT_START):
    """Figures of both records and the model's record on the transistor record's time grid."""
    time = transistor_record["time"]
    vout = measure.column(transistor_record, "vout")
    model_time = model_record["time"]
    model_vout = measure.column(model_record, "vout")
    if model_time[0] > time[0] or model_time[-1] < time[-1]:
        raise measure.MeasurementError("the model's record does not span the transistor record")
    model_on_grid = np.interp(time, model_time, model_vout)
    return pulse_figures(time, vout, start), pulse_figures(model_time, model_vout, start), model_on_grid


def write_compare(path, time, transistors, model):
    np.savetxt(path, np.column_stack([time, transistors, model]), header="time transistor model", comments="",
               fmt="%.9e")


# MODEL BENCHES

def parser(prog):
    """Arguments of a bench that runs the model at the searched code."""
    parser = command.parser(prog)
    parser.add_argument("--code", type=int, choices=range(8),
                        help="run at this code and skip the transistor search (while designing)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="the corner's supply")
    return parser


def missing_inputs(args):
    problem = command.missing_inputs(args)
    if args.vdd is None:
        problem = problem or "needs SIGNOFF_VDD (or --vdd)"
    return problem


def fitted(args, transistors):
    """Code, parameters, fit errors and OSDI file of the model in the run folder.

    The code is the transistor channel's trim search unless --code gives one; with transistors set, the
    channel's record at that code is written in either case.
    """
    folder = Path(args.dir)
    if args.code is None:
        code = trim.simulate(folder, args.header, args.netlist, ROOT, float(args.vdd), range(8)).code
    else:
        code = args.code
        if transistors:
            trim.record(folder, args.header, args.netlist, ROOT, float(args.vdd), [code])
    found, errors = blocks.measure_blocks(folder, args.header, args.netlist, code)
    return code, found, errors, compile_model(folder)


def main(argv=None):
    args = parser("weytail.model").parse_args(argv)
    problem = missing_inputs(args)
    if problem:
        print(f"weytail.model: {problem}", file=sys.stderr)
        return 2
    folder = Path(args.dir)
    try:
        found_code, found, errors, osdi = fitted(args, transistors=True)
        transistors = measure.read_table(folder / f"trim_{found_code}.dat")
        stimulus = HIT.format(charge=trim.CHARGE, start=f"{HIT_START * 1e9:g}n")
        model = run_model(folder, osdi, found, stimulus, "model_25fc.dat", "20p 420n 0 50p", "25 fC hit")
        measured, modelled, on_grid = compare(transistors, model)
        error = peak_error_pct(modelled["peak"], measured["peak"])

        # Inside the restorer's zone the undershoot is a fraction of the peak, above it a depth.
        edges = {}
        for charge in ("2f", "60f"):
            stimulus = HIT.format(charge=charge, start=f"{HIT_START * 1e9:g}n")
            record = run_model(folder, osdi, found, stimulus, f"model_{charge}c.dat", "20p 420n 0 50p",
                               f"{charge}C hit")
            edges[charge] = pulse_figures(record["time"], measure.column(record, "vout"))
    except (blocks.FitError, measure.MeasurementError) as failure:
        print(f"weytail.model: {failure}", file=sys.stderr)
        return 1
    write_compare(folder / "model_compare.dat", transistors["time"], measure.column(transistors, "vout"), on_grid)

    print("\n".join(blocks.figures(found, errors)))
    print(f"code = {found_code}")
    print(f"peak_error_pct = {error:.6g}")
    for name, scale, unit in (("peak", 1e3, "mv"), ("peak_time", 1e9, "ns"), ("residual", 1, "pct"),
                              ("undershoot", 1e3, "mv")):
        label = "peak" if name == "peak_time" else name
        print(f"{label}_{unit} = {modelled[name] * scale:.6g}")
        print(f"transistor_{label}_{unit} = {measured[name] * scale:.6g}")
    print(f"undershoot_2_pct = {100 * edges['2f']['undershoot'] / edges['2f']['peak']:.6g}")
    print(f"undershoot_60_mv = {1e3 * edges['60f']['undershoot']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
