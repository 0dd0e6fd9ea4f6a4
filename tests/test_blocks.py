import numpy as np
import pytest

from weytail import blocks, measure

FREQUENCY = np.logspace(2, np.log10(2e9), 400)
S = 2j * np.pi * FREQUENCY

PREAMP = [5800.0, 1.7e-9, 0.7e-9]
INTEGRATOR_A = [4.3, 19.7e-6, 2.3e-9]
INTEGRATOR_B = [0.727, 13.3e-9, 2.45e-9, 0.9e-9]
CANCELLER = [0.947, 170e-9, 63e-9, 2.9e-9]
RESTORER = [2.89, 1.38e-9]
LOOP = [4.6e7, 5e-9, 2.2e-9]
ZONE = {"zone": 10e-3, "current_limit": 2.3e-6, "feedback": 0.46}


def chain(loop=LOOP, rin=290.0):
    """Records of an ideal chain with known block responses, loop open and closed."""
    pin = np.ones_like(S)
    pre = -pin * blocks.preamp(PREAMP, S)
    inta = pre * blocks.integrator_a(INTEGRATOR_A, S)
    intb = inta * blocks.integrator_b(INTEGRATOR_B, S)
    canc = intb * blocks.canceller(CANCELLER, S)
    opened = {"frequency": FREQUENCY, "pin": pin, "vin": rin * pin, "pre": pre, "inta": inta, "intb": intb,
              "canc": canc, "out": canc * blocks.restorer(RESTORER, S)}
    gain = blocks.loop(loop, S) / (1 + S * RESTORER[1])
    closed = dict(opened, out=opened["out"] / (1 + gain))
    return closed, opened


# FITS

@pytest.mark.parametrize("form, truth, start, low", [
    (blocks.preamp, PREAMP, [6e3, 2e-9, 0.5e-9], 100e3),
    (blocks.integrator_a, INTEGRATOR_A, [4, 20e-6, 2e-9], 100),
    (blocks.integrator_b, INTEGRATOR_B, [0.7, 13e-9, 2.4e-9, 0.9e-9], 100e3),
    (blocks.canceller, CANCELLER, [0.95, 163e-9, 60e-9, 2.5e-9], 1e3),
    (blocks.restorer, RESTORER, [2.9, 1.5e-9], 1e3),
])
def test_fit_recovers_a_known_response(form, truth, start, low):
    found, worst = blocks.fit(FREQUENCY, form(truth, S), form, start, low, blocks.TOP)
    assert found == pytest.approx(truth, rel=1e-4)
    assert worst < 1e-3


def test_fit_rejects_a_band_without_points():
    with pytest.raises(blocks.FitError):
        blocks.fit(FREQUENCY, blocks.restorer(RESTORER, S), blocks.restorer, [2.9, 1.5e-9], 3e9, 4e9)


def test_parameters_recover_the_chain():
    closed, opened = chain()
    found, errors = blocks.parameters(closed, opened, ZONE)
    assert found["rin"] == pytest.approx(290.0)
    assert [found["transimpedance"], found["tau_pre"], found["tau_follower"]] == pytest.approx(PREAMP, rel=1e-4)
    assert found["tau_zero_b"] == pytest.approx(13.3e-9, rel=1e-4)
    assert [found["tau_zero_c"], found["tau_pole_c"]] == pytest.approx([170e-9, 63e-9], rel=1e-4)
    assert [found["tau_mirror"], found["tau_reference"]] == pytest.approx(LOOP[1:], rel=1e-3)
    # C_I from the loop rate and the transconductor's small-signal gain, 1.4722 I_limit / zone
    assert found["c_integrator"] == pytest.approx(0.46 * 1.4722 * 2.3e-6 / 10e-3 / 4.6e7, rel=1e-3)
    assert max(errors.values()) < 0.1


def test_a_faster_loop_gives_a_smaller_integrator():
    closed, opened = chain(loop=[9.2e7, 5e-9, 2.2e-9])
    found, _ = blocks.parameters(closed, opened, ZONE)
    assert found["c_integrator"] == pytest.approx(0.46 * 1.4722 * 2.3e-6 / 10e-3 / 9.2e7, rel=1e-3)


def test_parameters_reject_a_bad_zone():
    closed, opened = chain()
    with pytest.raises(blocks.FitError):
        blocks.parameters(closed, opened, dict(ZONE, zone=0.0))


def test_figures_print_named_units():
    closed, opened = chain()
    found, errors = blocks.parameters(closed, opened, ZONE)
    lines = dict(line.split(" = ") for line in blocks.figures(found, errors))
    assert float(lines["tau_zero_b_ns"]) == pytest.approx(13.3, rel=1e-4)
    assert float(lines["zone_mv"]) == pytest.approx(10.0)
    assert float(lines["current_limit_ua"]) == pytest.approx(2.3)
    assert "fit_loop_pct" in lines


# ZONE

def zone_records(zone=12e-3, limit=2.0e-6, sign=1, descending=False, reach=60e-3):
    x = np.linspace(-reach, reach, 1201)
    if descending:
        x = x[::-1]
    current = sign * limit * np.tanh(blocks.ZONE_FRACTION * x / zone) + 0.1e-6
    held = np.linspace(-2e-3, 2e-3, 17)
    return {"x": x, "current": current}, {"held": held, "x": 1e-3 - 0.45 * held}


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("descending", [False, True])
def test_zone_of_a_tanh(sign, descending):
    curve, feedback = zone_records(sign=sign, descending=descending)
    found = blocks.zone_figures(curve, feedback)
    # Over +-40 mV a 12 mV tanh reaches tanh(4.9) of its limit, so the zone reads within 0.1% of 12 mV.
    assert found["zone"] == pytest.approx(12e-3, rel=2e-3)
    assert found["current_limit"] == pytest.approx(2.0e-6 * np.tanh(blocks.ZONE_FRACTION * 40e-3 / 12e-3), rel=1e-6)
    assert found["feedback"] == pytest.approx(0.45)


def test_zone_scales_with_its_width():
    narrow = blocks.zone_figures(*zone_records(zone=8e-3))
    wide = blocks.zone_figures(*zone_records(zone=16e-3))
    assert wide["zone"] / narrow["zone"] == pytest.approx(2, rel=0.02)


def test_zone_needs_the_whole_span():
    with pytest.raises(blocks.FitError):
        blocks.zone_figures(*zone_records(reach=30e-3))


def test_zone_rejects_a_current_that_turns_back():
    curve, feedback = zone_records()
    curve["current"] = curve["current"] - 3e-6 * np.exp(-((curve["x"] - 0.02) / 2e-3) ** 2)
    with pytest.raises(blocks.FitError):
        blocks.zone_figures(curve, feedback)


def test_zone_rejects_a_record_without_its_columns():
    curve, feedback = zone_records()
    del feedback["held"]
    with pytest.raises(measure.MeasurementError):
        blocks.zone_figures(curve, feedback)


def test_window_takes_the_rows_between_its_times():
    record = {"time": np.linspace(0, 1e-6, 101), "x": np.arange(101.0)}
    rows = blocks.window(record, 0.2e-6, 0.4e-6)
    assert rows["x"][0] == 20 and rows["x"][-1] == 40


def test_window_needs_points():
    with pytest.raises(blocks.FitError):
        blocks.window({"time": np.linspace(0, 1e-6, 101), "x": np.zeros(101)}, 2e-6, 3e-6)
