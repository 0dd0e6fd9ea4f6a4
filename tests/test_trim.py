import math

import numpy as np
import pytest

from weytail import measure, trim

START = 20e-9
PEAK_TIME = 9e-9
HEIGHT = 0.05
CONSTANT = -0.2  # % of the peak
NETWORK = 0.03  # network decay 150 ns after the peak, % of the peak
MISTRIM = 0.1  # upstream tail 150 ns after the peak, % of the peak per code away from the null
NULL = 3
UPSTREAM = 170e-9
WINDOW = 150e-9


def canceller(time, code, constant=CONSTANT, network=NETWORK, mistrim=MISTRIM):
    """A canceller pulse with a shoulder that grows with the code, the network decay, an upstream tail that
    nulls at code NULL, and a constant."""
    x = np.clip((time - START) / PEAK_TIME, 0, None)
    pulse = x ** 4 * np.exp(4 * (1 - x))
    after = np.clip(time - START - PEAK_TIME, 0, None)
    shoulder = 0.1 * measure.network_scale(code) ** 2 * (after / 10e-9) * np.exp(1 - after / 10e-9)
    late = after - WINDOW
    pole = measure.NETWORK_POLE * measure.network_scale(code)
    tail = np.where(after > 0, network * np.exp(-late / pole) + mistrim * (code - NULL) * np.exp(-late / UPSTREAM), 0)
    settled = np.where(after > 0, constant, 0)
    return 0.3 + HEIGHT * (pulse + shoulder + (tail + settled) / 100)


def channel(time, residual):
    x = np.clip((time - START) / PEAK_TIME, 0, None)
    after = np.clip(time - START - PEAK_TIME, 0, None)
    return 0.1 + 0.2 * (x ** 4 * np.exp(4 * (1 - x)) + residual / 100 * np.minimum(after / 100e-9, 1))


def write_record(path, time, **columns):
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(["time", *columns]) + "\n"
                    + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


@pytest.fixture
def time():
    return np.arange(0, 420e-9, 50e-12)


@pytest.fixture
def records(tmp_path, time):
    for code in range(8):
        write_record(tmp_path / f"trim_{code}.dat", time, vcanc=canceller(time, code),
                     vout=channel(time, 0.5 * (code - 2)))
    return tmp_path


def network_rms(code):
    # Rms of NETWORK exp(-t/tau) over the 150 ns window.
    tau = measure.NETWORK_POLE * measure.network_scale(code)
    return NETWORK * math.sqrt(tau / (2 * WINDOW) * (1 - math.exp(-2 * WINDOW / tau)))


# SEARCH

@pytest.mark.parametrize("codes", [list(range(8)), list(range(7, -1, -1))])
def test_search_finds_the_null_of_the_late_tail(records, codes):
    found = trim.search(records, codes)
    assert found.code == NULL
    assert found.tail == pytest.approx(network_rms(NULL), rel=0.05)
    assert found.constant == pytest.approx(CONSTANT, abs=0.005)
    assert found.residual == pytest.approx(0.5, abs=0.01)
    assert found.peak_time == pytest.approx(PEAK_TIME, abs=20e-12)
    assert list(found.rms) == codes
    assert found.rms[NULL - 1] > 4 * found.tail
    assert found.rms[NULL + 1] > 4 * found.tail
    assert found.rms[0] > found.rms[1] > found.rms[2]
    assert found.rms[7] > found.rms[6] > found.rms[5] > found.rms[4]


def test_old_window_and_a_kept_constant_pick_other_codes(records, time):
    # The shoulder makes the 20 ns window prefer the shortest network, and the constant makes an rms
    # that keeps it prefer a tail that offsets it.
    old = {code: measure.tail_rms_pct(time, canceller(time, code), START) for code in range(8)}
    assert measure.best_code(old) == 0
    kept = {}
    for code in range(8):
        _, level, height = measure.late_window(time, canceller(time, code), START)
        kept[code] = 100 * math.sqrt(np.mean(level ** 2)) / height
    assert measure.best_code(kept) > NULL + 1


def test_constant_of_the_opposite_sign(tmp_path, time):
    for code in range(8):
        write_record(tmp_path / f"trim_{code}.dat", time, vcanc=canceller(time, code, -CONSTANT),
                     vout=channel(time, 0.2))
    found = trim.search(tmp_path, range(8))
    assert found.code == NULL
    assert found.constant == pytest.approx(-CONSTANT, abs=0.005)


def test_tail_constant_in_both_orders(time):
    windows = {code: measure.late_window(time, canceller(time, code), START) for code in range(8)}
    ascending = measure.tail_constant(windows)
    descending = measure.tail_constant({code: windows[code] for code in reversed(range(8))})
    assert ascending == pytest.approx(descending, rel=1e-6)
    constant, pole, upstream = ascending
    assert 100 * constant / HEIGHT == pytest.approx(CONSTANT, abs=0.005)
    assert pole == pytest.approx(measure.NETWORK_POLE, rel=0.03)
    assert upstream == pytest.approx(UPSTREAM, rel=0.03)


def test_tie_goes_to_code_4(tmp_path, time):
    # Codes 2 and 4 have the same late tail and the null code is left out.
    for code in (1, 2, 4, 5):
        shape = {1: 0, 2: 2, 4: 2, 5: 5}[code]
        write_record(tmp_path / f"trim_{code}.dat", time, vcanc=canceller(time, shape), vout=channel(time, 0.1))
    found = trim.search(tmp_path, [1, 2, 4, 5])
    assert found.rms[2] == pytest.approx(found.rms[4], rel=1e-9)
    assert found.code == 4


# FAILURES

def test_missing_record_fails(records):
    (records / "trim_5.dat").unlink()
    with pytest.raises(measure.MeasurementError):
        trim.search(records, range(8))


def test_garbled_record_fails(records):
    text = (records / "trim_5.dat").read_text().splitlines()
    text[900] = text[900].split()[0] + " nonsense 0.1"
    (records / "trim_5.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasurementError):
        trim.search(records, range(8))


def test_record_without_the_canceller_fails(records, time):
    write_record(records / "trim_2.dat", time, vout=channel(time, 0.1))
    with pytest.raises(measure.MeasurementError):
        trim.search(records, range(8))


def test_short_record_fails(records, time):
    short = time < START + PEAK_TIME + 250e-9
    write_record(records / "trim_6.dat", time[short], vcanc=canceller(time, 6)[short], vout=channel(time, 0.1)[short])
    with pytest.raises(measure.MeasurementError):
        trim.search(records, range(8))


def test_two_codes_are_too_few(records):
    with pytest.raises(measure.MeasurementError):
        trim.search(records, [3, 4])


def test_ramps_give_no_constant(tmp_path, time):
    # A linear tail holds neither decay, so the fit ends on a bound and the search must fail.
    after = np.clip(time - START - PEAK_TIME, 0, None)
    for code, slope in ((3, 2.0), (4, -0.5), (5, 1.0)):
        ramp = canceller(time, code, 0, 0, 0) + HEIGHT * slope / 100 * after / 100e-9
        write_record(tmp_path / f"trim_{code}.dat", time, vcanc=ramp, vout=channel(time, 0.1))
    with pytest.raises(measure.MeasurementError):
        trim.search(tmp_path, [3, 4, 5])
