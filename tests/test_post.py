import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from weytail import baseline, measure, post

START = 20e-9
CASES = Path(__file__).parent / "cases"


def write_record(path, scale_name, scale, **columns):
    names, values = [scale_name], [scale]
    for name, column in columns.items():
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    rows = np.column_stack(values)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# LOOPS

FREQUENCY = np.logspace(3, 10, 2001)


def loop_gain(second_pole):
    s = 2j * np.pi * FREQUENCY
    return 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * second_pole)))


def write_probe(folder, stem, gain, drive_is_plus, inject_at_input):
    # Equal voltage and current ratios X give Middlebrook's T = (X - 1) / 2.
    ratio = 2 * gain + 1
    toward_input = ratio / (ratio + 1) if inject_at_input else -1 / (ratio + 1)
    current = toward_input if drive_is_plus else -toward_input
    write_record(folder / f"{stem}_v.dat", "frequency", FREQUENCY, vdrive=-ratio, vinput=np.ones_like(ratio))
    write_record(folder / f"{stem}_i.dat", "frequency", FREQUENCY, iprobe=current)


@pytest.mark.parametrize("poles", [(3e7, 1e7, 3e6), (3e6, 1e7, 3e7), (1e7, 3e6, 3e7)])
def test_loops_report_the_least_margin(tmp_path, capsys, poles):
    expected = {}
    for kind, probes in post.LOOPS.items():
        for (stem, drive_is_plus, inject_at_input), pole in zip(probes, poles if len(probes) > 1 else (2e7,)):
            gain = loop_gain(pole)
            write_probe(tmp_path, stem, gain, drive_is_plus, inject_at_input)
            expected[stem] = measure.phase_margin_deg(FREQUENCY, gain)
    assert post.main(["loops", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys)
    cmfb = [stem for stem, *_ in post.LOOPS["cmfb"]]
    for stem in cmfb:
        assert printed[f"{stem.removeprefix('loop_')}_pm_deg"] == pytest.approx(expected[stem], abs=0.01)
    assert printed["cmfb_pm_deg"] == pytest.approx(min(expected[stem] for stem in cmfb), abs=0.01)
    assert printed["preamp_pm_deg"] == pytest.approx(expected["loop_preamp"], abs=0.01)
    assert printed["blr_pm_deg"] == pytest.approx(expected["loop_blr"], abs=0.01)
    assert max(expected[stem] for stem in cmfb) - printed["cmfb_pm_deg"] > 10


def test_loops_fail_on_a_missing_probe(tmp_path):
    for kind, probes in post.LOOPS.items():
        for stem, drive_is_plus, inject_at_input in probes:
            write_probe(tmp_path, stem, loop_gain(1e7), drive_is_plus, inject_at_input)
    (tmp_path / "loop_cmfb_xintb_i.dat").unlink()
    assert post.main(["loops", "--dir", str(tmp_path)]) != 0


# START-UP

def write_startup(path, settle_from, time_constant, target=0.1):
    time = np.linspace(0, 12e-6, 12001)
    level = np.where(time < settle_from, 0, target * (1 - np.exp(-(time - settle_from) / time_constant)))
    write_record(path, "time", time, level=level, target=np.full_like(time, target),
                 **{"from": np.full_like(time, settle_from)})


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_startup_reports_the_longest_settling(tmp_path, capsys, order):
    write_startup(tmp_path / "startup_fast.dat", 1e-6, 0.5e-6)
    write_startup(tmp_path / "startup_slow.dat", 2e-6, 1.2e-6)
    records = [f"startup_{name}.dat" for name in order]
    assert post.main(["startup", "--dir", str(tmp_path), "--records", *records]) == 0
    printed = figures(capsys)
    assert printed["settle_startup_fast_us"] == pytest.approx(0.5 * math.log(50), abs=0.002)
    assert printed["settle_startup_slow_us"] == pytest.approx(1.2 * math.log(50), abs=0.002)
    assert printed["settle_us"] == pytest.approx(1.2 * math.log(50), abs=0.002)


def test_startup_of_a_record_that_never_settles(tmp_path, capsys):
    write_startup(tmp_path / "startup_fast.dat", 1e-6, 0.5e-6)
    write_startup(tmp_path / "startup_slow.dat", 2e-6, 20e-6)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["settle_startup_slow_us"] == pytest.approx(10, abs=0.002)
    assert printed["settle_us"] == pytest.approx(10, abs=0.002)


# RESIDUAL

def canceller(time, residual):
    x = np.clip((time - START) / 9e-9, 0, None)
    after = np.clip(time - START - 9e-9, 0, None)
    return 0.3 + 0.04 * (x ** 4 * np.exp(4 * (1 - x)) + residual / 100 * after / 100e-9)


def restored(time, vcanc, tau=20e-9, pole=2e-9):
    """The canceller pulse through a high-pass of tau and a low-pass of pole, as the restorer acts in its zone."""
    grid = np.arange(0, time[-1], 0.1e-9)
    shaped = baseline._sections(np.interp(grid, time, vcanc - vcanc[0]), tau, pole, 0.1e-9)
    return 0.5 + 3 * np.interp(time, grid, shaped)


def test_residual_prints_the_restorer_figures(tmp_path, capsys):
    time = np.arange(0, 400e-9, 50e-12)
    for name in ("2", "60"):
        vcanc = canceller(time, 0.2)
        write_record(tmp_path / f"residual_{name}.dat", "time", time, vcanc=vcanc, vout=restored(time, vcanc))
    assert post.main(["residual", "--dir", str(tmp_path), "--start", "20n"]) == 0
    printed = figures(capsys)
    vout = restored(time, canceller(time, 0.2))
    depth, fraction = baseline.undershoot(time, vout, START)
    assert depth < 0
    assert printed["undershoot_2_pct"] == pytest.approx(-100 * fraction, rel=1e-4)
    assert printed["undershoot_60_mv"] == pytest.approx(-1e3 * depth, rel=1e-4)
    assert printed["undershoot_60_fc"] == pytest.approx(-60 * fraction, rel=1e-4)
    assert printed["restorer_tau_ns"] == pytest.approx(20, rel=0.02)
    assert printed["restorer_fit_pct"] < 0.2


@pytest.mark.parametrize("r2, r60, spread", [(-0.3, 0.4, 0.7), (0.4, -0.3, 0.7), (0.3, 0.9, 0.6), (0.9, 0.3, 0.6),
                                             (-0.9, -0.3, 0.6)])
def test_residual_spread(tmp_path, capsys, r2, r60, spread):
    time = np.arange(0, 400e-9, 50e-12)
    for name, residual in (("2", r2), ("60", r60)):
        vcanc = canceller(time, residual)
        write_record(tmp_path / f"residual_{name}.dat", "time", time, vcanc=vcanc, vout=restored(time, vcanc))
    assert post.main(["residual", "--dir", str(tmp_path), "--start", "20n"]) == 0
    printed = figures(capsys)
    assert printed["r2_pct"] == pytest.approx(r2, abs=0.005)
    assert printed["r60_pct"] == pytest.approx(r60, abs=0.005)
    assert printed["spread_pct"] == pytest.approx(spread, abs=0.01)


def test_residual_fails_on_a_missing_record(tmp_path):
    time = np.arange(0, 400e-9, 50e-12)
    write_record(tmp_path / "residual_2.dat", "time", time, vcanc=canceller(time, 0.1))
    assert post.main(["residual", "--dir", str(tmp_path)]) != 0


# INPUT IMPEDANCE

ZIN_FREQUENCY = np.array([1.0e6, 1.99e6, 2.0e6, *np.geomspace(2.2e6, 90e6, 12), 100e6, 100.5e6, 200e6])


@pytest.mark.parametrize("rising", [True, False])
def test_zin_band_and_extremes(tmp_path, capsys, rising):
    # Each extreme of the band sits on its edge, with more extreme points just outside.
    slope = 40 if rising else -40
    magnitude = 300 + slope * np.log10(ZIN_FREQUENCY / 14.14e6)
    write_record(tmp_path / "zin.dat", "frequency", ZIN_FREQUENCY, zmag=magnitude)
    assert post.main(["zin", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys)
    at_2, at_100 = 300 + slope * np.log10(2e6 / 14.14e6), 300 + slope * np.log10(100e6 / 14.14e6)
    assert printed["min_ohm"] == pytest.approx(min(at_2, at_100), abs=1e-3)
    assert printed["max_ohm"] == pytest.approx(max(at_2, at_100), abs=1e-3)


def test_zin_fails_with_too_few_points_in_band(tmp_path):
    frequency = np.array([1e6, 3e6, 10e6, 30e6, 200e6])
    write_record(tmp_path / "zin.dat", "frequency", frequency, zmag=np.full(5, 300.0))
    assert post.main(["zin", "--dir", str(tmp_path)]) != 0


# POWER-UP

POWERUP_TIME = np.arange(1, 8001) * 50e-9
WORKING = {"cm": 0.5, "diff": 1e-4, "gate": 0.73}


def write_powerup(folder, taus, errors=None, log=CASES / "powerup_run.log", time=POWERUP_TIME):
    errors = errors or {"cm": -0.5, "diff": 2e-3, "gate": -0.6}
    traces = {trace: WORKING[trace] + errors[trace] * np.exp(-time / taus[trace]) for trace in WORKING}
    workings = {f"{trace}_working": np.full_like(time, WORKING[trace]) for trace in WORKING}
    write_record(folder / "powerup.dat", "time", time, **traces, **workings)
    if log:
        shutil.copy(log, folder / "run.log")


@pytest.mark.parametrize("cm_tau, gate_tau", [(2e-6, 20e-6), (20e-6, 2e-6)])
def test_powerup_settling_of_known_exponentials(tmp_path, capsys, cm_tau, gate_tau):
    write_powerup(tmp_path, {"cm": cm_tau, "diff": 0.5e-6, "gate": gate_tau})
    assert post.main(["powerup", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["cm_settle_us"] == pytest.approx(1e6 * cm_tau * math.log(500), rel=1e-3)
    assert printed["diff_settle_us"] == pytest.approx(0.5 * math.log(2), rel=1e-3)
    assert printed["gate_settle_us"] == pytest.approx(1e6 * gate_tau * math.log(600), rel=1e-3)
    assert printed["cm_final_v"] == pytest.approx(0.5)
    assert printed["diff_final_mv"] == pytest.approx(0.1)
    assert printed["gate_final_v"] == pytest.approx(0.73)


def test_powerup_takes_the_last_exit(tmp_path, capsys):
    # A triangle of 5 mV from 150 to 152 us on a settled gate falls back inside 1 mV at 151.8 us.
    write_powerup(tmp_path, {"cm": 1e-6, "diff": 1e-6, "gate": 1e-6})
    record = measure.read_table(tmp_path / "powerup.dat")
    bump = 5e-3 * np.clip(1 - np.abs(POWERUP_TIME - 151e-6) / 1e-6, 0, None)
    write_record(tmp_path / "powerup.dat", "time", POWERUP_TIME,
                 **{name: values for name, values in record.items() if name != "time"} | {"gate": record["gate"] + bump})
    assert post.main(["powerup", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["gate_settle_us"] == pytest.approx(151.8, abs=1e-3)


def test_powerup_fails_on_a_trace_outside_the_band_at_the_end(tmp_path, capsys):
    write_powerup(tmp_path, {"cm": 1e-6, "diff": 1e-6, "gate": 200e-6})
    assert post.main(["powerup", "--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "gate" in captured.err and "has not settled" in captured.err


def test_powerup_fails_on_a_trace_that_settles_too_late_to_be_seen(tmp_path, capsys):
    # Inside 1 mV at 60 ln(600) = 384 us, 16 us before the end and under the 50 us hold.
    write_powerup(tmp_path, {"cm": 1e-6, "diff": 1e-6, "gate": 60e-6})
    assert post.main(["powerup", "--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "gate" in captured.err and "hold" in captured.err


def test_powerup_fails_on_a_missing_record(tmp_path):
    shutil.copy(CASES / "powerup_run.log", tmp_path / "run.log")
    assert post.main(["powerup", "--dir", str(tmp_path)]) != 0


def test_powerup_fails_on_a_garbled_record(tmp_path):
    shutil.copy(CASES / "powerup_run.log", tmp_path / "run.log")
    shutil.copy(CASES / "garbled_powerup.dat", tmp_path / "powerup.dat")
    assert post.main(["powerup", "--dir", str(tmp_path)]) != 0


def test_powerup_fails_without_a_log(tmp_path):
    write_powerup(tmp_path, {"cm": 1e-6, "diff": 1e-6, "gate": 20e-6}, log=None)
    assert post.main(["powerup", "--dir", str(tmp_path)]) != 0


def test_powerup_fails_on_a_transient_operating_point(tmp_path):
    write_powerup(tmp_path, {"cm": 1e-6, "diff": 1e-6, "gate": 20e-6})
    with open(tmp_path / "run.log", "a") as log:
        log.write("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert post.main(["powerup", "--dir", str(tmp_path)]) != 0
# POWER-UP GAIN

REFERENCE_START = 390e-6
REFERENCE_HEIGHT = 83e-3


def gain_time(starts):
    coarse = np.arange(1, 8001) * 50e-9
    fine = [start + np.append(np.arange(-20, 1001) * 50e-12, 1e-12) for start in starts]
    return np.unique(np.round(np.concatenate([coarse, *fine]), 15))


def hit_shape(time, start):
    x = np.clip((time - start) / 9e-9, 0, None)
    return x ** 4 * np.exp(4 * (1 - x))


def write_powerup_gain(folder, gains, reference=REFERENCE_HEIGHT, gate_error=-0.6, responses=None,
                       log=CASES / "powerup_run.log"):
    """Hits at the keys of gains (in us) with those heights in % of the reference, which is the last hit.

    responses maps further hit times (in us) to the output that each gives, a function of the time since it.
    """
    starts = [1e-6 * start for start in gains] + [REFERENCE_START]
    time = gain_time(starts + [1e-6 * start for start in responses or {}])
    diff = 1e-4 + 2e-4 * np.exp(-time / 20e-6)
    hit = np.zeros_like(time)
    for start, height in zip(starts, [REFERENCE_HEIGHT * gain / 100 for gain in gains.values()] + [reference]):
        diff += height * hit_shape(time, start)
        hit[(time > start + 0.5e-12) & (time <= start + 100e-12)] = 8.5e-6
    for start, response in (responses or {}).items():
        diff += response(time - 1e-6 * start)
        hit[(time > 1e-6 * start + 0.5e-12) & (time <= 1e-6 * start + 100e-12)] = 8.5e-6
    gate = 0.73 + gate_error * np.exp(-time / 20e-6)
    write_record(folder / "powerup_gain.dat", "time", time, diff=diff, hit=hit, gate=gate,
                 gate_working=np.full_like(time, 0.73))
    if log:
        shutil.copy(log, folder / "run.log")


def test_powerup_gain_of_known_hits(tmp_path, capsys):
    gains = {5: 0.0, 10: -50.0, 20: 98.5, 40: 100.6, 80: 99.8}
    write_powerup_gain(tmp_path, gains)
    assert post.main(["powerup_gain", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert len(printed) == 3 * len(gains) + 2
    assert "peak_5us_ns" not in printed
    for start, gain in gains.items():
        assert printed[f"gain_{start}us_pct"] == pytest.approx(gain, abs=1e-3)
        assert printed[f"gate_{start}us_mv"] == pytest.approx(-600 * math.exp(-start / 20), rel=1e-5)
        if gain:
            assert printed[f"peak_{start}us_ns"] == pytest.approx(9, abs=0.01)
    assert printed["reference_mv"] == pytest.approx(83, abs=1e-4)
    assert printed["reference_ns"] == pytest.approx(9, abs=0.01)
    assert printed["gain_settle_us"] == pytest.approx(40)


@pytest.mark.parametrize("gains, settle", [
    ({20: 99.5, 40: 102.0, 80: 100.2}, 80),
    ({20: 102.0, 40: 99.5, 80: 100.2}, 40),
    ({20: 99.5, 40: 100.6, 80: 99.2}, 20),
])
def test_powerup_gain_settles_at_the_first_hit_of_the_last_run_inside_the_band(tmp_path, capsys, gains, settle):
    write_powerup_gain(tmp_path, gains)
    assert post.main(["powerup_gain", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["gain_settle_us"] == pytest.approx(settle)


def test_powerup_gain_fails_when_the_last_early_hit_is_outside_the_band(tmp_path, capsys):
    write_powerup_gain(tmp_path, {20: 99.5, 40: 100.2, 80: 98.7})
    assert post.main(["powerup_gain", "--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "80 us" in captured.err and "not seen to settle" in captured.err


def test_powerup_gain_fails_on_a_peak_outside_its_window(tmp_path, capsys):
    # A step of 40 mV that is still rising 50 ns after the hit at 20 us has no peak in the window.
    step = {20: lambda since: 40e-3 * np.clip(since / 200e-9, 0, 1)}
    write_powerup_gain(tmp_path, {10: 100.0, 40: 100.0}, responses=step)
    assert post.main(["powerup_gain", "--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "20 us" in captured.err and "edge" in captured.err


def test_powerup_gain_fails_on_a_negative_reference(tmp_path, capsys):
    write_powerup_gain(tmp_path, {20: 100.0, 40: 100.0}, reference=-REFERENCE_HEIGHT)
    assert post.main(["powerup_gain", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_powerup_gain_fails_on_a_reference_before_the_gates_settle(tmp_path, capsys):
    # 5 mV off at 390 us
    write_powerup_gain(tmp_path, {20: 100.0, 40: 100.0}, gate_error=-5e-3 * math.exp(19.5))
    assert post.main(["powerup_gain", "--dir", str(tmp_path)]) != 0
    assert "reference" in capsys.readouterr().err


@pytest.mark.parametrize("gains", [{}, {20: 100.0, 21: 100.0}, {20: 100.0, 389: 100.0}])
def test_powerup_gain_fails_without_early_hits_or_on_hits_too_close(tmp_path, capsys, gains):
    write_powerup_gain(tmp_path, gains)
    assert post.main(["powerup_gain", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_powerup_gain_fails_on_a_record_that_ends_at_the_reference(tmp_path):
    write_powerup_gain(tmp_path, {20: 100.0, 40: 100.0})
    record = measure.read_table(tmp_path / "powerup_gain.dat")
    kept = record["time"] < REFERENCE_START + 20e-9
    write_record(tmp_path / "powerup_gain.dat", "time", record["time"][kept],
                 **{name: values[kept] for name, values in record.items() if name != "time"})
    assert post.main(["powerup_gain", "--dir", str(tmp_path)]) != 0


def test_powerup_gain_fails_on_a_missing_record(tmp_path):
    shutil.copy(CASES / "powerup_run.log", tmp_path / "run.log")
    assert post.main(["powerup_gain", "--dir", str(tmp_path)]) != 0


def test_powerup_gain_fails_on_a_garbled_record(tmp_path):
    shutil.copy(CASES / "powerup_run.log", tmp_path / "run.log")
    shutil.copy(CASES / "garbled_powerup_gain.dat", tmp_path / "powerup_gain.dat")
    assert post.main(["powerup_gain", "--dir", str(tmp_path)]) != 0


def test_powerup_gain_fails_without_a_log(tmp_path):
    write_powerup_gain(tmp_path, {20: 100.0, 40: 100.0}, log=None)
    assert post.main(["powerup_gain", "--dir", str(tmp_path)]) != 0


def test_powerup_gain_fails_on_a_transient_operating_point(tmp_path):
    write_powerup_gain(tmp_path, {20: 100.0, 40: 100.0})
    with open(tmp_path / "run.log", "a") as log:
        log.write("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert post.main(["powerup_gain", "--dir", str(tmp_path)]) != 0


# CHARGE SWEEP

def sweep_record(time, height, residual, dip=0.0):
    """A pulse of height at 9 ns after the hit, a dip of depth dip 50 ns after the hit, and a step to residual %
    of the height that is complete 100 ns after the peak."""
    x = np.clip((time - START) / 9e-9, 0, None)
    pulse = height * x ** 4 * np.exp(4 * (1 - x))
    trough = -dip * np.exp(-((time - START - 50e-9) / 8e-9) ** 2)
    step = residual / 100 * height * (1 + np.tanh((time - START - 90e-9) / 2e-9)) / 2
    return 0.4 + pulse + trough + step


def test_charge_sweep_prints_each_charge(tmp_path, capsys):
    time = np.arange(0, 250e-9, 20e-12)
    expected = {}
    for index, charge in enumerate(post.CHARGES_FC):
        height = 3.3e-3 * charge
        canceller, output, dip = 0.2 + 0.1 * index, -0.3 - 0.2 * index, 1e-3 * (1 + index)
        expected[charge] = (canceller, output, 1e3 * dip, 100 * dip / height)
        write_record(tmp_path / f"charge_{charge:g}.dat", "time", time,
                     vcanc=sweep_record(time, height / 3, canceller),
                     vout=sweep_record(time, height, output, dip))
    assert post.main(["charge_sweep", "--dir", str(tmp_path), "--start", "20n"]) == 0
    printed = figures(capsys)
    assert len(printed) == 4 * len(post.CHARGES_FC)
    for charge, (canceller, output, depth, share) in expected.items():
        assert printed[f"rcanc_{charge:g}_pct"] == pytest.approx(canceller, abs=1e-3)
        assert printed[f"rout_{charge:g}_pct"] == pytest.approx(output, abs=1e-3)
        assert printed[f"undershoot_{charge:g}_mv"] == pytest.approx(depth, rel=2e-3)
        assert printed[f"undershoot_{charge:g}_pct"] == pytest.approx(share, rel=2e-3)


def test_charge_sweep_fails_on_a_missing_or_garbled_record(tmp_path):
    time = np.arange(0, 250e-9, 20e-12)
    for charge in post.CHARGES_FC:
        record = sweep_record(time, 1e-3 * charge, 0.2, 1e-3)
        write_record(tmp_path / f"charge_{charge:g}.dat", "time", time, vcanc=record, vout=record)
    (tmp_path / "charge_15.dat").unlink()
    assert post.main(["charge_sweep", "--dir", str(tmp_path)]) != 0
    shutil.copyfile(Path(__file__).parent / "cases" / "garbled_pulse.dat", tmp_path / "charge_15.dat")
    assert post.main(["charge_sweep", "--dir", str(tmp_path)]) != 0


def test_charge_sweep_deck_writes_the_charges_that_post_reads():
    deck = (Path(__file__).parents[1] / "benches" / "charge_sweep.sp").read_text()
    written = [float(charge) for charge in re.findall(r"^wrdata charge_(\d+)\.dat vcanc vout$", deck, re.MULTILINE)]
    assert written == list(post.CHARGES_FC)
    assert f".param code=4 charge={post.CHARGES_FC[0]}f" in deck
    assert re.findall(r"^alterparam charge=(\d+)f$", deck, re.MULTILINE) == [f"{q:g}" for q in post.CHARGES_FC[1:]]
