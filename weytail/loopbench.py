"""Loop gains of the channel by Tian's method, on a copy of the product netlist that carries the probes.

    python3 -m weytail.loopbench

Run by signoff as a command bench in $SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import argparse
import sys
from pathlib import Path

from . import command, measure, post, probes

DECK = """Weytail loop gains by Tian's method: preamp shunt feedback, CMFB loops, baseline restorer
.include {header}
.include probed.spice
.include {root}/design/channel.spice
.include {root}/benches/lib/fixtures.spice
.include {root}/benches/lib/loop_runs.spice
.end
"""


def main(argv=None):
    parser = command.parser("weytail.loopbench")
    parser.add_argument("--root", default=Path(__file__).resolve().parents[1], help="the project's root")
    args = parser.parse_args(argv)
    problem = command.missing_inputs(args)
    if problem:
        print(f"weytail.loopbench: {problem}", file=sys.stderr)
        return 2
    folder = Path(args.dir)
    try:
        probed = probes.insert(Path(args.netlist).read_text())
    except (OSError, probes.ProbeError) as error:
        print(f"weytail.loopbench: {error}", file=sys.stderr)
        return 1
    (folder / "probed.spice").write_text(probed)
    deck = folder / "loops.sp"
    deck.write_text(DECK.format(header=Path(args.header).resolve(), root=Path(args.root).resolve()))
    _, failed = command.ngspice(folder, deck.name, "loops.log")
    if failed:
        print(f"weytail.loopbench: ngspice failed: {failed[:3]}; see {folder / 'loops.log'}", file=sys.stderr)
        return 1
    try:
        post.loops(argparse.Namespace(dir=folder))
    except measure.MeasurementError as error:
        print(f"weytail.loopbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
