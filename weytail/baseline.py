"""The restorer's share of the pulse: undershoot after the peak and the baseline loop's time constant."""

import numpy as np
from scipy import optimize

from . import measure

GRID = 0.1e-9
FIT_SPAN = 200e-9


def undershoot(time, value, start):
    """Deepest level after the peak, less the baseline, as (volts, fraction of the peak); negative below."""
    base = measure.baseline(time, value, start)
    peak_time, height = measure.peak(time, value, start)
    if height <= 0:
        raise measure.MeasurementError("the pulse must be positive")
    after = time > start + peak_time
    if np.count_nonzero(after) < 3:
        raise measure.MeasurementError("record ends at the peak")
    depth = float(np.min(value[after]) - base)
    return depth, depth / height


# BASELINE LOOP

def _sections(source, tau, pole, step):
    """A first-order low-pass of time constant pole, then a first-order high-pass of time constant tau."""
    smooth = np.empty_like(source)
    keep = pole / (pole + step)
    level = 0.0
    for index, sample in enumerate(source):
        level = keep * level + (1 - keep) * sample
        smooth[index] = level
    passed = np.empty_like(source)
    decay = tau / (tau + step)
    previous_in = previous_out = 0.0
    for index, sample in enumerate(smooth):
        previous_out = decay * (previous_out + sample - previous_in)
        previous_in = sample
        passed[index] = previous_out
    return passed


def loop_time_constant(time, source, output, start, span=FIT_SPAN):
    """Fit output = gain * highpass(tau) * lowpass(pole) of source, as (tau, pole, gain, misfit).

    Inside its linear zone the restorer acts as one high-pass on the canceller output, with its own
    output pole. Both records are taken less their baselines on a uniform grid from the hit to span
    after it; misfit is the rms error of the fit in fractions of the output's peak.
    """
    for record in (source, output):
        if len(record) != len(time):
            raise measure.MeasurementError("records and time differ in length")
    if start + span > time[-1]:
        raise measure.MeasurementError(f"record does not reach {start + span:g} s")
    grid = np.arange(start, start + span, GRID)
    drive = np.interp(grid, time, source) - measure.baseline(time, source, start)
    target = np.interp(grid, time, output) - measure.baseline(time, output, start)
    height = float(np.max(np.abs(target)))
    if height == 0 or not np.any(drive):
        raise measure.MeasurementError("no pulse")

    def model(tau, pole):
        shaped = _sections(drive, tau, pole, GRID)
        return float(np.dot(shaped, target) / np.dot(shaped, shaped)), shaped

    def error(parameters):
        gain, shaped = model(*np.exp(parameters))
        return (gain * shaped - target) / height

    guess = np.log([20e-9, 2e-9])
    bounds = (np.log([1e-9, 0.1e-9]), np.log([1e-6, 20e-9]))
    fit = optimize.least_squares(error, guess, bounds=bounds, x_scale=1.0)
    if not fit.success:
        raise measure.MeasurementError(f"time-constant fit failed: {fit.message}")
    tau, pole = np.exp(fit.x)
    gain, _ = model(tau, pole)
    misfit = float(np.sqrt(np.mean(fit.fun ** 2)))
    return float(tau), float(pole), gain, misfit
