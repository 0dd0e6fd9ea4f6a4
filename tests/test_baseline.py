import numpy as np
import pytest

from weytail import baseline, measure

START = 20e-9
STEP = 0.1e-9


def pulse(time, width=5e-9):
    x = np.clip((time - START) / width, 0, None)
    return 0.3 + 0.01 * x ** 4 * np.exp(4 * (1 - x))


def through_restorer(time, source, tau, pole=2e-9, gain=3.0):
    grid = np.arange(0, time[-1], STEP)
    shaped = baseline._sections(np.interp(grid, time, source - source[0]), tau, pole, STEP)
    return 0.5 + gain * np.interp(time, grid, shaped)


@pytest.fixture
def time():
    return np.arange(0, 400e-9, 50e-12)


# TIME CONSTANT

@pytest.mark.parametrize("tau", [10e-9, 20e-9, 40e-9])
def test_time_constant_of_a_known_high_pass(time, tau):
    source = pulse(time)
    fitted, pole, gain, misfit = baseline.loop_time_constant(time, source, through_restorer(time, source, tau), START)
    assert fitted == pytest.approx(tau, rel=0.02)
    assert pole == pytest.approx(2e-9, rel=0.05)
    assert gain == pytest.approx(3.0, rel=0.02)
    assert misfit < 1e-3


def test_time_constant_of_an_inverted_output_reads_a_negative_gain(time):
    source = pulse(time)
    output = 1.0 - through_restorer(time, source, 20e-9)
    _, _, gain, _ = baseline.loop_time_constant(time, source, output, START)
    assert gain == pytest.approx(-3.0, rel=0.02)


def test_time_constant_needs_a_long_enough_record(time):
    source = pulse(time)
    short = time < 150e-9
    with pytest.raises(measure.MeasurementError):
        baseline.loop_time_constant(time[short], source[short], through_restorer(time, source, 20e-9)[short], START)


# UNDERSHOOT

def test_undershoot_of_a_known_dip(time):
    value = pulse(time) - 0.003 * np.exp(-((time - 80e-9) / 10e-9) ** 2)
    depth, fraction = baseline.undershoot(time, value, START)
    assert depth == pytest.approx(-0.003, rel=0.01)
    assert fraction == pytest.approx(-0.3, rel=0.01)


def test_undershoot_refuses_a_negative_pulse(time):
    with pytest.raises(measure.MeasurementError):
        baseline.undershoot(time, 0.6 - pulse(time), START)


def test_shorter_time_constant_undershoots_deeper(time):
    source = pulse(time)
    _, short = baseline.undershoot(time, through_restorer(time, source, 10e-9), START)
    _, long = baseline.undershoot(time, through_restorer(time, source, 40e-9), START)
    assert short < long < 0
