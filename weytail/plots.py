"""Plots of channel records.

    python3 -m weytail.plots pulse RECORD.dat OUT.png [--title TEXT]
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402


def pulse(record_path, out, title):
    record = measure.read_table(record_path)
    time = record["time"]
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for name in [name for name in record if name != "time"]:
        axes.plot(1e9 * time, 1e3 * record[name], label=name)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weytail.plots")
    parser.add_argument("kind", choices=["pulse"])
    parser.add_argument("record")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        pulse(args.record, args.out, args.title)
    except measure.MeasurementError as error:
        print(f"weytail.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
