"""Plots of channel records.

    python3 -m weytail.plots OUT.png LABEL=RECORD.dat [LABEL=RECORD.dat ...] [--title TEXT] [--column vout]
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402


def pulses(records, out, title, column):
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for label, path in records:
        record = measure.read_table(path)
        axes.plot(1e9 * record["time"], 1e3 * measure.column(record, column, path), label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weytail.plots")
    parser.add_argument("out")
    parser.add_argument("records", nargs="+", help="LABEL=PATH")
    parser.add_argument("--title", default="")
    parser.add_argument("--column", default="vout")
    args = parser.parse_args(argv)
    try:
        records = [tuple(item.split("=", 1)) for item in args.records]
        if any(len(record) != 2 for record in records):
            raise measure.MeasurementError("records are given as LABEL=PATH")
        pulses(records, args.out, args.title, args.column)
    except measure.MeasurementError as error:
        print(f"weytail.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
