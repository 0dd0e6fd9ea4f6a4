"""Block responses of the channel and the model parameters fitted to them.

    python3 -m weytail.blocks [--code 4]

Each block's transfer is read at its own pins in the channel, with its real neighbours as source and load,
once with the baseline loop closed and once open. The restorer's transconductor is read in a copy of the
channel with its integrator node held. Prints 'name = value' lines and exits non-zero when a simulation or a
fit fails.
"""

import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from . import command, measure, probes

ROOT = Path(__file__).resolve().parents[1]
ZONE_FRACTION = 1.4722  # atanh(0.9): the zone is where the transconductor gives 90% of its limit

# The restorer's main pair takes its plus gate through a source that ramps the input slowly, while the
# integrator node is held at the baseline reference, so the held current is the transconductor's output.
# Then the input returns to zero and the held node is ramped by +-2 mV for the feedback gain. Both ramps
# sit in one transient, because a DC sweep of the open loop stops converging at slow near 14 mV and its
# fresh operating points warn of singular matrices on the extraction's resistor nodes.
ZONE_RAMP = "PWL(0 0 0.2u 0 1.2u -20m 3.2u 20m 3.3u 0)"
HOLD_RAMP = "PWL(0 0 3.4u 0 3.5u -2m 4.5u 2m)"
ZONE_WINDOW = (1.2e-6, 3.2e-6)
FEEDBACK_WINDOW = (3.5e-6, 4.5e-6)
ZONE_PROBE = probes.Probe("restorer", "inp", "inp_zone", "zone", gates=True, voltage=ZONE_RAMP)
ZONE_SPAN = 40e-3  # output span over which the current limit is read, about half a 25 fC peak

DECK = """Weytail block responses at code {code}
.include {header}
.include {netlist}
.include {root}/design/channel.spice
.include {root}/benches/lib/fixtures.spice
.param code={code}
Vsupply supply 0 {{vdd}}
Iac near 0 dc 0 ac 1
Xbed near pad supply outp outn 0 testbed

.options method=gear reltol=1e-4
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
{closed}
* The integrator capacitor is made 1 F, so the baseline loop is open at every frequency of the sweep.
alter @c.xbed.xchan.xrest.xci.c1[capacitance]=1
{open}
.endc
.end
"""

SWEEP = """ac dec 40 100 2g
let pin = i(v.xbed.vsense)
let vin = v(xbed.in)
let pre = v(xbed.xchan.sig) - v(xbed.xchan.dum)
let inta = v(xbed.xchan.inta_p) - v(xbed.xchan.inta_n)
let intb = v(xbed.xchan.intb_p) - v(xbed.xchan.intb_n)
let canc = v(xbed.xchan.canc_p) - v(xbed.xchan.canc_n)
let out = v(outp) - v(outn)
wrdata {name}.dat pin vin pre inta intb canc out"""

ZONE_DECK = """Weytail restorer transconductor and feedback in the channel at code {code}
.include {header}
.include zoned.spice
.include {root}/design/channel.spice
.include {root}/benches/lib/fixtures.spice
.param code={code}
Vsupply supply 0 {{vdd}}
Xbed near pad supply outp outn 0 testbed
Vhold xbed.xchan.xrest.ci xbed.xchan.xrest.vr {hold}

.options method=gear reltol=1e-4
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
tran 1n 4.5u 0 2n
let x = v(outp) - v(outn)
let current = i(vhold)
let held = v(xbed.xchan.xrest.ci) - v(xbed.xchan.xrest.vr)
wrdata zone_ramps.dat x current held
.endc
.end
"""


# FIT BANDS
# The fits stop at 100 MHz, because above it the parasitic poles that the forms leave out pull them away
# from the band that shapes the pulse.
TOP = 100e6
ZIN_BAND = (2e6, 100e6)
LOOP_BAND = (100e3, 30e6)  # from where the loop gain falls as 1/f to where it is under 0.2


class FitError(ValueError):
    """A response that the block's form cannot follow."""


# FORMS

def preamp(p, s):
    transimpedance, tau_pre, tau_follower = p
    return transimpedance / ((1 + s * tau_pre) * (1 + s * tau_follower))


def integrator_a(p, s):
    gain, tau_coupling, tau = p
    return gain * s * tau_coupling / (1 + s * tau_coupling) / (1 + s * tau)


def integrator_b(p, s):
    gain, tau_zero, tau, tau_pole = p
    return gain * (1 + s * tau_zero) / ((1 + s * tau) * (1 + s * tau_pole))


def canceller(p, s):
    gain, tau_zero, tau_pole, tau = p
    return gain * (1 + s * tau_zero) / ((1 + s * tau_pole) * (1 + s * tau))


def restorer(p, s):
    gain, tau = p
    return gain / (1 + s * tau)


def fit(frequency, response, form, start, low, high):
    """Least-squares fit of form to a complex response in a band, relative error; (parameters, worst %)."""
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 2 * len(start):
        raise FitError(f"too few points from {low:g} to {high:g} Hz")
    s = 2j * np.pi * frequency[band]
    target = response[band]
    scale = np.abs(np.asarray(start, dtype=float))

    def residual(x):
        error = (form(x * scale, s) - target) / np.abs(target)
        return np.concatenate([error.real, error.imag])

    found = optimize.least_squares(residual, np.ones(len(start)), x_scale="jac")
    if not found.success:
        raise FitError(f"{form.__name__}: {found.message}")
    parameters = found.x * scale
    if np.any(parameters <= 0):
        raise FitError(f"{form.__name__}: a parameter came out negative ({parameters})")
    worst = 100 * float(np.max(np.abs(form(parameters, s) - target) / np.abs(target)))
    return parameters, worst


def loop(p, s):
    """Baseline loop gain less the output pole: rate (1/s), mirror pole and reference zero."""
    rate, tau_mirror, tau_reference = p
    return rate * (1 - s * tau_reference) / (s * (1 + s * tau_mirror))


def loop_fit(frequency, closed, opened, tau_r, low=LOOP_BAND[0], high=LOOP_BAND[1]):
    """Fit of the baseline loop from the restorer's response with the loop closed and open.

    closed and opened are the restorer's output per canceller output; their ratio less one is the loop
    gain, which holds the restorer's own output pole as well, so that pole is taken out first.
    """
    gain = (opened / closed - 1) * (1 + 2j * np.pi * frequency * tau_r)
    start = [1 / 20e-9, 4e-9, 3e-9]
    return fit(frequency, gain, loop, start, low, high)


def parameters(closed, opened, zone):
    """The model's parameters from the two chain records and the restorer's zone figures.

    zone holds the zone, current limit and feedback gain of zone_figures. Returns (parameters in SI
    units by the model's names, worst fit error in % by block).
    """
    frequency = np.real(opened["frequency"])
    pin = opened["pin"]
    found, errors = {}, {}

    zin = opened["vin"] / pin
    band = (frequency >= ZIN_BAND[0] * (1 - 1e-9)) & (frequency <= ZIN_BAND[1] * (1 + 1e-9))
    if np.count_nonzero(band) < 10:
        raise FitError("too few points for the input resistance")
    found["rin"] = float(np.mean(np.real(zin[band])))
    errors["rin"] = 100 * float(np.max(np.abs(zin[band] - found["rin"]) / np.abs(zin[band])))

    # A hit draws current out of the pin, so the preamp pair's output per ampere drawn out is positive.
    p, errors["preamp"] = fit(frequency, opened["pre"] / -pin, preamp, [6e3, 2e-9, 0.5e-9], 100e3, TOP)
    found["transimpedance"], found["tau_pre"], found["tau_follower"] = p
    p, errors["integrator_a"] = fit(frequency, opened["inta"] / opened["pre"], integrator_a,
                                    [4, 20e-6, 2e-9], 100, TOP)
    found["gain_a"], found["tau_coupling"], found["tau_a"] = p
    p, errors["integrator_b"] = fit(frequency, opened["intb"] / opened["inta"], integrator_b,
                                    [0.7, 13e-9, 2.4e-9, 0.9e-9], 100e3, TOP)
    found["gain_b"], found["tau_zero_b"], found["tau_b"], found["tau_pole_b"] = p
    p, errors["canceller"] = fit(frequency, opened["canc"] / opened["intb"], canceller,
                                 [0.95, 163e-9, 60e-9, 2.5e-9], 1e3, TOP)
    found["gain_c"], found["tau_zero_c"], found["tau_pole_c"], found["tau_c"] = p
    p, errors["restorer"] = fit(frequency, opened["out"] / opened["canc"], restorer, [2.9, 1.5e-9], 1e3, TOP)
    found["gain_r"], found["tau_r"] = p

    p, errors["loop"] = loop_fit(frequency, closed["out"] / closed["canc"], opened["out"] / opened["canc"],
                                 found["tau_r"])
    rate, found["tau_mirror"], found["tau_reference"] = p
    found.update(zone)
    for name in ("zone", "current_limit", "feedback"):
        if not found[name] > 0:
            raise FitError(f"the zone deck gave {name} = {found[name]}")
    transconductance = ZONE_FRACTION * found["current_limit"] / found["zone"]
    found["c_integrator"] = found["feedback"] * transconductance / rate
    return found, errors


# FIGURES
# What the bench prints for each parameter, and in what unit.
UNITS = {"rin": ("rin_ohm", 1), "transimpedance": ("transimpedance_ohm", 1), "tau_pre": ("tau_pre_ns", 1e9),
         "tau_follower": ("tau_follower_ns", 1e9), "gain_a": ("gain_a", 1), "tau_coupling": ("tau_coupling_us", 1e6),
         "tau_a": ("tau_a_ns", 1e9), "gain_b": ("gain_b", 1), "tau_zero_b": ("tau_zero_b_ns", 1e9),
         "tau_b": ("tau_b_ns", 1e9), "tau_pole_b": ("tau_pole_b_ns", 1e9), "gain_c": ("gain_c", 1),
         "tau_zero_c": ("tau_zero_c_ns", 1e9), "tau_pole_c": ("tau_pole_c_ns", 1e9), "tau_c": ("tau_c_ns", 1e9),
         "gain_r": ("gain_r", 1), "tau_r": ("tau_r_ns", 1e9), "zone": ("zone_mv", 1e3),
         "current_limit": ("current_limit_ua", 1e6), "feedback": ("feedback", 1),
         "tau_mirror": ("tau_mirror_ns", 1e9), "tau_reference": ("tau_reference_ns", 1e9),
         "c_integrator": ("c_integrator_pf", 1e12)}


def figures(found, errors):
    lines = [f"{UNITS[name][0]} = {value * UNITS[name][1]:.6g}" for name, value in found.items()]
    lines += [f"fit_{block}_pct = {value:.4g}" for block, value in errors.items()]
    return lines


# SIMULATIONS

def window(record, start, stop):
    """The rows of a transient record from start to stop."""
    time = measure.column(record, "time")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise FitError(f"the record holds too few points from {start:g} to {stop:g} s")
    return {name: values[inside] for name, values in record.items()}


def zone_figures(curve, feedback, span=ZONE_SPAN):
    """Zone (V), current limit (A) and feedback gain from the transconductor ramp and the held-node ramp.

    curve holds the restorer output x and the held current along the ramp. The current limit is half the
    current's swing between x = -span and +span, and the zone the half-width in x between the points where
    the current reaches 90% of that swing either way. feedback holds x and the held node's voltage.
    """
    x, current = measure.column(curve, "x"), measure.column(curve, "current")
    order = np.argsort(x)
    x, current = x[order], current[order]
    if x[0] > -span or x[-1] < span:
        raise FitError(f"the ramp moves the output from {x[0]:.4g} to {x[-1]:.4g} V, not over +-{span:g} V")
    inside = (x >= -span) & (x <= span)
    x, current = x[inside], current[inside]
    direction = np.sign(current[-1] - current[0])
    if direction == 0 or np.any(np.diff(current) * direction < 0):
        raise FitError("the transconductor current does not move one way with the output")
    ends = np.interp([-span, span], x, current)
    middle, half = (ends[0] + ends[1]) / 2, abs(ends[1] - ends[0]) / 2
    fraction = (current - middle) / half * direction
    high = float(np.interp(0.9, fraction, x))
    low = float(np.interp(-0.9, fraction, x))
    level, held = measure.column(feedback, "x"), measure.column(feedback, "held")
    slope = -float(np.polyfit(held, level, 1)[0])
    return {"zone": (high - low) / 2, "current_limit": half, "feedback": slope}


def simulate(folder, header, netlist, code, root=ROOT):
    """Run both decks in folder; return (closed record, open record, zone figures) or raise FitError."""
    folder = Path(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    root = Path(root).resolve()
    deck = folder / "blocks.sp"
    deck.write_text(DECK.format(code=code, header=header, netlist=netlist, root=root,
                                closed=SWEEP.format(name="blocks_closed"), open=SWEEP.format(name="blocks_open")))
    _, failed = command.ngspice(folder, deck.name, "blocks.log")
    if failed:
        raise FitError(f"ngspice failed on {deck.name}: {failed[:3]}")
    try:
        (folder / "zoned.spice").write_text(probes.insert(netlist.read_text(), [ZONE_PROBE]))
    except probes.ProbeError as error:
        raise FitError(str(error)) from None
    (folder / "zone.sp").write_text(ZONE_DECK.format(code=code, header=header, root=root, hold=HOLD_RAMP))
    _, failed = command.ngspice(folder, "zone.sp", "zone.log")
    if failed:
        raise FitError(f"ngspice failed on zone.sp: {failed[:3]}")
    ramps = measure.read_table(folder / "zone_ramps.dat")
    curve, feedback = window(ramps, *ZONE_WINDOW), window(ramps, *FEEDBACK_WINDOW)
    zone = zone_figures(curve, feedback)
    return (measure.read_table(folder / "blocks_closed.dat"), measure.read_table(folder / "blocks_open.dat"), zone)


def measure_blocks(folder, header, netlist, code, root=ROOT):
    closed, opened, zone = simulate(folder, header, netlist, code, root)
    return parameters(closed, opened, zone)


def main(argv=None):
    parser = command.parser("weytail.blocks")
    parser.add_argument("--code", type=int, default=4, choices=range(8))
    args = parser.parse_args(argv)
    problem = command.missing_inputs(args)
    if problem:
        print(f"weytail.blocks: {problem}", file=sys.stderr)
        return 2
    try:
        found, errors = measure_blocks(args.dir, args.header, args.netlist, args.code)
    except (FitError, measure.MeasurementError) as error:
        print(f"weytail.blocks: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures(found, errors)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
