import math

import numpy as np
import pytest

from weytail import measure, post

START = 20e-9
PEAK_TIME = 9e-9
HEIGHT = 0.05
RESIDUAL = 1.5
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def shaped(time, height=HEIGHT, peak_time=PEAK_TIME, residual=RESIDUAL):
    """A fourth-order semi-Gaussian peaking at peak_time, plus a ramp that is residual % of the peak
    100 ns after it and zero at it."""
    x = np.clip((time - START) / peak_time, 0, None)
    pulse = height * x ** 4 * np.exp(4 * (1 - x))
    ramp = np.where(time > START + peak_time, residual / 100 * height * (time - START - peak_time) / 100e-9, 0)
    return pulse + ramp + 0.3


@pytest.fixture
def time():
    return np.arange(0, 400e-9, 50e-12)


# PULSE

def test_peak_time_and_height(time):
    peak_time, height = measure.peak(time, shaped(time), START)
    assert peak_time == pytest.approx(PEAK_TIME, abs=20e-12)
    assert height == pytest.approx(HEIGHT, rel=2e-3)


def test_peak_of_a_pulse_twice_as_slow(time):
    peak_time, _ = measure.peak(time, shaped(time, peak_time=2 * PEAK_TIME), START)
    assert peak_time == pytest.approx(2 * PEAK_TIME, abs=20e-12)


def test_residual(time):
    assert measure.residual_pct(time, shaped(time), START) == pytest.approx(RESIDUAL, abs=0.01)


def test_swapped_sign_reads_negative_height(time):
    swapped = 0.6 - shaped(time)
    peak_time, height = measure.peak(time, swapped, START)
    assert height == pytest.approx(-HEIGHT, rel=2e-3)
    assert peak_time == pytest.approx(PEAK_TIME, abs=20e-12)
    assert measure.residual_pct(time, swapped, START) == pytest.approx(RESIDUAL, abs=0.01)


def test_tail_rms_of_a_ramp(time):
    # The ramp alone over 20 to 300 ns after the peak: rms of r (t/100 ns) is r sqrt((3^3 - 0.2^3)/(3 x 2.8)).
    expected = RESIDUAL * math.sqrt((3 ** 3 - 0.2 ** 3) / (3 * 2.8))
    assert measure.tail_rms_pct(time, shaped(time), START) == pytest.approx(expected, rel=5e-3)


def test_no_baseline_before_the_hit(time):
    with pytest.raises(measure.MeasurementError):
        measure.peak(time[time >= START], shaped(time)[time >= START], START)


def test_record_too_short_for_the_residual(time):
    short = time < START + 60e-9
    with pytest.raises(measure.MeasurementError):
        measure.residual_pct(time[short], shaped(time)[short], START)


# PICKING

def test_best_code_in_both_orders():
    assert measure.best_code({3: 0.5, 5: 0.7}) == 3
    assert measure.best_code({3: 0.7, 5: 0.5}) == 5
    assert measure.best_code({5: 0.7, 3: 0.5}) == 3


def test_best_code_tie_goes_to_the_untrimmed_side():
    assert measure.best_code({2: 0.5, 5: 0.5, 7: 0.5}) == 5


def test_best_code_refuses_garbage():
    for bad in ({}, {8: 0.1}, {4: float("nan")}, {4: -1.0}):
        with pytest.raises(measure.MeasurementError):
            measure.best_code(bad)


def test_least_db_in_both_orders():
    frequency = np.array([1e6, 10e6, 100e6])
    assert measure.least_db(frequency, np.array([100.0, 10.0, 1000.0]), 1e6, 100e6) == pytest.approx(20)
    assert measure.least_db(frequency, np.array([1000.0, 10.0, 100.0]), 1e6, 100e6) == pytest.approx(20)
    assert measure.least_db(frequency, np.array([10.0, 1000.0, 100.0]), 2e6, 100e6) == pytest.approx(40)


# NOISE

def test_enc_of_known_numbers():
    # 100 uV of noise and 10 mV for 0.1 fC (624.15 electrons) give 6.24 e.
    assert measure.enc_electrons(100e-6, 10e-3, 0.1e-15) == pytest.approx(6.2415, rel=1e-4)


def test_enc_refuses_a_negative_pulse():
    with pytest.raises(measure.MeasurementError):
        measure.enc_electrons(100e-6, -10e-3, 0.1e-15)


def test_integrated_white_noise():
    frequency = np.linspace(0, 1e6, 1001)
    assert measure.integrated_rms(frequency, np.full_like(frequency, 1e-8)) == pytest.approx(1e-5)


# LOOPS

def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 10, 4001)
    s = 2j * np.pi * frequency
    loop = 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))
    # Unity crossing of 1000 / ((jf/1e4)(1 + jf/1e7)) solved numerically.
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / 1e7))
    assert measure.phase_margin_deg(frequency, loop) == pytest.approx(expected, abs=0.3)


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(3, 9, 200)
    loop = -100 / (1 + 2j * np.pi * frequency / 1e5)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin_deg(frequency, loop)


# START-UP

def test_settling_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    level = 0.1 * (1 - np.exp(-time / 1e-6))
    settle, settled = measure.settling_time(time, level, 0.1)
    assert settled
    assert settle == pytest.approx(-1e-6 * math.log(0.02), abs=2e-8)


def test_dead_core_never_settles():
    time = np.linspace(0, 10e-6, 101)
    assert measure.settling_time(time, np.full_like(time, 1e-7), 0.1) == (10e-6, False)
    assert measure.settling_time(time, np.full_like(time, 1e-7), 1e-7) == (10e-6, False)


# RECORDS

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "pulse.dat")


def test_garbled_file_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_table(CASES / "garbled_pulse.dat")


def test_missing_column_fails():
    table = measure.read_table(CASES / "no_vout.dat")
    with pytest.raises(measure.MeasurementError):
        measure.column(table, "vout")


def test_post_fails_on_a_missing_record(tmp_path):
    assert post.main(["pulse", "--dir", str(tmp_path)]) != 0


def write_record(path, time, **columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def test_post_pulse_prints_the_gain(tmp_path, time, capsys):
    write_record(tmp_path / "pulse.dat", time, vout=shaped(time))
    assert post.main(["pulse", "--dir", str(tmp_path), "--charge", "25f"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_mv_fc"]) == pytest.approx(2.0, rel=2e-3)
    assert float(printed["peak_ns"]) == pytest.approx(9.0, abs=0.02)


# POWER-UP

@pytest.mark.parametrize("error", [0.3, -0.3])
def test_band_exit_of_an_exponential(error):
    time = np.linspace(0, 200e-6, 4001)
    value = 0.7 + error * np.exp(-time / 20e-6)
    assert measure.band_exit(time, value, 0.7, 1e-3, 50e-6) == pytest.approx(20e-6 * math.log(300), rel=1e-3)


def test_band_exit_of_a_trace_that_never_leaves():
    time = np.linspace(0, 200e-6, 4001)
    assert measure.band_exit(time, np.full_like(time, 0.7004), 0.7, 1e-3, 50e-6) == 0


def test_band_exit_refuses_a_trace_outside_at_the_end():
    time = np.linspace(0, 200e-6, 4001)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        measure.band_exit(time, 0.7 - 0.3 * np.exp(-time / 100e-6), 0.7, 1e-3, 50e-6)
