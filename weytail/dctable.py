"""Operating point of the whole channel: every channel net's level and every MOS device's V_DS - V_DSsat.

    python3 -m weytail.dctable [--csv dc_table.csv]

Run by signoff as a command bench (the deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and runs in
$SIGNOFF_DIR). Prints the least margin as a figure and writes one row a device to the CSV file.
"""

import csv
import re
import sys
from pathlib import Path

from . import command, netlist

ROOT = Path(__file__).resolve().parents[1]
INSTANCE = re.compile(r"^(x\S+)\s+(.*\S)\s*$", re.IGNORECASE)


def instances(root=ROOT):
    """(instance, cell, connected nets) of the channel's blocks, wire loads left out."""
    found = []
    for line in (root / "design" / "channel.spice").read_text().splitlines():
        match = INSTANCE.match(line)
        if match and "cparasitic" not in line:
            words = match[2].split()
            found.append((match[1].lower(), words[-1], [word.lower() for word in words[:-1]]))
    return found


def devices(text, root=ROOT):
    """(instance path, model) of every MOS device in the channel, from the netlist that is simulated.

    The cells come from signoff's netlist rather than from design/, because a drawn cell is simulated
    as its extraction, whose devices are renumbered.
    """
    cells = {}
    for cell, lines in netlist.cells(text).items():
        models = [(words[0].lower(), netlist.nodes_and_rest(words)[1][0].lower()) for words in lines
                  if words[0][0].lower() in "xm"]
        cells[cell.lower()] = [(name, model) for name, model in models if model in ("sg13_lv_nmos", "sg13_lv_pmos")]
    found = []
    for instance, cell, _ in instances(root):
        if cell.lower() not in cells:
            raise ValueError(f"the netlist has no cell {cell}")
        found += [(f"{instance}.{name}", model) for name, model in cells[cell.lower()]]
    return found


# The channel's own pins are nets of the test bed, so they are read by the bed's names.
PINS = {"in": "xbed.in", "in_dummy": "xbed.in_dummy", "outp": "outp", "outn": "outn"}
SKIPPED = {"vdd", "vss", "0", "trim0", "trim1", "trim2"}


def nets(root=ROOT):
    """(name, ngspice node) of the channel's top-level nets."""
    names = {net for _, _, connected in instances(root) for net in connected}
    return [(name, PINS.get(name, f"xbed.xchan.{name}")) for name in sorted(names - SKIPPED)]


def deck(header, netlist, found, net_names, root=ROOT):
    lines = ["Weytail operating point and margins", f".include {header}", f".include {netlist}",
             f".include {root}/design/channel.spice", f".include {root}/benches/lib/fixtures.spice",
             ".param code=4", "Vsupply supply 0 {vdd}", "Xbed near pad supply outp outn 0 testbed",
             ".control", "optran 1 1 1 0 1n 0", "op"]
    for net, node in net_names:
        lines.append(f'echo "net {net} $&v({node})"')
    for path, model in found:
        device = f"@n.xbed.xchan.{path}.n{model}"
        lines.append(f"let margin = abs({device}[vds]) - abs({device}[vdss])")
        lines.append(f'echo "device {path} $&margin"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    levels, margins = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("net", "device"):
            (levels if words[0] == "net" else margins)[words[1]] = float(words[2])
    return levels, margins


def main(argv=None):
    parser = command.parser("weytail.dctable")
    parser.add_argument("--csv", default="dc_table.csv")
    args = parser.parse_args(argv)
    if problem := command.missing_inputs(args):
        print(f"weytail.dctable: {problem}", file=sys.stderr)
        return 2
    folder = Path(args.dir)
    try:
        found, net_names = devices(Path(args.netlist).read_text()), nets()
    except (OSError, ValueError) as error:
        print(f"weytail.dctable: {error}", file=sys.stderr)
        return 1
    (folder / "dc.sp").write_text(deck(Path(args.header).resolve(), Path(args.netlist).resolve(), found, net_names))
    lines, failed = command.ngspice(folder, "dc.sp", "dc.log")
    levels, margins = parse("\n".join(lines))
    if failed or len(margins) != len(found) or len(levels) != len(net_names):
        print(f"weytail.dctable: operating point failed or incomplete ({len(margins)} of {len(found)} devices, "
              f"{len(levels)} of {len(net_names)} nets): {failed[:3]}; see {folder / 'dc.log'}", file=sys.stderr)
        return 1
    with open(folder / args.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "name", "value_v"])
        writer.writerows(["net", name, f"{value:.4f}"] for name, value in sorted(levels.items()))
        writer.writerows(["device", name, f"{value:.4f}"] for name, value in sorted(margins.items(), key=lambda item: item[1]))
    worst = min(margins, key=margins.get)
    print(f"# least margin: {worst}")
    print(f"min_margin_mv = {1000 * margins[worst]:.4g}")
    print(f"devices_under_100mv = {sum(value < 0.1 for value in margins.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
