"""Plots of channel records.

    python3 -m weytail.plots OUT.png LABEL=RECORD.dat [LABEL=RECORD.dat ...] [--title TEXT] [--column vout]
"""

import argparse
import sys
from dataclasses import dataclass, field

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from . import measure  # noqa: E402

CORNER_COLOURS = {"typ": "black", "slow": "tab:blue", "fast": "tab:red"}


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


# DATASHEET PANELS

@dataclass
class Panel:
    title: str
    xlabel: str
    ylabel: str
    lines: list = field(default_factory=list)  # (x, y, matplotlib keywords)
    levels: list = field(default_factory=list)  # (y, label) of a limit
    band: tuple = None  # x span that a row judges
    xlog: bool = False
    ylog: bool = False
    xticks: list = None  # plain labels where a log axis holds few points
    legend: object = "best"  # a location name, or the lower left corner in axes fractions


def colour(corner):
    return CORNER_COLOURS.get(corner, "tab:gray")


def draw(out, panels, footer, size=(8, 4.6)):
    """Panels side by side above the runs' footer lines, written as a palette PNG of at most 800 by 500 pixels."""
    figure, axes = plt.subplots(1, len(panels), figsize=size, dpi=100, squeeze=False)
    for panel, axis in zip(panels, axes[0]):
        for x, y, style in panel.lines:
            axis.plot(x, y, **style)
        for level, label in panel.levels:
            axis.axhline(level, color="tab:orange", linestyle="--", linewidth=1, label=label)
        if panel.band:
            axis.axvspan(*panel.band, color="0.92", zorder=0)
        if panel.xlog:
            axis.set_xscale("log")
        if panel.ylog:
            axis.set_yscale("log")
        if panel.xticks:
            axis.set_xticks(panel.xticks, [f"{tick:g}" for tick in panel.xticks])
            axis.minorticks_off()
        axis.set_title(panel.title, fontsize=10)
        axis.set_xlabel(panel.xlabel)
        axis.set_ylabel(panel.ylabel)
        axis.grid(True, alpha=0.3)
        if any("label" in style for *_, style in panel.lines) or panel.levels:
            axis.legend(fontsize=8, loc=panel.legend)
    lines = [footer] if isinstance(footer, str) else list(footer)
    figure.text(0.01, 0.012, "\n".join(lines), fontsize=7, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, 0.005 + 0.03 * len(lines) * 4.6 / size[1], 1, 1))
    figure.savefig(out)
    plt.close(figure)

    # Matplotlib writes full colour; a 256-colour palette makes the file several times smaller.
    with Image.open(out) as image:
        small = image.convert("RGB").quantize(colors=256)
    small.save(out, optimize=True)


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
