import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))

import eye  # noqa: E402
import logfigures  # noqa: E402
import netlist  # noqa: E402
import prbs  # noqa: E402
import rawfile  # noqa: E402
import search  # noqa: E402
import stress  # noqa: E402
import thd  # noqa: E402

UNIT = 40e-12
START = 1e-9


# PRBS
def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_pwl_rests_then_follows_bits():
    points = prbs.pwl([1, 0, 0, 1], 10.0, 1.0, -1.0, 1.0, start_s=5.0)
    assert points == [(0.0, 0.0), (5.0, 0.0), (6.0, 1.0), (15.0, 1.0), (16.0, -1.0),
                      (35.0, -1.0), (36.0, 1.0)]


def test_committed_stimulus_matches_its_generator(capsys):
    prbs.main(["--start", "1e-9"])
    with open(os.path.join(HERE, "..", "benches", "lib", "prbs7_25g.inc")) as handle:
        assert capsys.readouterr().out == handle.read()


# EYE
def nrz(amplitude, isi, delay=13e-12, sign=1):
    bits = np.array(prbs.prbs7(254))
    time = np.arange(0, START + 260 * UNIT, UNIT / 40)
    index = np.floor((time - START - delay) / UNIT).astype(int)
    now = bits[np.clip(index, 0, 253)]
    before = bits[np.clip(index - 1, 0, 253)]
    signal = sign * (amplitude * (2 * now - 1) + isi * (2 * before - 1))
    return time, signal, list(bits)


def test_eye_known_opening():
    time, signal, bits = nrz(0.75, 0.075)
    value, delay = eye.opening(time, signal, bits, UNIT, START)
    assert value == pytest.approx(1.35, abs=1e-6)
    assert 13e-12 <= delay <= 13e-12 + UNIT


def test_eye_scales_with_amplitude():
    time, signal, bits = nrz(0.375, 0.0375)
    value, _ = eye.opening(time, signal, bits, UNIT, START)
    assert value == pytest.approx(0.675, abs=1e-6)


def test_eye_of_inverted_data_is_closed():
    time, signal, bits = nrz(0.75, 0.075, sign=-1)
    value, _ = eye.opening(time, signal, bits, UNIT, START)
    assert value < 0


def test_eye_rejects_short_or_garbled_record():
    time, signal, bits = nrz(0.75, 0.0)
    with pytest.raises(ValueError):
        eye.opening(time[:200], signal[:200], bits, UNIT, START)
    with pytest.raises(ValueError):
        eye.opening(time, signal[:-1], bits, UNIT, START)
    with pytest.raises(ValueError):
        eye.opening(time[::-1], signal, bits, UNIT, START)


# THD
def test_thd_known_harmonics():
    time = np.linspace(0, 5e-9, 20001)
    signal = (0.5 * np.sin(2 * np.pi * 1e9 * time) + 0.01 * np.sin(2 * np.pi * 3e9 * time + 0.3)
              + 0.005 * np.cos(2 * np.pi * 2e9 * time))
    amplitudes = thd.harmonics(time, signal, 1e9, 4)
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-4)
    assert amplitudes[1] == pytest.approx(0.005, rel=1e-3)
    assert amplitudes[2] == pytest.approx(0.01, rel=1e-3)
    assert thd.thd_percent(amplitudes) == pytest.approx(2.236, abs=0.005)


def test_thd_of_pure_sine_is_small_and_needs_whole_record():
    time = np.linspace(0, 5e-9, 20001)
    signal = 0.3 * np.cos(2 * np.pi * 1e9 * time)
    assert thd.thd_percent(thd.harmonics(time, signal, 1e9, 4)) < 0.01
    with pytest.raises(ValueError):
        thd.harmonics(time, signal, 1e9, 6)
    with pytest.raises(ValueError):
        thd.thd_percent(np.zeros(10))


# FIGURES FROM A LOG
def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_extremes_in_both_orders(tmp_path):
    first = logfigures.read(write_log(tmp_path, "a = 1.40\nb = 1.55\nc = 1.50\n"))
    second = logfigures.read(write_log(tmp_path, "a = 1.55\nb = 1.40\nc = 1.50\n"))
    assert logfigures.extremes(first, ["a", "b", "c"]) == (1.40, 1.55)
    assert logfigures.extremes(second, ["a", "b", "c"]) == (1.40, 1.55)


def test_extremes_needs_each_figure_once(tmp_path):
    figures = logfigures.read(write_log(tmp_path, "a = 1.4\na = 1.5\nb = oops\n"))
    with pytest.raises(logfigures.FigureError):
        logfigures.extremes(figures, ["a"])
    with pytest.raises(logfigures.FigureError):
        logfigures.extremes(figures, ["b"])


# SEARCH REPLAY
def test_search_settles_below_threshold():
    below = [code < 20 for code in range(32)]
    assert search.successive_approximation(below) == 19
    assert search.successive_approximation([True] * 32) == 31
    assert search.successive_approximation([False] * 32) == 0


def test_search_follows_the_trial_path_on_a_non_monotonic_dac():
    # 16 reads above vref although 15 and 17 read below: the SAR drops the MSB for good.
    below = [True] * 32
    below[16] = False
    assert search.successive_approximation(below) == 15
    below = [code < 20 for code in range(32)]
    below[18] = False
    assert search.successive_approximation(below) == 17


def test_search_rejects_wrong_table():
    with pytest.raises(ValueError):
        search.successive_approximation([True] * 31)


def test_steps_find_the_worst_step():
    swings = [1.2 + 0.02 * code for code in range(32)]
    swings[16] = swings[15] - 0.01
    step, worst = search.steps(swings)
    assert step == pytest.approx(0.02)
    assert worst == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        search.steps(swings[::-1])
    with pytest.raises(ValueError):
        search.steps([1.0])


# RAW FILES, NETLISTS AND DEVICE STRESS
@pytest.fixture(scope="module")
def stress_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("stress")
    deck = os.path.join(HERE, "cases", "stress_divider.sp")
    shutil.copy(deck, folder / "run.sp")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True)
    return folder


def test_stress_figures_known_values(stress_run):
    devices = netlist.devices(str(stress_run / "run.sp"), (stress.BIPOLAR,) + stress.MOS)
    assert sorted(name for _, name, _ in devices) == ["xamp.xq1", "xamp.xq2", "xdac.xoff", "xdac.xq", "xm"]
    plot = rawfile.last(str(stress_run / "stress_case.raw"), "transient")
    figures = stress.figures(plot, devices, dac_block="xdac")
    # top peaks at 3 V; xq1 sees it all, xq2 a third of it, the conducting DAC device the
    # node 'low'; the DAC device with its base at 0.3 V sits near 0 V and must not count
    assert figures["vce_peak_v"][0] == pytest.approx(3.0, rel=1e-3)
    assert figures["vce_peak_v"][1] == "xamp.xq1"
    shunt = 1.0 / (1.0 / 1000.0 + 1.0 / 100010.0)
    low_node = 1.0 * shunt / (2000.0 + shunt)
    assert figures["dac_vce_min_v"][0] == pytest.approx(low_node, rel=2e-3)
    assert figures["dac_vce_min_v"][1] == "xdac.xq"
    assert figures["mos_vmax_v"][0] == pytest.approx(3.0, rel=1e-3)


def test_truncated_raw_fails(stress_run, tmp_path):
    data = (stress_run / "stress_case.raw").read_bytes()
    broken = tmp_path / "broken.raw"
    broken.write_bytes(data[: len(data) - 40])
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(broken))
    with pytest.raises(rawfile.RawError):
        rawfile.last(str(stress_run / "stress_case.raw"), "ac")


def test_missing_net_fails(stress_run):
    plot = rawfile.last(str(stress_run / "stress_case.raw"))
    devices = [("npn13g2", "xq", {"c": "nowhere", "b": None, "e": None, "bn": None})]
    with pytest.raises(rawfile.RawError):
        stress.figures(plot, devices)
    with pytest.raises(netlist.NetlistError):
        stress.figures(plot, [])
