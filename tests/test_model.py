import shutil
import subprocess

import numpy as np
import pytest

from weytail import blocks, measure, model

START = 20e-9


def pulse(time, height=0.08, peak_time=9.5e-9, undershoot=0.004, offset=0.001):
    """A shaped pulse of known height and peaking time with a slow negative lobe after it."""
    x = np.clip((time - START) / peak_time, 0, None)
    after = np.clip(time - START - 3 * peak_time, 0, None)
    lobe = -undershoot * (after / 20e-9) * np.exp(1 - after / 20e-9)
    return offset + height * x ** 4 * np.exp(4 * (1 - x)) + lobe


TIME = np.arange(0, 420e-9, 20e-12)


def test_pulse_figures_of_a_known_pulse():
    figures = model.pulse_figures(TIME, pulse(TIME))
    assert figures["peak"] == pytest.approx(0.08, rel=1e-3)
    assert figures["peak_time"] == pytest.approx(9.5e-9, rel=1e-3)
    assert figures["undershoot"] == pytest.approx(0.004, rel=0.02)


@pytest.mark.parametrize("model_peak, transistor_peak", [(0.084, 0.080), (0.076, 0.080)])
def test_peak_error_is_a_magnitude(model_peak, transistor_peak):
    assert model.peak_error_pct(model_peak, transistor_peak) == pytest.approx(5.0)


def test_peak_error_needs_a_positive_pulse():
    with pytest.raises(measure.MeasurementError):
        model.peak_error_pct(0.08, -0.08)


def test_compare_puts_the_model_on_the_transistor_grid():
    transistors = {"time": TIME, "vout": pulse(TIME)}
    coarse = np.arange(0, 430e-9, 50e-12)
    modelled = {"time": coarse, "vout": pulse(coarse, height=0.082)}
    measured, figures, on_grid = model.compare(transistors, modelled)
    assert len(on_grid) == len(TIME)
    assert model.peak_error_pct(figures["peak"], measured["peak"]) == pytest.approx(2.5, rel=0.01)


def test_compare_rejects_a_short_model_record():
    transistors = {"time": TIME, "vout": pulse(TIME)}
    short = TIME[TIME < 300e-9]
    with pytest.raises(measure.MeasurementError):
        model.compare(transistors, {"time": short, "vout": pulse(short)})


def test_compare_rejects_a_record_without_vout():
    with pytest.raises(measure.MeasurementError):
        model.compare({"time": TIME, "vcanc": pulse(TIME)}, {"time": TIME, "vout": pulse(TIME)})


def test_model_card_names_every_parameter():
    card = model.model_card({"rin": 290.0, "tau_pre": 1.7e-9})
    assert card == "rin=290 tau_pre=1.7e-09"


# COMPILER

needs_openvaf = pytest.mark.skipif(shutil.which("openvaf") is None, reason="openvaf is not on PATH")


@needs_openvaf
def test_the_model_compiles(tmp_path):
    assert model.compile_model(tmp_path).is_file()


@needs_openvaf
def test_a_broken_model_fails(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text('`include "disciplines.vams"\nmodule broken(a); inout a; electrical a;\nanalog begin\n')
    with pytest.raises(measure.MeasurementError):
        model.compile_model(tmp_path, source)


@needs_openvaf
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_the_model_follows_its_equations(tmp_path):
    """With the restorer's current near zero, a 1 A AC current into the pin reaches the output as the product
    of the block forms that the fits use."""
    osdi = model.compile_model(tmp_path)
    parameters = {"rin": 300.0, "transimpedance": 6e3, "tau_pre": 1.7e-9, "tau_follower": 0.7e-9,
                  "tau_coupling": 20e-6, "gain_a": 4.3, "tau_a": 2.3e-9, "gain_b": 0.73, "tau_b": 2.45e-9,
                  "tau_zero_b": 13.3e-9, "tau_pole_b": 0.9e-9, "gain_c": 0.95, "tau_zero_c": 170e-9,
                  "tau_pole_c": 63e-9, "tau_c": 2.9e-9, "gain_r": 2.9, "tau_r": 1.4e-9, "current_limit": 1e-18}
    deck = tmp_path / "ac.sp"
    deck.write_text(f"""model small signal
.model channel_model weytail_channel {model.model_card(parameters)}
Iin 0 in dc 0 ac 1
Nchannel in in_dummy outp outn 0 channel_model
Rdummy in_dummy 0 1
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
ac dec 10 1k 1g
let out = v(outp) - v(outn)
wrdata {tmp_path}/ac.dat out
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
    record = measure.read_table(tmp_path / "ac.dat")
    s = 2j * np.pi * np.real(record["frequency"])
    # The current into the pin flows out of it through rin, so it counts as a hit of the other sign.
    expected = (-6e3 * blocks.preamp([1, 1.7e-9, 0.7e-9], s) * blocks.integrator_a([4.3, 20e-6, 2.3e-9], s)
                * blocks.integrator_b([0.73, 13.3e-9, 2.45e-9, 0.9e-9], s)
                * blocks.canceller([0.95, 170e-9, 63e-9, 2.9e-9], s) * blocks.restorer([2.9, 1.4e-9], s))
    assert np.abs(record["out"] / expected - 1).max() < 1e-3
