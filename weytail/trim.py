"""Trim search: the channel at 25 fC for each canceller code, the code with the least late-tail rms at the
canceller output once the slow high-passes' constant is taken out, and the channel output's residual and
peaking time at that code.

    python3 -m weytail.trim [--codes 0 1 ... 7]

Run by signoff as a command bench: the deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in
$SIGNOFF_DIR. Prints 'name = value' lines; exits non-zero when a simulation or a record fails.
"""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import command, measure

HIT_START = 20e-9
CHARGE = "25f"

DECK = """Weytail trim search at {charge}
.include {header}
.include {netlist}
.include {root}/design/channel.spice
.include {root}/benches/lib/fixtures.spice
.param code=4
Vsupply supply 0 {{vdd}}
Xhit near 0 straw_hit q={charge} t0={start}
Xbed near pad supply outp outn 0 testbed

.options method=gear reltol=1e-4
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
{runs}.endc
.end
"""

# The code is set by altering the trim drive sources rather than by reset, so that each operating point
# starts from the last code's solution instead of from zero. At ss, -40 C, 1.08 V with best-case passives
# the operating point at code 6 still does not converge (listed in signoff/pending).
RUN = """alter v.xbed.vtrim0 dc={bit0}
alter v.xbed.vtrim1 dc={bit1}
alter v.xbed.vtrim2 dc={bit2}
save v(outp) v(outn) v(xbed.xchan.canc_p) v(xbed.xchan.canc_n)
tran 20p 420n 0 50p
let vcanc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
let vout = v(outp) - v(outn)
wrdata trim_{code}.dat vcanc vout
"""


def runs(codes, vdd):
    return "".join(RUN.format(code=code, **{f"bit{bit}": vdd * (code >> bit & 1) for bit in range(3)})
                   for code in codes)


Search = namedtuple("Search", "rms code residual peak_time tail constant")


def search(folder, codes, start=HIT_START):
    """Late-tail rms for each code, the chosen code, and the figures at it, rms and constant in % of the peak."""
    windows = {}
    for code in codes:
        record = measure.read_table(Path(folder) / f"trim_{code}.dat")
        windows[code] = measure.late_window(record["time"], measure.column(record, "vcanc"), start)
    constant, _, _ = measure.tail_constant(windows)
    rms = {code: 100 * float(np.sqrt(np.mean((level - constant) ** 2))) / abs(height)
           for code, (_, level, height) in windows.items()}
    chosen = measure.best_code(rms)

    record = measure.read_table(Path(folder) / f"trim_{chosen}.dat")
    vout = measure.column(record, "vout")
    peak_time, _ = measure.peak(record["time"], vout, start)
    residual = abs(measure.residual_pct(record["time"], vout, start))
    return Search(rms, chosen, residual, peak_time, rms[chosen], 100 * constant / windows[chosen][2])


def simulate(folder, header, netlist, root, vdd, codes):
    """Run the channel at every code in folder and search; raise MeasurementError when ngspice fails."""
    record(folder, header, netlist, root, vdd, codes)
    return search(folder, codes)


def record(folder, header, netlist, root, vdd, codes):
    """Write trim_<code>.dat for every code in folder; raise MeasurementError when ngspice fails."""
    folder = Path(folder)
    deck = folder / "trim.sp"
    deck.write_text(DECK.format(charge=CHARGE, start=f"{HIT_START * 1e9:g}n", header=Path(header).resolve(),
                                netlist=Path(netlist).resolve(), root=Path(root).resolve(), runs=runs(codes, vdd)))
    _, failed = command.ngspice(folder, deck.name, "trim.log")
    if failed:
        raise measure.MeasurementError(f"ngspice failed: {failed[:3]}; see {folder / 'trim.log'}")


def main(argv=None):
    parser = command.parser("weytail.trim")
    parser.add_argument("--codes", type=int, nargs="+", default=list(range(8)))
    parser.add_argument("--root", default=Path(__file__).resolve().parents[1], help="the project's root")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="the corner's supply")
    args = parser.parse_args(argv)
    problem = command.missing_inputs(args)
    if args.vdd is None:
        problem = "needs SIGNOFF_VDD (or --vdd)"
    if problem:
        print(f"weytail.trim: {problem}", file=sys.stderr)
        return 2
    try:
        found = simulate(args.dir, args.header, args.netlist, args.root, float(args.vdd), args.codes)
    except measure.MeasurementError as error:
        print(f"weytail.trim: {error}", file=sys.stderr)
        return 1
    for code, value in sorted(found.rms.items()):
        print(f"rms_code{code}_pct = {value:.6g}")
    print(f"code = {found.code}")
    print(f"tail_pct = {found.tail:.6g}")
    print(f"constant_pct = {found.constant:.6g}")
    print(f"residual_pct = {found.residual:.6g}")
    print(f"peak_ns = {1e9 * found.peak_time:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
