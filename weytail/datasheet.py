import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import blocks, logscan, measure, plots
from .post import CHARGES_FC

POWERUP_CORNERS = ("typ", "slow")
HIT_GAIN = re.compile(r"gain_([0-9p]+)us_pct")

# Benches whose figures come from the model, and what each compares it with.
MODEL_BENCHES = {"model": "model against the {netlist}", "rate": "model"}
FIT_BLOCKS = ("rin", "preamp", "integrator_a", "integrator_b", "canceller", "restorer", "loop")

CHANNEL_CONFIG = "signoff/weytail.toml"
CORE_CONFIG = "signoff/weytail_canceller.toml"
RECORDS_CONFIG = "benches/records.toml"
LAYOUT_PICTURE = "doc/plots/canceller_layout.png"
HIT_START = 20e-9
CODES = range(8)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*")
WHERE = re.compile(r"(\w+)(?: sample (\d+))?")
SAMPLE_FOLDER = re.compile(r"(\w+)_sample_(\d+)")


class DatasheetError(measure.MeasurementError):
    """An input of the datasheet that is missing, incomplete or unreadable."""


# RUNS

@dataclass
class Run:
    command: str
    finished: datetime
    folder: Path
    benches: Path  # holds a folder for each bench, and in it one for each corner and sample
    verdict: str = ""

    def names(self):
        return f"`{self.command}` (finished {self.finished:%Y-%m-%d %H:%M} UTC)"

    def footer(self, source):
        return f"{source}  |  {self.command}  |  finished {self.finished:%Y-%m-%d %H:%M} UTC"


def file_time(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc)


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None


def signoff_run(signoff_dir, config):
    """The last `signoff run` of a configuration, from its report."""
    name = Path(config).stem
    folder = Path(signoff_dir) / name
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path}: no such file; run `signoff run {config}`")
    report = read_json(report_path)
    if not isinstance(report, dict) or "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{report_path}: not a signoff report")
    if report.get("name") != name:
        raise DatasheetError(f"{report_path}: reports {report.get('name')!r}, not {name}")
    if report["verdict"] not in ("PASS", "OPEN", "FAIL") or report.get("not_run"):
        raise DatasheetError(f"{report_path}: a partial run ({report['verdict']}, not run: "
                             f"{', '.join(report.get('not_run') or []) or 'none'}); run `signoff run {config}` in full")
    command = f"signoff run {config}" + (" --release" if report.get("release") else "")
    return Run(command, file_time(report_path), folder, folder / "spec", report["verdict"]), report


def records_run(records_dir, bench):
    """A records run of make datasheet-records, from the printout that starts with its command."""
    printout = Path(records_dir) / f"{bench}.txt"
    if not printout.is_file():
        raise DatasheetError(f"{printout}: no such file; run make datasheet-records")
    lines = [line for line in printout.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith(f"signoff sim {RECORDS_CONFIG} {bench} "):
        raise DatasheetError(f"{printout}: does not start with the signoff sim command of bench {bench}")
    if lines[-1] != "exit status 0":
        raise DatasheetError(f"{printout}: the records run failed ({lines[-1]}); see that file")
    folder = Path(records_dir) / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder; run make datasheet-records")
    return Run(lines[0], file_time(printout), folder, Path(records_dir))


def cells(folder):
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path.read_text(errors="replace").splitlines()


def source(folder):
    """What a run folder simulated: the extracted core, or the schematic alone."""
    comments = [line for line in cells(folder) if line.startswith("* ")]
    if not comments:
        raise DatasheetError(f"{folder / 'cells.spice'}: names no cells")
    return "extracted core" if any("extracted" in line for line in comments) else "schematic"


def same_cells(folder, reference):
    """Fails unless a records folder simulated the very cells of a sign-off folder."""
    if cells(folder)[1:] != cells(reference)[1:]:
        raise DatasheetError(f"{folder}: simulated other cells than {reference}; rerun make datasheet-records")


def clean_logs(folder):
    found, _, count = logscan.hazards(folder)
    if count == 0:
        raise DatasheetError(f"{folder}: no ngspice log")
    if found:
        path, line = found[0]
        raise DatasheetError(f"{path}: {line} ({len(found)} hazards under {folder})")


# SPECIFICATION

@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float
    high: float
    corners: list
    samples: int
    stretch: bool

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)}"
        return f"at least {number(self.low)}" if self.low is not None else f"at most {number(self.high)}"


def read_toml(root, config):
    """Corners and rows of a configuration file, those of its includes first."""
    path = Path(root) / config
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None
    include = data.get("include", [])
    corners, rows = [], []
    for name in [include] if isinstance(include, str) else include:
        more_corners, more_rows = read_toml(root, name)
        corners += more_corners
        rows += more_rows
    return corners + [corner["name"] for corner in data.get("corner", [])], rows + data.get("spec", [])


def configuration(root, config):
    """Corner names and rows of a configuration."""
    corners, rows = read_toml(root, config)
    if not corners:
        raise DatasheetError(f"{config}: no corner")
    parsed = []
    for row in rows:
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{config}: row {row['name']} has no limit")
        samples = int(row.get("samples", 0))

        # A row with samples and no corners runs at the typical corner only.
        named = row.get("corners") or (corners[:1] if samples else corners)
        parsed.append(Row(row["name"], row["figure"], row.get("about", row["name"]), row.get("unit", ""),
                          row.get("min"), row.get("max"), list(named), samples, bool(row.get("stretch"))))
    return corners, parsed


def read_values(path):
    """Figures of spec/values.csv as row -> list of (corner, sample or None, value)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number_}: {len(line)} fields")
        row, where, value = line[:3]
        match = WHERE.fullmatch(where)
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not match or not math.isfinite(figure):
            raise DatasheetError(f"{path}:{number_}: cannot read {','.join(line)}")
        sample = int(match[2]) if match[2] else None
        values.setdefault(row, []).append((match[1], sample, figure))
    return values


def margin(value, low, high):
    """Distance from the nearer limit, negative outside."""
    return min(([value - low] if low is not None else []) + ([high - value] if high is not None else []))


def corner_figures(row, values, where):
    """Each named corner's figure, the worst sample's where the row has samples, as corner -> (value, sample)."""
    entries = values.get(row.name)
    if not entries:
        raise DatasheetError(f"{where}: no figure for row {row.name}")
    figures = {}
    for corner in row.corners:
        at_corner = [(sample, value) for name, sample, value in entries if name == corner]
        if row.samples:
            numbers = sorted(sample for sample, _ in at_corner if sample is not None)
            if numbers != list(range(1, row.samples + 1)) or len(numbers) != len(at_corner):
                raise DatasheetError(f"{where}: row {row.name} at {corner} has samples {numbers}, "
                                     f"not 1 to {row.samples}")
            sample, value = min(at_corner, key=lambda item: margin(item[1], row.low, row.high))
            figures[corner] = (value, sample)
        elif len(at_corner) == 1 and at_corner[0][0] is None:
            figures[corner] = (at_corner[0][1], None)
        else:
            raise DatasheetError(f"{where}: row {row.name} has {len(at_corner)} figures at {corner}, not one")
    return figures


def read_table_md(path):
    """Status of each row of spec/table.md, keyed by the row's about text."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]

    def cells_of(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: not a table line: {line[:60]}")
        return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]

    if len(lines) < 2 or cells_of(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: not a signoff table")
    status = {}
    for line in lines[2:]:
        row = cells_of(line)
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: {len(row)} columns in: {line[:60]}")
        status[row[0]] = row[-1]
    return status


def spec_table(run, report, corners, rows):
    """Table lines of a run's rows: the row, its limit and unit, one cell per corner, the netlist and the status."""
    values = read_values(run.benches / "values.csv")
    status = read_table_md(run.benches / "table.md")
    pending = pending_rows(report)
    where = f"`{run.command}` ({run.benches / 'values.csv'})"
    lines, errors = [], []
    for row in rows:
        if row.about not in status:
            errors.append(f"{run.benches / 'table.md'}: no status for row {row.name}")
            continue
        if row.name not in values:
            errors.append(f"{where}: no figure for row {row.name} (signoff: {status[row.about]})")
            continue
        figures = corner_figures(row, values, where)
        bench = run.benches / row.figure.split(".")[0]
        netlist = source(bench_folder(run, bench.name, row.corners[0])) if bench.is_dir() else "layout"
        if bench.name in MODEL_BENCHES:
            netlist = MODEL_BENCHES[bench.name].format(netlist=netlist)
        cells_ = []
        for corner in corners:
            if corner in figures:
                value, sample = figures[corner]
                cells_.append(number(value) + (f" (sample {sample})" if sample else ""))
            else:
                cells_.append("")
        state = status[row.about] + (", pending" if row.name in pending else "")
        lines.append([row.about.replace("|", "\\|"), row.limit(), row.unit, *cells_, netlist, state])
    if errors:
        raise DatasheetError("\n".join(errors))
    return lines


def pending_rows(report):
    return {item["name"] for item in report["checks"].get("spec", {}).get("items", []) if item.get("pending")}


# PRINTED FIGURES AND RECORDS

def printed(folder, log):
    """The 'name = value' lines that a bench's script printed in its run folder."""
    path = Path(folder) / log
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if match:
            value = float(match[2])
            if figures.get(match[1], value) != value:
                raise DatasheetError(f"{path}: {match[1]} printed twice with different values")
            figures[match[1]] = value
    return figures


def figure(figures, name, folder, log):
    if name not in figures:
        raise DatasheetError(f"{Path(folder) / log}: prints no {name}")
    return figures[name]


def sweep_figures(folder):
    """The charge sweep's printed figures at one corner, each a list in the order of CHARGES_FC."""
    printout = printed(folder, "post.log")
    figures = {}
    for name in ("rcanc_pct", "rout_pct", "undershoot_mv", "undershoot_pct"):
        stem, unit = name.rsplit("_", 1)
        figures[name] = [figure(printout, f"{stem}_{charge:g}_{unit}", folder, "post.log") for charge in CHARGES_FC]
    for charge in CHARGES_FC:
        if not (Path(folder) / f"charge_{charge:g}.dat").is_file():
            raise DatasheetError(f"{folder}: no record charge_{charge:g}.dat")
    return figures


def bench_folder(run, bench, corner, sample=None):
    folder = run.benches / bench / (f"{corner}_sample_{sample}" if sample else corner)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder; the {bench} bench did not run at {corner}"
                             f"{f' sample {sample}' if sample else ''} in `{run.command}`")
    return folder


def sample_numbers(folder, corner):
    """Sample numbers of a bench's folders at a corner, which must run from 1 without a gap."""
    numbers = sorted(int(match[2]) for path in Path(folder).iterdir()
                     if (match := SAMPLE_FOLDER.fullmatch(path.name)) and match[1] == corner)
    if not numbers or numbers != list(range(1, len(numbers) + 1)):
        raise DatasheetError(f"{folder}: samples at {corner} are {numbers or 'none'}")
    return numbers


def record(folder, name, *columns):
    path = Path(folder) / name
    table = measure.read_table(path)
    scale = next(iter(table))
    return [table[scale].real] + [measure.column(table, column, path).real for column in columns]


# FORMATTING

def number(value, digits=4):
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:.{digits}g}"
    return text.replace("e+0", "e").replace("e-0", "e-")


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def image(name, title, caption):
    return f"![{title}](plots/{name})\n\n*{caption}*"


# SECTIONS

class Sheet:
    def __init__(self, root, signoff_dir, records_dir, plots_dir):
        self.root = Path(root)
        self.signoff_dir = Path(signoff_dir)
        self.records_dir = Path(records_dir)
        self.plots_dir = Path(plots_dir)
        self._runs = {}

    def run(self, key):
        if key not in self._runs:
            if key in (CHANNEL_CONFIG, CORE_CONFIG):
                run = signoff_run(self.signoff_dir, key)
            else:
                run = (records_run(self.records_dir, key), None)
            clean_logs(run[0].folder)
            self._runs[key] = run
        return self._runs[key]

    def channel(self):
        return self.run(CHANNEL_CONFIG)[0]

    def corners(self):
        return configuration(self.root, CHANNEL_CONFIG)[0]

    def draw(self, name, panels, footer, size=(8, 4.6)):
        plots.draw(self.plots_dir / name, panels, footer, size)

    # DESIGN AND PORTS

    def design(self):
        core, report = self.run(CORE_CONFIG)
        area = report.get("figures", {}).get("canceller.area_um2")
        if area is None:
            raise DatasheetError(f"{core.folder / 'report.json'}: no canceller.area_um2")
        return f"""## Design

Weytail is a one-channel front end for straw tubes on IHP SG13G2, built from sg13_lv MOS devices at 1.2 V.
The anode current enters through an external 4.7 nF capacitor into a shunt-feedback preamp, and a second
preamp on a dummy straw makes the chain differential. The preamps, two integrators, the canceller and a
baseline restorer shape the pulse with five 2.15 ns poles and the 13.2, 163, 1.15 and 58.82 ns pole-zero
set that cancels the straw's ion tail, and the restorer, with a gain of 3, drives the differential output
to a discriminator. The canceller's 163 ns zero and 58.82 ns pole are made of rhigh and cap_cmim, and a
static 3-bit trim scales both of its resistors. A constant-gm bias generator with a start-up circuit feeds
every block with 10 uA. The canceller is drawn ({area:,.0f} um2), and the channel benches below simulate
its extraction (capacitance only) inside a channel whose other blocks are schematics with estimated wire
loads. The specification's table names the netlist of each row.

## Ports

{markdown_table(["Port", "Direction", "Description"], [
            ["vdd, vss", "supply", "1.2 V, 1.08 to 1.32 V"],
            ["in", "analog input", "anode, through the external 4.7 nF"],
            ["in_dummy", "analog input", "dummy half, terminated like in"],
            ["trim0, trim1, trim2", "digital input", "canceller code k, R = R0 (0.8 + 0.0571 k); code 4 is untrimmed"],
            ["outp, outn", "analog output", "outp above outn for a hit, common mode about 0.5 V"]])}
"""

    def runs(self):
        rows = []
        for key, what in ((CHANNEL_CONFIG, "every row of the specification"),
                          (CORE_CONFIG, "the drawn canceller: DRC, LVS, extraction and the residual spread"),
                          ("charge_sweep", "residual and undershoot from 2 to 60 fC, code 4"),
                          ("zin", "input impedance with mismatch"),
                          ("powerup", "settling and gain after a supply ramp, typ and slow")):
            run = self.run(key)[0]
            rows.append([f"`{run.command}`", f"{run.finished:%Y-%m-%d %H:%M}", run.verdict or "not a sign-off", what])
        return f"""## Runs

Every figure and table below names the run that made it. The sign-off runs are the last ones left under
build/signoff/, and the records are those that `make datasheet-records` and `make powerup` keep under
build/records/. The
crossings of the specification's ranges (`make crossings`) and the block benches are not part of this
datasheet.

{markdown_table(["Command", "Finished (UTC)", "Verdict", "Content"], rows)}
"""

    def corner_table(self):
        run = self.channel()
        rows = []
        for corner in self.corners():
            deck = bench_folder(run, "pulse", corner) / "run.sp"
            if not deck.is_file():
                raise DatasheetError(f"{deck}: no such file")
            text = deck.read_text(errors="replace")
            header = re.search(r"^\* run at (\w+), ([-0-9.]+) V, ([-0-9.]+) C(,.*)?$", text, re.MULTILINE)
            resistor = re.search(r"cornerRES\.lib res_(\w+)", text)
            capacitor = re.search(r"cornerCAP\.lib cap_(\w+)", text)
            if not (header and resistor and capacitor):
                raise DatasheetError(f"{deck}: names no process, supply, temperature or passive corner")
            rows.append([corner, header[1], f"{header[2]} V", f"{header[3]} C", resistor[1], capacitor[1]])
        return f"""## Corners

From the pulse bench's decks in {run.names()}.

{markdown_table(["Corner", "MOS", "vdd", "Temperature", "Resistors", "Capacitors"], rows)}
"""

    # SPECIFICATION

    def specification(self):
        parts = ["## Specification\n",
                 "Each cell is the row's figure at that corner, and with mismatch the worst of the corner's samples, "
                 "whose number is given in parentheses. A corner that a row does not name is left blank. The "
                 "netlist is what the row's bench simulated, either the extracted core (the canceller's "
                 "extraction in a channel of schematics) or schematics alone. The status is signoff's own, which "
                 "reads a row as met or missed on the schematic wherever a block other than the canceller is a "
                 "schematic. Stretch rows gate nothing.\n"]
        errors = []
        for config, title in ((CHANNEL_CONFIG, "Channel"), (CORE_CONFIG, "Drawn canceller")):
            run, report = self.run(config)
            corners, rows = configuration(self.root, config)
            try:
                lines = spec_table(run, report, corners, rows)
            except DatasheetError as error:
                errors.append(str(error))
                continue
            parts.append(f"### {title}\n\nFrom {run.names()}.\n\n"
                         + markdown_table(["Row", "Limit", "Unit", *corners, "Netlist", "Status"], lines) + "\n")
        if errors:
            raise DatasheetError("\n".join(errors))
        return "\n".join(parts)

    # PULSE

    def pulse(self):
        run = self.channel()
        lines, rows = [], []
        for corner in self.corners():
            folder = bench_folder(run, "pulse", corner)
            time, vout = record(folder, "pulse.dat", "vout")
            figures = printed(folder, "post.log")
            lines.append((1e9 * time, 1e3 * vout, {"color": plots.colour(corner), "label": corner}))
            rows.append([corner] + [number(figure(figures, name, folder, "post.log"), 4)
                                    for name in ("peak_mv", "peak_ns", "gain_mv_fc", "residual_pct")])
        label = source(folder)
        self.draw("datasheet_pulse.png", [plots.Panel("25 fC hit, trim code 4", "time (ns)", "outp - outn (mV)",
                                                      lines)], run.footer(label))
        return f"""## Pulse

The channel's differential output for a 25 fC hit at the straw's near end, 20 ns into the record, with
the trim at code 4. The peaking time is counted from the hit, and the residual is the output 100 ns after
its peak, less the level before the hit, in % of the peak.

{image("datasheet_pulse.png", "25 fC hit", f"25 fC hit at each corner, {label}, pulse bench of {run.names()}.")}

{markdown_table(["Corner", "Peak (mV)", "Peaking time (ns)", "Gain (mV/fC)", "Residual (%)"], rows)}

*Pulse figures, {label}, printed by the pulse bench of {run.names()}.*
"""

    # CHARGE

    def charge(self):
        sweep = self.run("charge_sweep")[0]
        channel = self.channel()
        figures, bench = {}, {}
        for corner in self.corners():
            folder = bench_folder(sweep, "charge_sweep", corner)
            same_cells(folder, bench_folder(channel, "residual", corner))
            figures[corner] = sweep_figures(folder)
            residual = bench_folder(channel, "residual", corner)
            signed_off = printed(residual, "post.log")
            bench[corner] = [figure(signed_off, name, residual, "post.log") for name in ("r2_pct", "r60_pct")]
        label = source(folder)

        charges = np.array(CHARGES_FC, dtype=float)
        canceller, output, depth, share = [], [], [], []
        for corner, values in figures.items():
            style = {"color": plots.colour(corner), "marker": "o", "markersize": 3}
            canceller.append((charges, values["rcanc_pct"], {**style, "label": corner}))
            canceller.append(([2, 60], bench[corner], {"color": plots.colour(corner), "marker": "s",
                                                       "markerfacecolor": "none", "linestyle": "none",
                                                       "markersize": 8}))
            output.append((charges, values["rout_pct"], {**style, "label": corner}))
            depth.append((charges, values["undershoot_mv"], {**style, "label": corner}))
            share.append((charges, values["undershoot_pct"], {**style, "label": corner}))
        footer = sweep.footer(label)
        self.draw("datasheet_residual.png",
                  [plots.Panel("canceller output", "hit charge (fC)", "residual 100 ns after the peak (% of peak)",
                               canceller, xlog=True, xticks=list(CHARGES_FC), legend=(0.4, 0.15)),
                   plots.Panel("channel output", "hit charge (fC)", "residual 100 ns after the peak (% of peak)",
                               output, xlog=True, xticks=list(CHARGES_FC))],
                  [footer, f"squares: {channel.footer(source(bench_folder(channel, 'residual', corner)))}"])
        self.draw("datasheet_undershoot.png",
                  [plots.Panel("depth", "hit charge (fC)", "undershoot (mV)", depth, xlog=True,
                               xticks=list(CHARGES_FC)),
                   plots.Panel("share of the peak", "hit charge (fC)", "undershoot (% of peak)", share, xlog=True,
                               xticks=list(CHARGES_FC))],
                  footer)

        corners = list(figures)
        rows = []
        for index, charge in enumerate(CHARGES_FC):
            rows.append([number(charge)]
                        + [number(figures[corner]["rcanc_pct"][index], 3) for corner in corners]
                        + [number(figures[corner]["rout_pct"][index], 3) for corner in corners]
                        + [number(figures[corner]["undershoot_mv"][index], 3) for corner in corners])
        header = (["Charge (fC)"] + [f"Canceller, {corner} (%)" for corner in corners]
                  + [f"Output, {corner} (%)" for corner in corners]
                  + [f"Undershoot, {corner} (mV)" for corner in corners])
        return f"""## Residual and undershoot against charge

The channel at code 4 for hits from 2 to 60 fC, every charge on one step grid. The residual is the level
100 ns after the peak, less the level before the hit, in % of the peak, at the canceller output and at the
channel output. The undershoot is the deepest level after the peak at the channel output, below the level
before the hit. The open squares are the residual bench of the sign-off run at 2 and 60 fC, which runs
the same deck settings.

{image("datasheet_residual.png", "Residual against charge", f"Residual against charge, {label}, from {sweep.names()}, squares from {channel.names()}.")}

{image("datasheet_undershoot.png", "Undershoot against charge", f"Undershoot against charge, {label}, from {sweep.names()}.")}

{markdown_table(header, rows)}

*Figures against charge, {label}, printed by {sweep.names()}.*
"""

    # SMALL SIGNAL

    def small_signal(self):
        channel = self.channel()
        zin_run = self.run("zin")[0]
        rows_ = {row.name: row for row in configuration(self.root, CHANNEL_CONFIG)[1]}
        if not {"zin_low", "zin_high", "psrr"} <= set(rows_):
            raise DatasheetError(f"{CHANNEL_CONFIG}: no row zin_low, zin_high or psrr")
        psrr_row = rows_["psrr"]
        impedance, rejection, rows = [], [], []
        counts = {}
        for corner in self.corners():
            colour = plots.colour(corner)
            nominal = bench_folder(channel, "zin", corner)
            frequency, magnitude = record(nominal, "zin.dat", "zmag")
            impedance.append((frequency, magnitude, {"color": colour, "linewidth": 1.8, "label": corner}))
            zin = printed(nominal, "post.log")
            counts[corner] = numbers = sample_numbers(zin_run.folder, corner)
            least, greatest = [], []
            for sample in numbers:
                folder = bench_folder(zin_run, "zin", corner, sample)
                same_cells(folder, nominal)
                frequency, magnitude = record(folder, "zin.dat", "zmag")
                impedance.append((frequency, magnitude, {"color": colour, "linewidth": 0.5, "alpha": 0.6}))
                figures = printed(folder, "post.log")
                least.append(figure(figures, "min_ohm", folder, "post.log"))
                greatest.append(figure(figures, "max_ohm", folder, "post.log"))

            supply = bench_folder(channel, "psrr", corner)
            frequency, ratio = record(supply, "psrr.dat", "ratio")
            rejection.append((frequency, 20 * np.log10(ratio), {"color": colour, "linewidth": 1.8, "label": corner}))
            without = figure(printed(supply, "post.log"), "min_db", supply, "post.log")
            numbers = sample_numbers(supply.parent, corner)
            if len(numbers) != psrr_row.samples:
                raise DatasheetError(f"{supply.parent}: {len(numbers)} samples at {corner}, "
                                     f"row psrr asks {psrr_row.samples}")
            worst = None
            for sample in numbers:
                folder = bench_folder(channel, "psrr", corner, sample)
                frequency, ratio = record(folder, "psrr.dat", "ratio")
                rejection.append((frequency, 20 * np.log10(ratio), {"color": colour, "linewidth": 0.5, "alpha": 0.5}))
                value = figure(printed(folder, "post.log"), "min_db", folder, "post.log")
                if worst is None or value < worst[0]:
                    worst = (value, sample)
            rows.append([corner,
                         f"{number(figure(zin, 'min_ohm', nominal, 'post.log'))} to "
                         f"{number(figure(zin, 'max_ohm', nominal, 'post.log'))}",
                         f"{number(min(least))} to {number(max(greatest))}",
                         number(without), f"{number(worst[0])} (sample {worst[1]})"])
        if len({len(numbers) for numbers in counts.values()}) != 1:
            raise DatasheetError(f"{zin_run.folder}: the corners have different sample counts "
                                 f"({', '.join(f'{corner} {len(numbers)}' for corner, numbers in counts.items())})")
        count = len(next(iter(counts.values())))
        label = source(nominal)
        self.draw("datasheet_zin_psrr.png",
                  [plots.Panel(f"input impedance, {count} samples per corner", "frequency (Hz)",
                               "|v(in) / i(in)| (ohm)", impedance,
                               [(rows_["zin_low"].low, "limits"), (rows_["zin_high"].high, None)],
                               (2e6, 100e6), xlog=True),
                   plots.Panel(f"supply rejection, {psrr_row.samples} samples per corner", "frequency (Hz)",
                               "20 log10 |v(vdd) / v(out)| (dB)", rejection, [(psrr_row.low, "limit")],
                               (1e6, 100e6), xlog=True)],
                  [channel.footer(label), f"Zin samples: {zin_run.footer(label)}"], size=(8, 5))
        return f"""## Input impedance and supply rejection

Thick lines are the runs without mismatch and thin lines the fixed-seed mismatch samples, and the shaded
band is the one that the row judges. The input impedance is the input pin's voltage over the current into
the pin alone, with the straw ladder attached. The supply rejection is the supply pin's voltage over the
differential output.

{image("datasheet_zin_psrr.png", "Input impedance and supply rejection", f"Input impedance and supply rejection, {label}. The runs without mismatch and the supply rejection samples are from {channel.names()}, and the input impedance samples from {zin_run.names()}.")}

{markdown_table(["Corner", "Zin, 2 to 100 MHz (ohm)", f"Zin over {count} samples (ohm)",
                 "Supply rejection without mismatch (dB)", f"Worst of {psrr_row.samples} samples (dB)"], rows)}

*Small-signal figures, {label}, printed by the zin and psrr benches of {channel.names()}, the input impedance
samples by {zin_run.names()}.*
"""

    # NOISE

    def noise(self):
        run = self.channel()
        lines, rows = [], []
        for corner in self.corners():
            folder = bench_folder(run, "noise", corner)
            frequency, density = record(folder, "noise.dat", "onoise_spectrum")
            figures = printed(folder, "post.log")
            enc = figure(figures, "enc_e", folder, "post.log")
            lines.append((frequency, 1e9 * density, {"color": plots.colour(corner),
                                                     "label": f"{corner}, ENC {number(enc, 4)} e"}))
            rows.append([corner, number(figure(figures, "noise_uv", folder, "post.log")),
                         number(figure(figures, "delta_peak_uv", folder, "post.log")), number(enc)])
        label = source(folder)
        self.draw("datasheet_noise.png", [plots.Panel("differential output noise, code 4", "frequency (Hz)",
                                                      "density (nV/sqrt(Hz))", lines, xlog=True, ylog=True)],
                  run.footer(label))
        return f"""## Noise

The output noise density comes from .noise with the straw ladder noiseless, so it is the electronics'
alone. It is integrated from 10 kHz to 10 GHz and referred to the input by the output peak of a 0.1 fC
delta charge.

{image("datasheet_noise.png", "Output noise density", f"Output noise density, {label}, noise bench of {run.names()}.")}

{markdown_table(["Corner", "Output noise (uV rms)", "0.1 fC delta peak (uV)", "ENC (e rms)"], rows)}

*Noise figures, {label}, printed by the noise bench of {run.names()}.*
"""

    # TRIM

    def trim(self):
        run = self.channel()
        per_code, tails, rows = [], [], []
        for corner in self.corners():
            folder = bench_folder(run, "trim", corner)
            figures = printed(folder, "command.log")
            rms = [figure(figures, f"rms_code{code}_pct", folder, "command.log") for code in CODES]
            code = figure(figures, "code", folder, "command.log")
            if code not in CODES:
                raise DatasheetError(f"{folder / 'command.log'}: code {code} out of range")
            code = int(code)
            tail = figure(figures, "tail_pct", folder, "command.log")
            constant = figure(figures, "constant_pct", folder, "command.log")
            colour = plots.colour(corner)
            per_code.append((list(CODES), rms, {"color": colour, "marker": "o", "markersize": 3, "label": corner}))
            per_code.append(([code], [tail], {"color": colour, "marker": "*", "markersize": 14, "linestyle": "none"}))
            time, vcanc = record(folder, f"trim_{code}.dat", "vcanc")
            offset, level, height = measure.late_window(time, vcanc, HIT_START, first=100e-9, last=300e-9)
            tails.append((1e9 * (offset + 100e-9), 100 * level / height - constant,
                          {"color": colour, "label": f"{corner}, code {code}"}))
            rows.append([corner, code, number(tail, 3), number(figure(figures, "residual_pct", folder, "command.log"), 3),
                         number(figure(figures, "peak_ns", folder, "command.log"))])
        _, rows_ = configuration(self.root, CHANNEL_CONFIG)
        limit = next(row for row in rows_ if row.name == "canceller_tail")
        label = source(folder)
        self.draw("datasheet_trim.png",
                  [plots.Panel("late tail by code (star: searched)", "trim code", "late-tail rms (% of peak)",
                               per_code, [(limit.high, f"limit at {', '.join(limit.corners)}")]),
                   plots.Panel("canceller output at the searched code", "time after the peak (ns)",
                               "less the fitted constant (% of peak)", tails, band=(150, 300))],
                  run.footer(label))
        return f"""## Trim

The trim search runs the channel at 25 fC at every code and picks the code with the least rms of the
canceller output 150 to 300 ns after its peak (the shaded window), once the constant that the slow
high-passes leave is fitted out. The channel's residual and peaking time are read at that code. At slow
and fast the passives' spread lies beyond the trim range, so the search ends at the range's end there.

{image("datasheet_trim.png", "Trim search", f"Trim search, {label}, trim bench of {run.names()}.")}

{markdown_table(["Corner", "Searched code", "Late tail (%)", "Channel residual (%)", "Peaking time (ns)"], rows)}

*Trim figures, {label}, printed by the trim bench of {run.names()}.*
"""

    # LAYOUT

    def layout(self):
        core, report = self.run(CORE_CONFIG)
        picture = self.root / LAYOUT_PICTURE
        if not picture.is_file():
            raise DatasheetError(f"{picture}: no such file; run make layout-plot")
        committed = commit_time(self.root, LAYOUT_PICTURE)
        checks = report["checks"]
        for check in ("drc", "lvs", "pex"):
            if checks.get(check, {}).get("status") != "pass":
                raise DatasheetError(f"{core.folder / 'report.json'}: {check} did not pass")
        figures = report.get("figures", {})
        if "canceller.area_um2" not in figures or "canceller.wiring_fF" not in figures:
            raise DatasheetError(f"{core.folder / 'report.json'}: no canceller.area_um2 or canceller.wiring_fF")
        match = " ".join(item["text"] for item in checks["lvs"]["items"])
        return f"""## Layout

The canceller with its trim array is drawn by one Magic script. It occupies
{figures['canceller.area_um2']:,.0f} um2 with {figures['canceller.wiring_fF']:,.0f} fF of extracted wiring
capacitance, and it passes DRC, LVS ({match}) and extraction in {core.names()}.

{image("canceller_layout.png", "The drawn canceller", f"The drawn canceller, layout, drawn by `make layout-plot` and committed {committed:%Y-%m-%d %H:%M} UTC.")}
"""

    # MODEL

    def model(self):
        run = self.channel()
        traces, rows, edges, fitted = [], [], [], {}
        for corner in self.corners():
            folder = bench_folder(run, "model", corner)
            time, transistor, model = record(folder, "model_compare.dat", "transistor", "model")
            figures = printed(folder, "command.log")

            def pair(name, digits=4):
                return (f"{number(figure(figures, name, folder, 'command.log'), digits)} / "
                        f"{number(figure(figures, f'transistor_{name}', folder, 'command.log'), digits)}")

            colour = plots.colour(corner)
            traces.append((1e9 * time, 1e3 * transistor, {"color": colour, "label": f"{corner}, transistors"}))
            traces.append((1e9 * time, 1e3 * model, {"color": colour, "linestyle": "--", "label": f"{corner}, model"}))
            rows.append([corner, number(figure(figures, "code", folder, "command.log")), pair("peak_mv"),
                         number(figure(figures, "peak_error_pct", folder, "command.log"), 3), pair("peak_ns"),
                         pair("residual_pct", 3), pair("undershoot_mv", 3)])
            residual = bench_folder(run, "residual", corner)
            measured = printed(residual, "post.log")
            edges.append([corner, f"{number(figure(figures, 'undershoot_2_pct', folder, 'command.log'), 3)} / "
                                  f"{number(figure(measured, 'undershoot_2_pct', residual, 'post.log'), 3)}",
                          f"{number(figure(figures, 'undershoot_60_mv', folder, 'command.log'), 3)} / "
                          f"{number(figure(measured, 'undershoot_60_mv', residual, 'post.log'), 3)}"])
            for name, (printed_name, _) in blocks.UNITS.items():
                fitted.setdefault(printed_name, []).append(number(figure(figures, printed_name, folder,
                                                                         "command.log")))
            for block in FIT_BLOCKS:
                fitted.setdefault(f"fit_{block}_pct", []).append(
                    number(figure(figures, f"fit_{block}_pct", folder, "command.log"), 3))
        label = f"model against the {source(folder)}"
        self.draw("datasheet_model.png", [plots.Panel("25 fC hit at the searched code", "time (ns)",
                                                      "outp - outn (mV)", traces)], run.footer(label))
        return f"""## Model

The Verilog-A model of the channel beside the transistor channel, both at 25 fC at the corner's searched
code. Each cell of the table gives the model's figure, then the transistors'.

{image("datasheet_model.png", "Model against transistors", f"Model against transistors, {label}, model bench of {run.names()}.")}

{markdown_table(["Corner", "Code", "Peak (mV)", "Peak error (%)", "Peaking time (ns)", "Residual (%)",
                 "Undershoot (mV)"], rows)}

*Model figures, {label}, printed by the model bench of {run.names()}.*

The restorer's undershoot at 2 fC, inside its zone, in % of the peak, and at 60 fC, where it slews, in mV.
Each cell gives the model (model bench) and then the transistors (residual bench, code 4), and the model
runs at the searched code.

{markdown_table(["Corner", "Undershoot at 2 fC (%)", "Undershoot at 60 fC (mV)"], edges)}

*Model and {source(residual)}, model and residual benches of {run.names()}.*

The model's parameters at each corner, fitted by the model bench to the block responses in the channel
at the searched code, with the worst error of each fit in its band in %.

{markdown_table(["Parameter"] + list(self.corners()), [[name] + values for name, values in fitted.items()])}

*Fitted on the {source(folder)}, model bench of {run.names()}.*
"""

    def rate(self):
        run = self.channel()
        lines, rows = [], []
        for corner in self.corners():
            folder = bench_folder(run, "rate", corner)
            time, level = record(folder, "rate_baseline.dat", "baseline")
            figures = printed(folder, "command.log")
            lines.append((1e6 * time, 1e3 * level, {"color": plots.colour(corner), "marker": ".", "markersize": 2,
                                                    "linewidth": 0.6, "label": corner}))
            rows.append([corner] + [number(figure(figures, name, folder, "command.log"))
                                    for name in ("rate_mhz", "hits", "baseline_shift_fc", "baseline_spread_fc")])
        self.draw("datasheet_rate.png", [plots.Panel("baseline before each hit", "time (us)",
                                                     "baseline less the idle level (mV)", lines)],
                  run.footer("model"))
        return f"""## Rate

The model's channel output under a train of Landau-like hits at a mean rate of 2 MHz (exponential
spacing, most probable charge 10 fC, Landau scale 2 fC, draws above 120 fC drawn again, fixed seed). The
output is sampled 1 ns before each hit that follows the last one by at least 100 ns, after 250 settling
hits, and taken relative to the idle level. The shift and the spread are referred to fC with the model's
own gain at 25 fC.

{image("datasheet_rate.png", "Baseline under a hit train", f"Baseline under a hit train, model, rate bench of {run.names()}.")}

{markdown_table(["Corner", "Rate (MHz)", "Hits", "Mean baseline shift, magnitude (fC)", "Spread, rms (fC)"], rows)}

*Rate figures, model, printed by the rate bench of {run.names()}.*
"""

    # POWER-UP

    def powerup(self):
        run = self.run("powerup")[0]
        rows, gains = [], []
        for corner in POWERUP_CORNERS:
            settling = bench_folder(run, "powerup", corner)
            recovery = bench_folder(run, "powerup_gain", corner)
            settled, recovered = printed(settling, "post.log"), printed(recovery, "post.log")
            hits = sorted((float(match[1].replace("p", ".")), value) for name, value in recovered.items()
                          if (match := HIT_GAIN.fullmatch(name)))
            if not hits:
                raise DatasheetError(f"{recovery / 'post.log'}: prints no gain of an early hit")
            times, values = zip(*hits)
            gains.append((times, values, {"color": plots.colour(corner), "marker": "o", "markersize": 3,
                                          "label": corner}))
            rows.append([corner] + [number(figure(settled, name, settling, "post.log"))
                                    for name in ("cm_settle_us", "diff_settle_us", "gate_settle_us")]
                        + [number(figure(recovered, "gain_settle_us", recovery, "post.log"))])
        label = source(settling)
        self.draw("datasheet_powerup.png", [plots.Panel("25 fC hits after a 1 us supply ramp", "hit time (us)",
                                                        "peak (% of a hit at 390 us)", gains,
                                                        levels=[(99, "-1%"), (101, "+1%")])],
                  run.footer(label))
        return f"""## Power-up

The supply ramps from zero to vdd in 1 us at code 4. The settling times are the last exit of each trace
from a 1 mV band around its working value, counted from the start of the ramp. The gain is the peak of a
25 fC hit at each time in % of a hit at 390 us, when every node has settled. The channel gives no pulse
until its preamps have started, about 10 us after the ramp at typ and 20 us at slow.

{image("datasheet_powerup.png", "Gain after power-up", f"Gain after power-up, {label}, {run.names()}.")}

{markdown_table(["Corner", "Output CM (us)", "Differential output (us)", "integrator_a gates (us)",
                 "Gain within 1% from (us)"], rows)}

*Power-up figures, {label}, printed by the powerup and powerup_gain benches of {run.names()}.*
"""

    SECTIONS = ("design", "runs", "corner_table", "specification", "pulse", "charge", "small_signal", "noise",
                "trim", "layout", "powerup", "model", "rate")

    def build(self):
        """The datasheet's text, its plots written to plots_dir; every failed section's message is raised at once."""
        parts, errors = [], []
        for name in self.SECTIONS:
            try:
                parts.append(getattr(self, name)())
            except measure.MeasurementError as error:
                if str(error) not in errors:
                    errors.append(str(error))
        if errors:
            raise DatasheetError("\n".join(errors))
        return HEADER + "\n".join(parts)


HEADER = """# Weytail datasheet

`make datasheet` (weytail/datasheet.py) writes this file and its plots under doc/plots/ from the last
sign-off runs of both configurations and from the records of `make datasheet-records`, and runs no
simulation itself. Do not edit it by hand.

"""


def commit_time(root, path):
    """Commit time of a committed file that is unchanged in the working copy."""
    try:
        changed = subprocess.run(["git", "status", "--porcelain", "--", path], cwd=root, capture_output=True, text=True)
        log = subprocess.run(["git", "log", "-1", "--format=%ct", "--", path], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"git: {error}") from None
    if changed.returncode or log.returncode or not log.stdout.strip():
        raise DatasheetError(f"{path}: not in git, so its run cannot be named")
    if changed.stdout.strip():
        raise DatasheetError(f"{path}: changed since its commit; commit it to date the picture")
    return datetime.fromtimestamp(int(log.stdout.strip()), timezone.utc)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weytail.datasheet")
    parser.add_argument("--root", default=".")
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--records", default="build/records")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args(argv)

    # Plots go to a scratch folder first, so that a failed section leaves the committed ones alone.
    with tempfile.TemporaryDirectory() as scratch:
        try:
            text = Sheet(args.root, args.signoff, args.records, scratch).build()
        except measure.MeasurementError as error:
            for line in str(error).splitlines():
                print(f"make datasheet: {line}", file=sys.stderr)
            print("make datasheet: nothing written", file=sys.stderr)
            return 1
        plots_dir = Path(args.plots)
        plots_dir.mkdir(parents=True, exist_ok=True)
        for path in sorted(Path(scratch).glob("*.png")):
            shutil.copyfile(path, plots_dir / path.name)
    Path(args.out).write_text(text)
    print(f"weytail.datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
