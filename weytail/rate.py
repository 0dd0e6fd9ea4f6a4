"""The channel's model under Landau-like hits at a 2 MHz mean rate, and the output baseline between hits.

    python3 -m weytail.rate [--code N] [--hits 1000]

The code comes from the transistor channel's trim search and the model's parameters from the block
benches at that code, as in weytail.model. Prints 'name = value' lines and exits non-zero when a
simulation, a fit or a record fails.
"""

import sys
from pathlib import Path

import numpy as np
from scipy import stats

from . import blocks, measure, model, trim

RATE = 2e6
MOST_PROBABLE = 10e-15
WIDTH = 2e-15  # Landau scale; before the cut below, one hit in 36 passes 60 fC
LARGEST = 120e-15  # twice the specified range; the model's stages do not saturate, so larger draws are redrawn
LANDAU_MODE = -0.22278  # mode of the standard Landau density
HIT_TRAIN_SEED = 20261222
SETTLING_HITS = 250  # over 6 time constants of integrator_a's input coupling at 2 MHz
MEASURED_HITS = 1000
RECTANGLE = 100e-12
EDGE = 1e-12
SAMPLE_BEFORE = 1e-9
QUIET = 100e-9  # the residual's delay after the peak
TAIL_AFTER = 2e-6

# The hit current of the fixtures' straw_hit, (q/47.29 ns)(1.49 ns delta + exp(-t/13.2 ns) + 0.2 exp(-t/163 ns)),
# for a whole train: the charge rectangles drive the delta directly and two RC sections for the tails.
TRAIN = """Vtrain train 0 PWL(
{points})
Gdelta near 0 train 0 {{1.49n/47.29n}}
Gfast_in 0 fast train 0 1
Rfast fast 0 1
Cfast fast 0 13.2n
Gfast near 0 fast 0 {{13.2n/47.29n}}
Gslow_in 0 slow train 0 1
Rslow slow 0 1
Cslow slow 0 163n
Gslow near 0 slow 0 {{0.2*163n/47.29n}}"""


def hit_train(hits, seed=HIT_TRAIN_SEED, rate=RATE):
    """Hit times (s) and charges (C): exponential spacing and a Landau density cut at LARGEST."""
    generator = np.random.default_rng(seed)
    spacing = generator.exponential(1 / rate, hits)
    spacing[0] = max(spacing[0], 1e-6)  # the first hit after 1 us of idle output
    charges = np.empty(0)
    while len(charges) < hits:
        draw = stats.landau.rvs(size=hits, random_state=generator)
        draw = MOST_PROBABLE + WIDTH * (draw - LANDAU_MODE)
        charges = np.concatenate([charges, draw[(draw > 0) & (draw <= LARGEST)]])
    times = np.cumsum(spacing)

    # Two rectangles must not overlap in one PWL source, so a hit within 0.2 ns of the last one waits.
    for index in range(1, hits):
        times[index] = max(times[index], times[index - 1] + 2 * RECTANGLE)
    return times, charges[:hits]


def pwl_points(times, charges):
    """PWL lines of the train's rectangles, each of its hit's charge, in amperes."""
    lines = ["+ 0 0"]
    for time, charge in zip(times, charges):
        height = charge / RECTANGLE
        lines.append(f"+ {time:.12e} 0 {time + EDGE:.12e} {height:.6e} "
                     f"{time + RECTANGLE:.12e} {height:.6e} {time + RECTANGLE + EDGE:.12e} 0")
    return "\n".join(lines)


def baselines(time, vout, hits, idle, quiet=QUIET):
    """Output level SAMPLE_BEFORE ahead of each hit, less the idle level (V), and which hits had no other
    hit in the quiet time before them; those samples lie between pulses rather than on one."""
    if hits[0] - SAMPLE_BEFORE < time[0] or hits[-1] > time[-1]:
        raise measure.MeasurementError("the record does not span the hits")
    between = np.concatenate([[True], np.diff(hits) >= quiet])
    return np.interp(hits - SAMPLE_BEFORE, time, vout) - idle, between


def shift_figures(levels, gain):
    """Mean shift and rms spread of the baseline samples, in fC of hit charge for a gain in V/C."""
    if len(levels) < 2:
        raise measure.MeasurementError("too few baseline samples")
    if not gain > 0:
        raise measure.MeasurementError("the gain must be positive")
    return float(np.mean(levels)) / gain * 1e15, float(np.std(levels)) / gain * 1e15


def main(argv=None):
    parser = model.parser("weytail.rate")
    parser.add_argument("--hits", type=int, default=MEASURED_HITS, help="hits after the settling hits")
    args = parser.parse_args(argv)
    problem = model.missing_inputs(args)
    if problem:
        print(f"weytail.rate: {problem}", file=sys.stderr)
        return 2
    folder = Path(args.dir)
    try:
        code, found, _, osdi = model.fitted(args, transistors=False)

        # GAIN
        stimulus = model.HIT.format(charge=trim.CHARGE, start=f"{model.HIT_START * 1e9:g}n")
        single = model.run_model(folder, osdi, found, stimulus, "model_25fc.dat", "20p 420n 0 50p", "25 fC hit")
        _, height = measure.peak(single["time"], measure.column(single, "vout"), model.HIT_START)
        gain = height / 25e-15

        # HIT TRAIN
        times, charges = hit_train(SETTLING_HITS + args.hits)
        stop = times[-1] + TAIL_AFTER
        train = model.run_model(folder, osdi, found, TRAIN.format(points=pwl_points(times, charges)),
                                "rate.dat", f"0.5n {stop:.9e} 0 2n", "hit train at 2 MHz")
        time, vout = train["time"], measure.column(train, "vout")
        idle = measure.level_at(time, vout, 0.5 * times[0])
        levels, between = baselines(time, vout, times, idle)
        kept = slice(SETTLING_HITS, None)
        samples = levels[kept][between[kept]]
        mean, spread = shift_figures(samples, gain)
    except (blocks.FitError, measure.MeasurementError) as failure:
        print(f"weytail.rate: {failure}", file=sys.stderr)
        return 1
    np.savetxt(folder / "rate_baseline.dat", np.column_stack([times[kept][between[kept]], samples]),
               header="time baseline", comments="", fmt="%.9e")
    (folder / "rate.dat").unlink()

    print(f"code = {code}")
    print(f"hits = {len(times) - SETTLING_HITS}")
    print(f"samples = {len(samples)}")
    print(f"rate_mhz = {1e-6 * (len(times) - SETTLING_HITS) / (times[-1] - times[SETTLING_HITS - 1]):.6g}")
    print(f"mean_charge_fc = {1e15 * np.mean(charges[SETTLING_HITS:]):.6g}")
    print(f"above_60fc = {int(np.count_nonzero(charges[SETTLING_HITS:] > 60e-15))}")
    print(f"gain_mv_fc = {gain * 1e-12:.6g}")
    print(f"baseline_mean_fc = {mean:.6g}")
    print(f"baseline_shift_fc = {abs(mean):.6g}")
    print(f"baseline_spread_fc = {spread:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
