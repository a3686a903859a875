import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import extract  # noqa: E402
import eye_long  # noqa: E402
import run  # noqa: E402

MODEL = os.path.join(ROOT, "model", "aquel_model.sv")
PROBE = os.path.join(HERE, "cases", "model_probe_tb.sv")


# DEGENERATED PAIR
def test_steer_known_share():
    curvature, degeneration = 0.056, 0.18
    share = np.array([-0.9, -0.5, 0.0, 0.3, 0.99])
    v = curvature * np.arctanh(share) + degeneration * share
    assert extract.steer(v, curvature, degeneration) == pytest.approx(share, abs=1e-12)
    assert extract.steer(0.1, 0.05, 0.0) == pytest.approx(np.tanh(2.0), abs=1e-12)


def test_fit_pair_recovers_a_stage():
    v = np.linspace(-0.41, 0.41, 41)
    y = extract.pair(v, 0.756, 0.056, 0.183)
    full, curvature, degeneration, error = extract.fit_pair(v, y)
    assert full == pytest.approx(0.756, rel=1e-4)
    assert curvature == pytest.approx(0.056, rel=1e-3)
    assert degeneration == pytest.approx(0.183, rel=1e-3)
    assert error < 1e-6


def test_fit_pair_scales_with_the_output():
    v = np.linspace(-0.32, 0.32, 33)
    one = extract.fit_pair(v, extract.pair(v, 0.4, 0.065, 0.135))
    two = extract.fit_pair(v, 2 * extract.pair(v, 0.4, 0.065, 0.135))
    assert two[0] == pytest.approx(2 * one[0], rel=1e-4)
    assert two[1] == pytest.approx(one[1], rel=1e-3)


def test_fit_pair_rejects_inverted_short_or_garbled_input():
    v = np.linspace(-0.4, 0.4, 41)
    y = extract.pair(v, 0.75, 0.056, 0.18)
    with pytest.raises(extract.ExtractError):
        extract.fit_pair(v, -y)
    with pytest.raises(extract.ExtractError):
        extract.fit_pair(v[:5], y[:5])
    with pytest.raises(extract.ExtractError):
        extract.fit_pair(v, y[:-1])
    with pytest.raises(extract.ExtractError):
        extract.fit_pair(np.abs(v), y)
    y[3] = np.nan
    with pytest.raises(extract.ExtractError):
        extract.fit_pair(v, y)


# POLES
def test_pole_of_one_and_two_poles():
    frequency = np.logspace(8, 11.3, 400)
    one = 2.0 / (1 + 1j * frequency / 30e9)
    assert extract.pole_hz(frequency, one) == pytest.approx(30e9, rel=5e-3)
    two = 1 / (1 + 1j * frequency / 60e9) ** 2
    assert extract.pole_hz(frequency, two) == pytest.approx(60e9 * np.sqrt(np.sqrt(2) - 1), rel=5e-3)


def test_pole_rejects_flat_or_garbled_response():
    frequency = np.logspace(8, 10, 50)
    with pytest.raises(extract.ExtractError):
        extract.pole_hz(frequency, np.ones(50))
    with pytest.raises(extract.ExtractError):
        extract.pole_hz(frequency, np.ones(49))
    with pytest.raises(extract.ExtractError):
        extract.pole_hz(frequency[::-1], 1 / (1 + 1j * frequency / 1e9))


# DAC AND OUTPUT STAGE
def test_mirrored_current_ignores_offsets():
    bias = np.array([190e-6, 210e-6, 200e-6])
    assert extract.mirrored_current(bias, 59.5 * bias + 0.0155) == pytest.approx(11.9e-3, rel=1e-9)
    assert extract.mirrored_current(bias, 119 * bias + 0.0155) == pytest.approx(23.8e-3, rel=1e-9)
    with pytest.raises(extract.ExtractError):
        extract.mirrored_current([200e-6, 200e-6], [0.01, 0.02])


def test_dac_unit_is_the_bits_over_31():
    assert extract.dac(11.9e-3, 18.1e-3) == pytest.approx((11.9e-3, 0.2e-3), rel=1e-12)
    with pytest.raises(extract.ExtractError):
        extract.dac(12e-3, 11e-3)
    with pytest.raises(extract.ExtractError):
        extract.dac(float("nan"), 18e-3)


def test_output_stage_known_answer():
    currents = np.array([11.9e-3, 15.1e-3, 18.1e-3])
    fulls = 0.99 * 50 * (currents + 0.2e-3)
    degenerations = 12 * (currents + 0.2e-3)
    offset, alpha, resistance = extract.output_stage(currents, fulls, degenerations, 50)
    assert offset == pytest.approx(0.2e-3, rel=1e-6)
    assert alpha == pytest.approx(0.99, rel=1e-9)
    assert resistance == pytest.approx(12, rel=1e-9)
    assert extract.output_stage(currents, 2 * fulls, degenerations, 50)[1] == pytest.approx(1.98)
    with pytest.raises(extract.ExtractError):
        extract.output_stage(currents, fulls[::-1], degenerations, 50)
    with pytest.raises(extract.ExtractError):
        extract.output_stage(currents[:1], fulls[:1], degenerations[:1], 50)


def test_output_resistance_from_a_test_current():
    assert extract.output_resistance([0, 100e-6], [0.75, 0.76]) == pytest.approx(50)
    with pytest.raises(extract.ExtractError):
        extract.output_resistance([0, 100e-6], [0.76, 0.75])
    with pytest.raises(extract.ExtractError):
        extract.output_resistance([0, 0], [0.75, 0.76])


# COMPARISON
def swings():
    return 1.2 + 0.0195 * np.arange(32)


def test_compare_known_errors():
    transistor = swings()
    model = transistor * 1.02
    error, _, step, _ = extract.compare(transistor, model)
    assert error == pytest.approx(2.0, rel=1e-9)
    assert step == pytest.approx(0.02 / 1.02, rel=1e-6)
    assert extract.compare(transistor, 2 * transistor)[0] == pytest.approx(100.0)


def test_compare_picks_the_worst_code_in_either_order():
    transistor = swings()
    for low, high in ((3, 20), (20, 3)):
        model = transistor.copy()
        model[low] *= 1.01
        model[high] *= 0.975
        error, code, _, _ = extract.compare(transistor, model)
        assert (error, code) == (pytest.approx(2.5), high)


def test_compare_finds_a_missing_unit_in_bit_4():
    transistor = swings()
    transistor[16:] -= 0.0195
    model = swings()
    _, _, step, code = extract.compare(transistor, model)
    assert (step, code) == (pytest.approx(1.0), 15)
    _, _, step, code = extract.compare(model, transistor)
    assert code == 15
    assert step == pytest.approx(0.0195 / ((transistor[-1] - transistor[0]) / 31))


def test_compare_rejects_missing_or_garbled_sweeps():
    transistor = swings()
    with pytest.raises(extract.ExtractError):
        extract.compare(transistor[:31], transistor[:31])
    with pytest.raises(extract.ExtractError):
        extract.compare(transistor, transistor[::-1])
    broken = transistor.copy()
    broken[7] = np.nan
    with pytest.raises(extract.ExtractError):
        extract.compare(transistor, broken)
    with pytest.raises(extract.ExtractError):
        extract.compare(-transistor, transistor)


def model_log(values, skip=None, function_shift=0.0):
    lines = ["VCD info: nothing"]
    for code, value in enumerate(values):
        if code != skip:
            lines.append(f"model code {code} settled_vppd {value:.9f} function_vppd {value + function_shift:.9f}")
    return "\n".join(lines)


def test_model_swings_from_the_bench_log():
    assert extract.model_swings(model_log(swings())) == pytest.approx(swings(), abs=1e-9)
    with pytest.raises(extract.ExtractError):
        extract.model_swings(model_log(swings(), skip=12))
    with pytest.raises(extract.ExtractError):
        extract.model_swings(model_log(swings(), function_shift=1e-3))
    with pytest.raises(extract.ExtractError):
        extract.model_swings(model_log(swings()) + "\nmodel code 3 settled_vppd 1.0 function_vppd 1.0")
    with pytest.raises(extract.ExtractError):
        extract.model_swings(model_log(swings()).replace("code 5 settled_vppd 1", "code 5 settled_vppd x"))


# PARAMETER FILE AND THE MODEL
def parameters(**changes):
    values = {
        "preamp_full_v": 0.4, "preamp_curvature_v": 0.065, "preamp_degeneration_v": 0.135,
        "preamp_pole_hz": 1e15, "dac_floor_a": 10e-3, "dac_unit_a": 0.2e-3, "tail_offset_a": 0.0,
        "output_res_ohm": 50.0, "alpha": 1.0, "output_curvature_v": 1e-6,
        "output_degeneration_ohm": 0.0, "output_pole_hz": 1e12 / (2 * np.pi * 10),
    }
    values.update(changes)
    return values


def probe(tmp_path, *plusargs):
    binary = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), MODEL, PROBE], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
    figures = eye_long.figures(result.stdout)
    return result.returncode, figures, result.stdout + result.stderr


def written(tmp_path, **changes):
    path = tmp_path / "params.txt"
    extract.write_parameters(path, parameters(**changes), "test")
    return f"+model_params={path}"


def test_model_swing_known_answer(tmp_path):
    # A fully steered output stage gives 2 * alpha * R * I(code): 2 * 50 * 11 mA at code 5.
    code, figures, text = probe(tmp_path, written(tmp_path))
    assert code == 0, text
    assert figures["swing_code5_vppd"] == pytest.approx(1.1, rel=1e-9)
    code, figures, text = probe(tmp_path, written(tmp_path, output_res_ohm=100.0))
    assert figures["swing_code5_vppd"] == pytest.approx(2.2, rel=1e-9)


def test_model_output_pole_time_constant(tmp_path):
    # 10 ps output pole, instant pre-amplifier: 1 - 1/e of the step after 10 ps.
    code, figures, text = probe(tmp_path, written(tmp_path))
    assert code == 0, text
    assert figures["step_share_10ps"] == pytest.approx(1 - np.exp(-1), abs=1e-3)
    code, figures, text = probe(tmp_path, written(tmp_path, output_pole_hz=2e12 / (2 * np.pi * 10)))
    assert figures["step_share_10ps"] == pytest.approx(1 - np.exp(-2), abs=1e-3)


def test_model_optical_power_at_quadrature(tmp_path):
    path = tmp_path / "optical.txt"
    path.write_text("vpi_v 3.0\np_in 2.0  # mW\n")
    code, figures, text = probe(tmp_path, f"+model_params={path}")
    assert code == 0, text
    assert figures["power_at_0v"] == pytest.approx(1.0, abs=1e-9)
    assert figures["power_at_half_vpi"] == pytest.approx(2.0, abs=1e-9)
    assert figures["power_at_minus_half_vpi"] == pytest.approx(0.0, abs=1e-9)


def test_model_defaults_are_the_typical_run(tmp_path):
    code, figures, text = probe(tmp_path)
    assert code == 0, text
    assert 1.45 < figures["swing_code16_vppd"] < 1.55


@pytest.mark.parametrize("content", [
    "alpha 0.99 1\n",
    "alpha\n",
    "alpha x\n",
    "alpha 1.5e\n",
    "beta 1.0\n",
    "alpha 0.99\noutput_pole_hz -3e10\n",
    "",
])
def test_model_stops_on_a_bad_parameter_file(tmp_path, content):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    code, figures, text = probe(tmp_path, f"+model_params={path}")
    assert code != 0 and "FATAL" in text
    assert "swing_code16_vppd" not in figures


def test_model_stops_on_a_missing_parameter_file(tmp_path):
    code, _, text = probe(tmp_path, f"+model_params={tmp_path / 'none.txt'}")
    assert code != 0 and "FATAL" in text


def test_parameter_writer_needs_every_finite_value(tmp_path):
    values = parameters()
    del values["alpha"]
    with pytest.raises(extract.ExtractError):
        extract.write_parameters(tmp_path / "p.txt", values, "test")
    with pytest.raises(extract.ExtractError):
        extract.write_parameters(tmp_path / "p.txt", parameters(alpha=float("nan")), "test")


# BENCH PLUMBING
def test_deck_keeps_its_title_first(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "/h/header.spice",
           "SIGNOFF_NETLIST": "/n/cells.spice"}
    path = run.write_deck(env, "core", {"preamp_current_a": 6.1e-3})
    lines = open(path).read().splitlines()
    assert lines[0].startswith("AQUEL model: output stage")
    assert lines[1:4] == [".include /h/header.spice", ".include /n/cells.spice",
                          ".param preamp_current_a = 0.0061"]
    assert lines[-1] == ".end"


@pytest.mark.parametrize("line, failed", [
    ("Error: no such vector v(outp)", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-10", True),
    ("    Simulation interrupted due to error!", True),
    ("Warning: singular matrix:  check node pp", False),
    ("Note: Starting dynamic gmin stepping", False),
])
def test_ngspice_failures_are_recognised(line, failed):
    assert bool(run.FAILURE.search(line)) == failed


# LONG EYE
def test_trim_code_of_the_model_swing():
    swing = 1.2 + 0.02 * np.arange(32)
    # V_od(+) is below 0.755 V up to a swing of 1.51 V, so code 15 (1.50 V) is the last kept.
    assert eye_long.trim_code(swing) == 15
    assert eye_long.trim_code(swing + 0.1) == 10
    with pytest.raises(eye_long.EyeError):
        eye_long.trim_code(swing[:31])
