"""Pulse, residual, noise and small-signal figures from ngspice data."""

import math
from pathlib import Path

import numpy as np
from scipy import optimize

ELECTRON = 1.602176634e-19
BASELINE_WINDOW = 10e-9
RESIDUAL_DELAY = 100e-9
TAIL_START = 20e-9
TAIL_STOP = 300e-9
LATE_START = 150e-9
LATE_STOP = 300e-9
NETWORK_POLE = 58.82e-9  # canceller network at code 4, nominal rhigh and cmim
POLE_SPREAD = (0.5, 2.0)  # the kit's rhigh*cmim spread of 0.59 to 1.60, with room for the pole error
UPSTREAM_TAIL = (60e-9, 1e-6)
TAIL_SEPARATION = 1.25  # least upstream tail over the slowest network pole


class MeasurementError(ValueError):
    """A record that cannot give the figure asked of it."""


# RECORDS

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector is written as two columns of the same name and is read back as one complex column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few lines")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {' '.join(words)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds nan or inf")
    table = {}
    column_index = 0
    while column_index < len(names):
        name = names[column_index]
        if column_index + 1 < len(names) and names[column_index + 1] == name:
            table[name] = data[:, column_index] + 1j * data[:, column_index + 1]  # complex: real, imaginary
            column_index += 2
        else:
            table[name] = data[:, column_index]
            column_index += 1
    return table


def column(table, name, path="record"):
    if name not in table:
        raise MeasurementError(f"{path}: no column {name} (has {', '.join(table)})")
    return table[name]


def _check_time(time):
    if time.ndim != 1 or len(time) < 3 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")


# PULSE

def baseline(time, value, start):
    """Mean level over the window just before the hit."""
    _check_time(time)
    window = (time >= start - BASELINE_WINDOW) & (time < start)
    if not np.any(window):
        raise MeasurementError(f"no samples before the hit at {start:g} s")
    return float(np.mean(value[window]))


def peak(time, value, start):
    """Signed extreme after the hit, as (time from the hit, height above the baseline).

    The extreme of largest magnitude is taken, so a pulse of the wrong polarity gives a negative height.
    The time is refined by a parabola through the three samples around the extreme.
    """
    base = baseline(time, value, start)
    after = np.nonzero(time >= start)[0]
    if len(after) < 3:
        raise MeasurementError("record ends at the hit")
    excursion = value[after] - base
    index = after[int(np.argmax(np.abs(excursion)))]
    if index in (after[0], len(time) - 1):
        raise MeasurementError("extreme at the edge of the record")
    return _vertex(time, value - base, index, start)


def hit_peak(time, value, start, span, floor=0.0):
    """Signed extreme within span after a hit, as (time from the hit, height above the level just before it).

    An excursion of at most floor is no pulse, and is given as it is wherever it lies, so a channel that
    does not respond reads near zero. A larger extreme on the edge of the window is a pulse whose peak the
    window misses, and is refused.
    """
    base = baseline(time, value, start)
    if time[-1] < start + span:
        raise MeasurementError(f"record ends before {start + span:g} s")
    window = np.nonzero((time >= start) & (time <= start + span))[0]
    if len(window) < 5:
        raise MeasurementError(f"{len(window)} samples within {span:g} s after the hit")
    index = window[int(np.argmax(np.abs(value[window] - base)))]
    if index in (window[0], window[-1]):
        if abs(value[index] - base) <= floor:
            return float(time[index] - start), float(value[index] - base)
        raise MeasurementError(f"extreme at the edge of the {span:g} s window, so its peak is not in it")
    return _vertex(time, value - base, index, start)


def _vertex(time, level, index, start):
    """Time from start and height of the parabola through the samples around index, or of the sample.

    The parabola is fitted in time from the middle sample, because squares of absolute times late in a
    long record cancel to a few digits.
    """
    left, middle, right = level[index - 1:index + 2]
    before, after = time[index - 1] - time[index], time[index + 1] - time[index]
    a = ((right - middle) / after - (left - middle) / before) / (after - before)
    b = (left - middle) / before - a * before
    if a != 0:
        vertex = -b / (2 * a)
        if before <= vertex <= after:
            return float(time[index] - start + vertex), float(middle - b * b / (4 * a))
    return float(time[index] - start), float(middle)


def level_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"record does not reach {when:g} s")
    return float(np.interp(when, time, value))


def residual_pct(time, value, start, delay=RESIDUAL_DELAY):
    """Level a fixed delay after the peak, less the baseline, in % of the peak height."""
    base = baseline(time, value, start)
    peak_time, height = peak(time, value, start)
    if height == 0:
        raise MeasurementError("no pulse")
    return 100 * (level_at(time, value, start + peak_time + delay) - base) / height


def tail_rms_pct(time, value, start, first=TAIL_START, last=TAIL_STOP):
    """Rms of the output from first to last after the peak, less the baseline, in % of the peak height."""
    _, level, height = late_window(time, value, start, first, last, points=2001)
    return 100 * float(np.sqrt(np.mean((level / height) ** 2)))


# TRIM

def network_scale(code):
    """Canceller network pole at a code over its pole at code 4."""
    return (0.8 + 0.0571 * code) / (0.8 + 0.0571 * 4)


def late_window(time, value, start, first=LATE_START, last=LATE_STOP, points=601):
    """Time from the window start, level above the baseline and peak height, from first to last after the peak."""
    base = baseline(time, value, start)
    peak_time, height = peak(time, value, start)
    if height == 0:
        raise MeasurementError("no pulse")
    begin, end = start + peak_time + first, start + peak_time + last
    if end > time[-1]:
        raise MeasurementError(f"record does not reach {end:g} s")
    grid = np.linspace(begin, end, points)
    return grid - begin, np.interp(grid, time, value) - base, height


def _tail_model(windows, network_pole, upstream_tail):
    """Least-squares fit of every code's window for a given pair of time constants; (residual, constant)."""
    codes = sorted(windows)
    rows = sum(len(windows[code][0]) for code in codes)
    design = np.zeros((rows, 2 * len(codes) + 1))
    target = np.zeros(rows)
    row = 0
    for index, code in enumerate(codes):
        offset, level = windows[code][:2]
        span = slice(row, row + len(offset))
        design[span, 2 * index] = np.exp(-offset / (network_pole * network_scale(code)))
        design[span, 2 * index + 1] = np.exp(-offset / upstream_tail)
        target[span] = level
        row += len(offset)
    design[:, -1] = 1
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    return float(np.sum((design @ solution - target) ** 2)), float(solution[-1])


def tail_constant(windows):
    """Constant under the late windows of several codes in volts, the network pole at code 4 and the upstream tail.

    windows maps each code to (time from the window start, level above the baseline). Every window is fitted
    as A exp(-t/tau) + B exp(-t/T) + C with tau the network pole scaled by code, T the integrators' tail that
    the zero should cancel, and tau, T and C shared by the codes. A and B are each code's own.
    Over 150 ns one record cannot tell T from a constant, so C is taken from codes whose poles differ.
    """
    if len(windows) < 3:
        raise MeasurementError(f"the tail constant needs at least three codes, got {len(windows)}")
    slowest = max(network_scale(code) for code in windows)
    poles = NETWORK_POLE * np.geomspace(*POLE_SPREAD, 41)
    tails = np.geomspace(*UPSTREAM_TAIL, 61)
    best = None
    for pole in poles:
        for tail in tails[tails >= TAIL_SEPARATION * pole * slowest]:
            residual, _ = _tail_model(windows, pole, tail)
            if best is None or residual < best[0]:
                best = (residual, pole, tail)
    if best is None:
        raise MeasurementError("no pair of time constants to fit")

    # Refine inside the grid
    def cost(logs):
        pole, tail = np.exp(logs)
        if tail < TAIL_SEPARATION * pole * slowest:
            return np.inf
        return _tail_model(windows, pole, tail)[0]

    bounds = [tuple(np.log(NETWORK_POLE * np.array(POLE_SPREAD))), tuple(np.log(UPSTREAM_TAIL))]
    refined = optimize.minimize(cost, np.log(best[1:]), method="Nelder-Mead", bounds=bounds,
                                options={"xatol": 1e-4, "fatol": 1e-12 * best[0], "maxiter": 400})
    pole, tail = np.exp(refined.x) if refined.fun <= best[0] else best[1:]

    # A time constant on its bound means that the windows do not hold both decays, and the constant is then
    # whatever the bound makes it, so the fit is refused.
    def near(value, edge):
        return abs(math.log(value / edge)) < 0.01

    if any(near(pole, NETWORK_POLE * edge) for edge in POLE_SPREAD) or \
            any(near(tail, edge) for edge in (*UPSTREAM_TAIL, TAIL_SEPARATION * pole * slowest)):
        raise MeasurementError(f"tail fit ends on a bound (network pole {pole:.3g} s at code 4, "
                               f"upstream tail {tail:.3g} s)")
    residual, constant = _tail_model(windows, pole, tail)
    if not all(math.isfinite(number) for number in (residual, constant)):
        raise MeasurementError("tail fit gave no finite constant")
    return constant, float(pole), float(tail)


def best_code(rms_by_code):
    """The code with the least tail rms; a tie goes to the code nearer the untrimmed state 4."""
    if not rms_by_code:
        raise MeasurementError("no code was run")
    for code, rms in rms_by_code.items():
        if not 0 <= code <= 7:
            raise MeasurementError(f"code {code} out of range")
        if not math.isfinite(rms) or rms < 0:
            raise MeasurementError(f"code {code}: rms {rms}")
    return min(sorted(rms_by_code), key=lambda code: (rms_by_code[code], abs(code - 4)))


# NOISE

def enc_electrons(noise_rms, delta_peak, delta_charge):
    """Output noise over the output peak per electron of a small delta charge."""
    if noise_rms <= 0 or not math.isfinite(noise_rms):
        raise MeasurementError(f"output noise {noise_rms}")
    if delta_peak <= 0 or delta_charge <= 0:
        raise MeasurementError("the delta pulse must be positive at the output")
    return noise_rms / (delta_peak / (delta_charge / ELECTRON))


def integrated_rms(frequency, density):
    """Rms of a noise density in V/sqrt(Hz), integrated by the trapezoid rule."""
    _check_time(frequency)
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


# SMALL SIGNAL

def band_db(frequency, ratio, low, high):
    """20 log10 |ratio| at the points from low to high."""
    band = (frequency >= low) & (frequency <= high)
    if not np.any(band):
        raise MeasurementError(f"no points from {low:g} to {high:g} Hz")
    return 20 * np.log10(np.abs(ratio[band]))


def least_db(frequency, ratio, low, high):
    """Least 20 log10 |ratio| between low and high."""
    return float(np.min(band_db(frequency, ratio, low, high)))


def largest_db(frequency, ratio, low, high):
    """Largest 20 log10 |ratio| between low and high."""
    return float(np.max(band_db(frequency, ratio, low, high)))


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a loop gain T (negative feedback, T = -return ratio) at its first unity crossing."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain below one at the lowest frequency")
    crossing = np.nonzero(magnitude < 1)[0]
    if len(crossing) == 0:
        raise MeasurementError("loop gain never falls below one")
    index = crossing[0]
    phase = np.unwrap(np.angle(loop_gain))
    phase = phase - 2 * math.pi * round(phase[0] / (2 * math.pi))
    if abs(phase[0]) > math.pi / 2:
        raise MeasurementError("loop gain is not positive at the lowest frequency")
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    at_crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180 + math.degrees(at_crossing))


# START-UP

def settling_time(time, level, target, tolerance=0.02, floor=10e-3):
    """Time after which a level stays within tolerance of its working target, and whether it settled.

    The target is the working operating point's level. A record that has not settled by its end, or whose
    target is under floor (no working point at all), gives its end time, a lower bound, with settled False.
    """
    _check_time(time)
    if not target >= floor:
        return float(time[-1]), False
    outside = np.nonzero(np.abs(level - target) > tolerance * target)[0]
    if len(outside) == 0:
        return float(time[0]), True
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1]), False
    return float(time[last + 1]), True


# POWER-UP

def band_exit(time, value, target, band, hold):
    """Time at which a trace last leaves the band target +- band, interpolated between samples.

    A trace that ends outside the band, or has been back inside it for less than hold at the end of the
    record, has not settled and is refused.
    """
    _check_time(time)
    if not band > 0:
        raise MeasurementError(f"band {band}")
    error = value - target
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError(f"{1e3 * error[-1]:+.3g} mV off its working value {target:.6g} V at the end "
                               f"of the record ({1e6 * time[-1]:.4g} us), so it has not settled")
    side = math.copysign(band, error[last])
    fraction = (side - error[last]) / (error[last + 1] - error[last])
    leaves = float(time[last] + fraction * (time[last + 1] - time[last]))
    if time[-1] - leaves < hold:
        raise MeasurementError(f"back inside the band at {1e6 * leaves:.4g} us, {1e6 * (time[-1] - leaves):.3g} us "
                               f"before the end of the record, under the {1e6 * hold:.3g} us hold, "
                               f"so its settling is not seen")
    return leaves
