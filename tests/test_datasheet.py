import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from weytail import blocks, datasheet, measure, plots

CASES = Path(__file__).parent / "cases"
FINISHED = 1797906300  # 2026-12-22 02:25 UTC
CONFIG = """include = "signoff/limits.toml"

[[corner]]
name = "fast"
"""
LIMITS = """[[corner]]
name = "typ"

[[corner]]
name = "slow"

[[spec]]
name = "psrr"
figure = "psrr.min_db"
min = 35
samples = 3
corners = ["typ", "slow"]
about = "least rejection"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 14
corners = ["typ"]
about = "idle power"

[[spec]]
name = "peak_time"
figure = "trim.peak_ns"
min = 7
max = 12
about = "peaking time"
"""


def write_record(path, names, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},x,schematic\n" for line in lines))


def row(low=None, high=None, samples=3):
    return datasheet.Row("psrr", "psrr.min_db", "rejection", "dB", low, high, ["typ"], samples, False)


def signoff_tree(root, name="weytail", verdict="OPEN", **extra):
    folder = root / "build" / "signoff" / name
    folder.mkdir(parents=True)
    report = {"name": name, "verdict": verdict, "not_run": [], "release": False, "checks": {}, **extra}
    (folder / "report.json").write_text(json.dumps(report))
    os.utime(folder / "report.json", (FINISHED, FINISHED))
    return folder


def bench(folder, lines, log, extracted=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("* The cells of bench x\n" + ("* canceller, extracted by Magic\n" if extracted
                                                                     else "* canceller\n") + ".subckt canceller a b\n")
    (folder / log).write_text("".join(f"{name} = {value}\n" for name, value in lines.items()))
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")


# RUNS

def test_signoff_run_names_its_command_and_time(tmp_path):
    signoff_tree(tmp_path)
    run, _ = datasheet.signoff_run(tmp_path / "build" / "signoff", "signoff/weytail.toml")
    assert run.command == "signoff run signoff/weytail.toml"
    assert run.names() == "`signoff run signoff/weytail.toml` (finished 2026-12-22 02:25 UTC)"


@pytest.mark.parametrize("damage", ["missing", "garbled", "partial", "other"])
def test_signoff_run_refuses_a_bad_report(tmp_path, damage):
    folder = signoff_tree(tmp_path, verdict="PARTIAL" if damage == "partial" else "OPEN",
                          **({"name": "weytail_canceller"} if damage == "other" else {}))
    if damage == "missing":
        (folder / "report.json").unlink()
    if damage == "garbled":
        shutil.copyfile(CASES / "garbled_report.json", folder / "report.json")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.signoff_run(tmp_path / "build" / "signoff", "signoff/weytail.toml")


@pytest.mark.parametrize("last", ["exit status 0", "exit status 1"])
def test_records_run_needs_a_clean_exit(tmp_path, last):
    (tmp_path / "zin").mkdir()
    (tmp_path / "zin.txt").write_text(f"signoff sim benches/records.toml zin --corner typ\nzin typ: ...\n{last}\n")
    if last.endswith("0"):
        assert datasheet.records_run(tmp_path, "zin").command == "signoff sim benches/records.toml zin --corner typ"
    else:
        with pytest.raises(datasheet.DatasheetError, match="failed"):
            datasheet.records_run(tmp_path, "zin")


def test_source_tells_the_extracted_core_from_the_schematic(tmp_path):
    bench(tmp_path / "a", {}, "post.log")
    bench(tmp_path / "b", {}, "post.log", extracted=False)
    assert datasheet.source(tmp_path / "a") == "extracted core"
    assert datasheet.source(tmp_path / "b") == "schematic"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.same_cells(tmp_path / "a", tmp_path / "b")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source(tmp_path / "missing")


# SPECIFICATION

def test_configuration_reads_includes_first(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "main.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    corners, rows = datasheet.configuration(tmp_path, "signoff/main.toml")
    assert corners == ["typ", "slow", "fast"]
    assert [row.name for row in rows] == ["psrr", "power", "peak_time"]
    assert rows[0].samples == 3 and rows[0].corners == ["typ", "slow"]
    assert rows[2].corners == corners and rows[2].limit() == "7 to 12"


def test_values_are_read_by_corner_and_sample(tmp_path):
    write_values(tmp_path / "values.csv", ["enc,typ,1752.6", "psrr,slow sample 2,23.9"])
    values = datasheet.read_values(tmp_path / "values.csv")
    assert values == {"enc": [("typ", None, 1752.6)], "psrr": [("slow", 2, 23.9)]}


@pytest.mark.parametrize("case", ["missing", "garbled", "header"])
def test_values_refuse_a_bad_file(tmp_path, case):
    path = tmp_path / "values.csv"
    if case == "garbled":
        shutil.copyfile(CASES / "garbled_values.csv", path)
    if case == "header":
        path.write_text("row,value\nenc,1752\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


@pytest.mark.parametrize("limits, values, expected", [
    ((35, None), [30.0, 24.0, 28.0], (24.0, 2)),
    ((35, None), [24.0, 30.0, 28.0], (24.0, 1)),
    ((None, 14), [7.0, 9.0, 8.0], (9.0, 2)),
    ((None, 14), [9.0, 7.0, 8.0], (9.0, 1)),
    ((7, 12), [11.0, 7.5, 9.0], (7.5, 2)),
    ((7, 12), [7.5, 11.8, 9.0], (11.8, 2)),
])
def test_worst_sample_is_nearest_its_limit(limits, values, expected):
    entries = {"psrr": [("typ", index + 1, value) for index, value in enumerate(values)]}
    figures = datasheet.corner_figures(row(*limits), entries, "test")
    assert figures == {"typ": expected}


def test_a_missing_sample_or_corner_fails():
    entries = {"psrr": [("typ", 1, 30.0), ("typ", 3, 28.0)]}
    with pytest.raises(datasheet.DatasheetError, match="samples"):
        datasheet.corner_figures(row(35), entries, "test")
    with pytest.raises(datasheet.DatasheetError, match="at typ"):
        datasheet.corner_figures(row(35, samples=0), {"psrr": [("slow", None, 40.0)]}, "test")


def test_table_status_keeps_escaped_bars(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                    "| \\|r(60) - r(2)\\| in % | at most 1 | 0.0177 | % | slow | 0.0019 | 0.0177 | met |\n")
    assert datasheet.read_table_md(path) == {"|r(60) - r(2)| in %": "met"}
    path.write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table_md(path)


# PRINTED FIGURES

def test_printed_figures_and_a_figure_that_is_not_a_number(tmp_path):
    shutil.copyfile(CASES / "trim_figures.txt", tmp_path / "command.log")
    figures = datasheet.printed(tmp_path, "command.log")
    assert figures["code"] == 4 and figures["rms_code7_pct"] == pytest.approx(0.254003)
    with pytest.raises(datasheet.DatasheetError, match="prints no residual_pct"):
        datasheet.figure(figures, "residual_pct", tmp_path, "command.log")
    (tmp_path / "command.log").write_text("code = 4\ncode = 5\n")
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.printed(tmp_path, "command.log")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path, "post.log")


def test_samples_must_run_from_one_without_a_gap(tmp_path):
    for name in ("typ", "typ_sample_1", "typ_sample_2", "slow_sample_1", "slow_sample_3"):
        (tmp_path / name).mkdir()
    assert datasheet.sample_numbers(tmp_path, "typ") == [1, 2]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sample_numbers(tmp_path, "slow")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sample_numbers(tmp_path, "fast")


# MODEL AND RATE

MODEL_FIGURES = {"peak_error_pct": 1.5, "code": 4, "peak_mv": 84.2, "transistor_peak_mv": 82.9, "peak_ns": 9.6,
                 "transistor_peak_ns": 9.53, "residual_pct": 0.4, "transistor_residual_pct": 0.52,
                 "undershoot_mv": 4.1, "transistor_undershoot_mv": 4.37, "undershoot_2_pct": 28.5,
                 "undershoot_60_mv": 4.6}
MODEL_FIGURES.update({printed: 1.0 for printed, _ in blocks.UNITS.values()})
MODEL_FIGURES.update({f"fit_{block}_pct": 2.0 for block in datasheet.FIT_BLOCKS})
RATE_FIGURES = {"baseline_shift_fc": 0.21, "baseline_spread_fc": 0.05, "hits": 400, "rate_mhz": 2}


@pytest.fixture
def sheet(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "weytail.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    spec = signoff_tree(tmp_path) / "spec"
    time = np.arange(0, 400e-9, 0.5e-9)
    for index, corner in enumerate(("typ", "slow", "fast")):
        shape = np.clip((time - 20e-9) / 9e-9, 0, None) ** 4 * np.exp(4 * (1 - np.clip((time - 20e-9) / 9e-9, 0, None)))
        transistor, model = (0.08 + 0.01 * index) * shape, (0.04 + 0.01 * index) * shape
        write_record(spec / "model" / corner / "model_compare.dat", ["time", "transistor", "model"], time, transistor,
                     model)
        bench(spec / "model" / corner, {**MODEL_FIGURES, "code": index, "tau_zero_b_ns": 13 + index}, "command.log")
        bench(spec / "residual" / corner, {"undershoot_2_pct": 30.9 + index, "undershoot_60_mv": 5.31}, "post.log")
        hits = np.arange(1, 11) * 1e-6
        write_record(spec / "rate" / corner / "rate_baseline.dat", ["time", "baseline"], hits,
                     -(1 + index) * 1e-3 * np.ones(10))
        bench(spec / "rate" / corner, RATE_FIGURES, "command.log")
    drawn = []
    monkeypatch.setattr(plots, "draw", lambda out, panels, footer, size=None: drawn.append((out, panels, footer)))
    result = datasheet.Sheet(tmp_path, tmp_path / "build" / "signoff", tmp_path / "build" / "records", tmp_path / "png")
    return result, drawn, spec


def test_model_section_plots_each_trace_in_its_unit(sheet):
    sheet, drawn, _ = sheet
    text = sheet.model()
    (out, panels, footer), = drawn
    lines = panels[0].lines
    assert footer.startswith("model against the extracted core  |  signoff run signoff/weytail.toml")
    for index, corner in enumerate(("typ", "slow", "fast")):
        transistor, model = lines[2 * index], lines[2 * index + 1]
        assert transistor[2]["label"] == f"{corner}, transistors" and model[2]["linestyle"] == "--"
        assert np.max(transistor[1]) == pytest.approx(80 + 10 * index, rel=1e-6)
        assert np.max(model[1]) == pytest.approx(40 + 10 * index, rel=1e-6)
        assert transistor[0][np.argmax(transistor[1])] == pytest.approx(29, abs=0.5)
    assert "| typ | 0 | 84.2 / 82.9 | 1.5 | 9.6 / 9.53 | 0.4 / 0.52 | 4.1 / 4.37 |" in text
    assert "| fast | 2 |" in text
    assert "| slow | 28.5 / 31.9 | 4.6 / 5.31 |" in text
    assert "| tau_zero_b_ns | 13 | 14 | 15 |" in text
    assert "| fit_loop_pct | 2 | 2 | 2 |" in text


def test_rate_section_plots_the_baseline_in_millivolts(sheet):
    sheet, drawn, _ = sheet
    text = sheet.rate()
    (_, panels, footer), = drawn
    for index, (time, level, _) in enumerate(panels[0].lines):
        assert time[0] == pytest.approx(1) and time[-1] == pytest.approx(10)
        assert np.all(level == pytest.approx(-(1 + index)))
    assert "| slow | 2 | 400 | 0.21 | 0.05 |" in text
    assert footer.startswith("model  |")


@pytest.mark.parametrize("damage", ["record", "column", "figure", "corner"])
def test_model_section_fails_on_a_missing_input(sheet, damage):
    sheet, _, spec = sheet
    folder = spec / "model" / "slow"
    if damage == "record":
        (folder / "model_compare.dat").unlink()
    if damage == "column":
        write_record(folder / "model_compare.dat", ["time", "transistor"], np.arange(5.0), np.arange(5.0))
    if damage == "figure":
        bench(folder, {name: value for name, value in MODEL_FIGURES.items() if name != "peak_error_pct"}, "command.log")
    if damage == "corner":
        shutil.rmtree(spec / "model" / "fast")
    with pytest.raises(measure.MeasurementError):
        sheet.model()


def test_rate_section_fails_on_a_garbled_record(sheet):
    sheet, _, spec = sheet
    shutil.copyfile(CASES / "garbled_pulse.dat", spec / "rate" / "typ" / "rate_baseline.dat")
    with pytest.raises(measure.MeasurementError):
        sheet.rate()


def test_a_failed_datasheet_writes_nothing(tmp_path):
    out, pictures = tmp_path / "datasheet.md", tmp_path / "plots"
    pictures.mkdir()
    (pictures / "datasheet_pulse.png").write_bytes(b"old")
    arguments = ["--root", str(tmp_path), "--signoff", str(tmp_path / "none"), "--records", str(tmp_path / "none"),
                 "--out", str(out), "--plots", str(pictures)]
    assert datasheet.main(arguments) == 1
    assert not out.exists()
    assert (pictures / "datasheet_pulse.png").read_bytes() == b"old"


def test_a_log_with_a_transient_operating_point_fails(tmp_path):
    bench(tmp_path / "typ", {}, "post.log")
    datasheet.clean_logs(tmp_path)
    (tmp_path / "typ" / "run.log").write_text("Warning: transient op started\n")
    with pytest.raises(datasheet.DatasheetError, match="transient op"):
        datasheet.clean_logs(tmp_path)


# POWER-UP

def powerup_records(root, gains):
    records = root / "build" / "records"
    records.mkdir(parents=True)
    (records / "powerup.txt").write_text("signoff sim benches/records.toml powerup powerup_gain --corner typ,slow\n"
                                         "powerup typ: cm_settle_us=2.5\nexit status 0\n")
    for index, corner in enumerate(("typ", "slow")):
        bench(records / "powerup" / corner, {"cm_settle_us": 2.5 + index, "diff_settle_us": 1.0 + index,
                                             "gate_settle_us": 120 + 70 * index}, "post.log")
        bench(records / "powerup_gain" / corner,
              {**{f"gain_{name}us_pct": value for name, value in gains[corner].items()},
               "gain_settle_us": 15 + 20 * index, "reference_mv": 83}, "post.log")
    return records


def test_powerup_section_plots_the_gain_against_hit_time(sheet, tmp_path):
    sheet, drawn, _ = sheet
    powerup_records(tmp_path, {"typ": {"20": 99.5, "5": 0.0, "10p5": 50.0}, "slow": {"30": 101.6, "40": 99.5}})
    text = sheet.powerup()
    (out, panels, _), = drawn
    assert out.name == "datasheet_powerup.png"
    (typ_times, typ_gains, _), (slow_times, slow_gains, _) = panels[0].lines
    assert list(typ_times) == [5.0, 10.5, 20.0] and list(typ_gains) == [0.0, 50.0, 99.5]
    assert list(slow_times) == [30.0, 40.0]
    assert "| typ | 2.5 | 1 | 120 | 15 |" in text
    assert "| slow | 3.5 | 2 | 190 | 35 |" in text


def test_powerup_section_needs_the_early_hits(sheet, tmp_path):
    sheet, _, _ = sheet
    powerup_records(tmp_path, {"typ": {}, "slow": {"30": 101.6}})
    with pytest.raises(datasheet.DatasheetError):
        sheet.powerup()
