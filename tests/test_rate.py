import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from weytail import measure, rate

ROOT = Path(__file__).resolve().parents[1]


# HIT TRAIN

def test_the_train_repeats_from_its_seed():
    first = rate.hit_train(200)
    second = rate.hit_train(200)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert not np.array_equal(first[1], rate.hit_train(200, seed=rate.HIT_TRAIN_SEED + 1)[1])


def test_the_train_has_the_rate_and_the_landau_shape():
    times, charges = rate.hit_train(20000)
    assert len(times) == len(charges) == 20000
    assert np.mean(np.diff(times)) == pytest.approx(1 / rate.RATE, rel=0.03)
    assert np.min(np.diff(times)) >= 2 * rate.RECTANGLE * (1 - 1e-9)
    assert charges.min() > 0 and charges.max() <= rate.LARGEST
    counts, edges = np.histogram(charges, bins=np.arange(0, 40e-15, 1e-15))
    assert edges[np.argmax(counts)] + 0.5e-15 == pytest.approx(rate.MOST_PROBABLE, abs=1.5e-15)
    assert 0.01 < np.mean(charges > 60e-15) < 0.08


def test_pwl_rectangles_carry_each_charge():
    times, charges = np.array([1e-6, 1.5e-6]), np.array([10e-15, 30e-15])
    words = rate.pwl_points(times, charges).replace("+", " ").split()
    pairs = np.array(words, dtype=float).reshape(-1, 2)
    assert np.all(np.diff(pairs[:, 0]) > 0)
    area = np.trapezoid(pairs[:, 1], pairs[:, 0])
    assert area == pytest.approx(40e-15, rel=0.02)


# BASELINE

def test_baselines_sample_ahead_of_each_hit():
    time = np.linspace(0, 2e-6, 20001)
    vout = np.where(time < 1e-6, 1e-3, 3e-3)
    hits = np.array([0.5e-6, 0.55e-6, 1.2e-6, 1.25e-6, 1.5e-6])
    levels, between = rate.baselines(time, vout, hits, idle=1e-3)
    assert levels == pytest.approx([0, 0, 2e-3, 2e-3, 2e-3])
    assert list(between) == [True, False, True, False, True]


def test_baselines_need_the_whole_train():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasurementError):
        rate.baselines(time, np.zeros_like(time), np.array([0.5e-6, 1.2e-6]), idle=0)


@pytest.mark.parametrize("levels, mean", [([1e-3, 3e-3], 2e-3), ([3e-3, 1e-3], 2e-3), ([-1e-3, -3e-3], -2e-3)])
def test_shift_in_fc(levels, mean):
    gain = 3.3e-3 / 1e-15
    found_mean, spread = rate.shift_figures(np.array(levels), gain)
    assert found_mean == pytest.approx(mean / 3.3e-3)
    assert spread == pytest.approx(1e-3 / 3.3e-3)


def test_shift_needs_samples_and_a_gain():
    with pytest.raises(measure.MeasurementError):
        rate.shift_figures(np.array([1e-3]), 3.3e12)
    with pytest.raises(measure.MeasurementError):
        rate.shift_figures(np.array([1e-3, 2e-3]), 0.0)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_the_train_draws_the_fixture_hit(tmp_path):
    """One hit of the train and the fixtures' straw_hit, each into 1 ohm, carry the same current."""
    times, charges = np.array([20e-9]), np.array([25e-15])
    train = rate.TRAIN.format(points=rate.pwl_points(times, charges)).replace("near", "train_out")
    deck = tmp_path / "hit.sp"
    deck.write_text(f"""train against fixture
.include {ROOT}/benches/lib/fixtures.spice
{train}
Rtrain train_out 0 1
Xhit fixture_out 0 straw_hit q=25f t0=20n
Rfixture fixture_out 0 1
.control
set wr_singlescale
set wr_vecnames
tran 10p 1.2u 0 20p
let train = -v(train_out)
let fixture = -v(fixture_out)
wrdata {tmp_path}/hit.dat train fixture
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
    record = measure.read_table(tmp_path / "hit.dat")
    time, train, fixture = record["time"], record["train"], record["fixture"]
    assert np.trapezoid(train, time) == pytest.approx(np.trapezoid(fixture, time), rel=0.01)
    late = time > 25e-9
    assert np.abs(train[late] - fixture[late]).max() < 5e-4 * fixture.max()
