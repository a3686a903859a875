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
import post  # noqa: E402
import prbs  # noqa: E402
import rawfile  # noqa: E402
import resistors  # noqa: E402
import saves  # noqa: E402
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


def test_prbs15_period_and_balance():
    bits = prbs.prbs15(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert bits[:15] == [0] * 14 + [1]
    with pytest.raises(ValueError):
        prbs.prbs15(10, seed=0)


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


def test_vod_at_reads_its_code_in_either_direction():
    codes = np.array([31.0, 30.0, 29.0, 28.0])
    plot = {"v(code)": codes, "v(outp)": 2.5 - 0.01 * codes, "v(outn)": 1.7 + 0.02 * codes}
    assert search.vod_at(plot, 29) == pytest.approx(0.8 - 0.03 * 29)
    assert search.vod_at(plot, 31) == pytest.approx(0.8 - 0.03 * 31)
    assert search.vod_at(plot, 28) < search.vod_at(plot, 31) + 0.1


def test_vod_at_rejects_missing_or_repeated_code():
    plot = {"v(code)": np.array([15.0, 16.0, 16.0]), "v(outp)": np.zeros(3), "v(outn)": np.zeros(3)}
    with pytest.raises(ValueError):
        search.vod_at(plot, 17)
    with pytest.raises(ValueError):
        search.vod_at(plot, 16)


# RAW FILES, NETLISTS AND DEVICE STRESS
ROOT = os.path.abspath(os.path.join(HERE, ".."))
THERMAL_V = 1.380649e-23 * 300.15 / 1.602176634e-19
STANDIN_IS = 1e-16


def vce_standin(collector_over_base, current):
    """V_CE of a stand-in device with its emitter fed by a current source."""
    return collector_over_base + THERMAL_V * np.log(current / STANDIN_IS)


@pytest.fixture(scope="module")
def stress_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("stress")
    with open(os.path.join(HERE, "cases", "stress_units.sp")) as handle:
        (folder / "run.sp").write_text(handle.read().replace("$ROOT", ROOT))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True)
    return folder


@pytest.fixture(scope="module")
def stress_devices(stress_run):
    return netlist.devices(str(stress_run / "run.sp"), (stress.BIPOLAR,) + stress.MOS)


def test_devices_found_by_model_with_emitters_and_whole_nets(stress_devices):
    found = {device.name: device for device in stress_devices}
    assert sorted(found) == [f"xcore.xdac_xqm_{unit}" for unit in range(9)] + ["xcore.xout_xqcasc",
                                                                              "xcore.xout_xqfollow", "xm"]
    assert found["xcore.xout_xqcasc"].emitters == 2
    assert found["xcore.xdac_xqm_7"].emitters == 8
    assert found["xm"].emitters == 1
    assert found["xcore.xdac_xqm_7"].nets["c"] == "xcore.tail__n1"
    assert found["xcore.xdac_xqm_7"].roots["c"] == "tail"
    assert found["xcore.xdac_xqm_0"].nets["e"] == "xcore.xdac_em_0"
    assert found["xcore.xdac_xqm_0"].nets["bn"] is None


def test_dac_units_share_the_tail(stress_devices):
    names = sorted(device.name for device in stress.dac_units(stress_devices))
    assert names == [f"xcore.xdac_xqm_{unit}" for unit in range(9)]
    assert sorted(device.name for device in stress.dac_units(stress_devices[::-1])) == names


def test_dac_units_need_one_shared_tail(stress_devices):
    few = [device for device in stress_devices if not device.name.startswith("xcore.xdac_xqm_") or
           device.name.endswith(("_0", "_1", "_2"))]
    with pytest.raises(netlist.NetlistError):
        stress.dac_units(few)


def test_rating_follows_the_line_between_the_kit_points():
    assert stress.rating_a(0.5) == pytest.approx(1.5e-3)
    assert stress.rating_a(2.0) == pytest.approx(3.0e-3)
    assert stress.rating_a(1.25) == pytest.approx(2.25e-3)
    assert stress.rating_a(0.3) == pytest.approx(1.3e-3)
    assert stress.rating_a(-0.4) == pytest.approx(1.0e-3)
    assert stress.rating_a(2.6) == pytest.approx(3.0e-3)


def test_stress_figures_known_values(stress_run, stress_devices):
    plot = rawfile.last(str(stress_run / "stress_case.raw"), "transient")
    for devices in (stress_devices, stress_devices[::-1]):
        figures = stress.figures(plot, devices)
        # The collector source of xout_xqcasc rises to 1.9 V, 1.0 V over its base.
        assert figures["vce_peak_v"][0] == pytest.approx(vce_standin(1.0, 5e-3), abs=2e-3)
        assert figures["vce_peak_v"][1] == "xcore.xout_xqcasc"
        # 5 mA over Nx=2, taken at the lowest V_CE, where the rating is lowest.
        vce = vce_standin(0.2, 5e-3)
        assert figures["ic_rating_pct"][0] == pytest.approx(100 * 2.5e-3 / stress.rating_a(vce), rel=2e-3)
        assert figures["ic_rating_pct"][1] == "xcore.xout_xqcasc"
        # Unit 5 floats and unit 6 carries 3.75 uA an emitter: neither conducts. Unit 8 is
        # saturated, its emitter current starved of collector current: it does not count
        # either. Unit 7, on a piece of the tail, conducts the least and so sits lowest.
        assert figures["dac_vce_min_v"][0] == pytest.approx(vce_standin(0.1, 0.05e-3), abs=2e-3)
        assert figures["dac_vce_min_v"][1] == "xcore.xdac_xqm_7"
        assert figures["mos_vmax_v"][0] == pytest.approx(3.0, rel=1e-3)


def test_power_figures_leave_the_dac_out(stress_run, stress_devices):
    plot = rawfile.last(str(stress_run / "stress_case.raw"), "transient")
    assert "dac_vce_min_v" not in stress.figures(plot, stress_devices, dac=False)


def test_raw_holds_only_the_saved_vectors(stress_run, stress_devices):
    plot = rawfile.last(str(stress_run / "stress_case.raw"), "transient")
    wanted = saves.save_list(str(stress_run / "run.sp"), ["top"])
    assert len(plot.names) == len(wanted) + 1
    assert "i(@q.xcore.xdac_xqm_7.qnpn13g2[ie])" in plot
    assert "i(@q.xcore.xout_xqcasc.qnpn13g2[ie])" not in plot
    assert "v(bias)" not in plot
    text = saves.command_file(wanted)
    assert text.splitlines()[2].startswith("set bench_saves = ( top ")


def test_save_file_from_the_command_line(stress_run, tmp_path):
    output = tmp_path / "saves.cir"
    assert saves.main([str(stress_run / "run.sp"), str(output), "--no-dac", "top", "gate"]) == 0
    text = output.read_text()
    assert "set bench_saves = ( top gate " in text
    assert "[ie]" not in text
    assert "@q.xcore.xout_xqcasc.qnpn13g2[ic]" in text



def sweep_plot(slopes, tail_v=(0.2, 0.8), off=()):
    """A DC sweep of the tail over eight stand-in DAC units, each with current 200 uA * (1 + slope * V_CE)."""
    tail = np.linspace(tail_v[0], tail_v[1], 61)
    names, columns, devices = ["v-sweep", "v(tail)"], [tail, tail], []
    for unit, slope in enumerate(slopes):
        nets = {"c": "tail", "b": "bias", "e": f"e{unit}", "bn": None}
        devices.append(netlist.Device("npn13g2", f"xu{unit}", nets, 8, nets, {"nx": "8"}))
        current = np.zeros_like(tail) if unit in off else 200e-6 * (1 + slope * tail)
        names += [f"v(e{unit})", f"i(@q.xu{unit}.qnpn13g2[ic])"]
        columns += [np.zeros_like(tail), current]
    return rawfile.Plot("DC transfer characteristic", names, np.array(columns).T), devices


def test_current_change_known_value_in_both_orders():
    slopes = [0.001] * 8
    slopes[5] = 0.02
    plot, devices = sweep_plot(slopes, off=(6,))
    for order in (devices, devices[::-1]):
        change, where = stress.current_change(plot, order, 0.3, 0.6)
        assert change == pytest.approx(100 * 0.02 * 0.3 / (1 + 0.02 * 0.6), rel=1e-6)
        assert where == "xu5"


def test_current_change_skips_units_that_are_off():
    slopes = [0.001] * 8
    slopes[2] = 0.05
    plot, devices = sweep_plot(slopes, off=(2,))
    change, where = stress.current_change(plot, devices, 0.3, 0.6)
    assert change == pytest.approx(100 * 0.001 * 0.3 / (1 + 0.001 * 0.6), rel=1e-6)
    assert where != "xu2"


def test_current_change_needs_the_whole_range_and_its_vectors():
    plot, devices = sweep_plot([0.001] * 8, tail_v=(0.35, 0.8))
    with pytest.raises(ValueError):
        stress.current_change(plot, devices, 0.3, 0.6)
    plot, devices = sweep_plot([0.001] * 8)
    renamed = [device._replace(name="xother") if device.name == "xu3" else device for device in devices]
    with pytest.raises(rawfile.RawError):
        stress.current_change(plot, renamed, 0.3, 0.6)
    plot, devices = sweep_plot([0.001] * 8, off=tuple(range(8)))
    with pytest.raises(netlist.NetlistError):
        stress.current_change(plot, devices, 0.3, 0.6)

def test_truncated_raw_fails(stress_run, tmp_path):
    data = (stress_run / "stress_case.raw").read_bytes()
    broken = tmp_path / "broken.raw"
    broken.write_bytes(data[: len(data) - 40])
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(broken))
    with pytest.raises(rawfile.RawError):
        rawfile.last(str(stress_run / "stress_case.raw"), "ac")


def test_missing_net_or_current_fails(stress_run, stress_devices):
    plot = rawfile.last(str(stress_run / "stress_case.raw"))
    nowhere = netlist.Device("npn13g2", "xq", {"c": "nowhere", "b": None, "e": None, "bn": None}, 1,
                             {"c": "nowhere", "b": None, "e": None, "bn": None}, {})
    with pytest.raises(rawfile.RawError):
        stress.figures(plot, [nowhere], dac=False)
    unsaved = [device._replace(name="xcore.xother") if device.name == "xcore.xout_xqcasc" else device
               for device in stress_devices]
    with pytest.raises(rawfile.RawError):
        stress.figures(plot, unsaved)
    with pytest.raises(netlist.NetlistError):
        stress.figures(plot, [])


def test_garbled_emitter_count_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("garbled\nxq c b e 0 npn13G2 Nx=eight\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(str(deck), (stress.BIPOLAR,))
    deck.write_text("garbled\nxq c b e 0 npn13G2 Nx=2.5\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(str(deck), (stress.BIPOLAR,))


def test_save_list_needs_a_deck(tmp_path):
    with pytest.raises(netlist.NetlistError):
        saves.save_list(str(tmp_path / "absent.sp"))


# RESISTOR CURRENT
def resistor(kind, name, width):
    nets = {"a": "a", "b": "b", "bn": None}
    return netlist.Device(kind, name, nets, 1, nets, {"w": width} if width else {})


def resistor_plot(currents):
    names = ["v-sweep"] + [f"v(n.{name}.nr1#flow(b_re1))" for name in currents]
    return rawfile.Plot("DC transfer characteristic", names, np.array([[0.0] + list(currents.values())]))


def test_spice_numbers():
    assert netlist.number("6e-6") == pytest.approx(6e-6)
    assert netlist.number("6u") == pytest.approx(6e-6)
    assert netlist.number("1.27um") == pytest.approx(1.27e-6)
    assert netlist.number("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist.NetlistError):
        netlist.number("wide")


def test_resistor_current_known_values_in_both_orders():
    devices = [resistor("rppd", "xpre.xrtail", "6e-6"), resistor("rsil", "xterm.xr", "1u")]
    plots = [resistor_plot({"xpre.xrtail": -7.3e-3, "xterm.xr": 1.0e-3}),
             resistor_plot({"xpre.xrtail": 5.0e-3, "xterm.xr": -1.5e-3})]
    for order in (devices, devices[::-1]):
        for sequence in (plots, plots[::-1]):
            rows, (worst, where) = resistors.figures(sequence, order)
            assert worst == pytest.approx(100 * 7.3e-3 / 7.2e-3)
            assert where == "xpre.xrtail"
            assert {row[0]: row[2] for row in rows}["xterm.xr"] == pytest.approx(1.5e-3)
    rows, (worst, where) = resistors.figures([resistor_plot({"xpre.xrtail": 3.0e-3, "xterm.xr": 1.6e-3})], devices)
    assert worst == pytest.approx(80.0)
    assert where == "xterm.xr"


def test_resistor_current_needs_width_vector_and_plot():
    plot = resistor_plot({"xpre.xrtail": 7.3e-3})
    with pytest.raises(netlist.NetlistError):
        resistors.figures([plot], [resistor("rppd", "xpre.xrtail", None)])
    with pytest.raises(netlist.NetlistError):
        resistors.figures([plot], [resistor("rppd", "xpre.xrtail", "six")])
    with pytest.raises(rawfile.RawError):
        resistors.figures([plot], [resistor("rppd", "xpre.xother", "6u")])
    with pytest.raises(ValueError):
        resistors.figures([], [resistor("rppd", "xpre.xrtail", "6u")])
    with pytest.raises(netlist.NetlistError):
        resistors.figures([plot], [])


# EYE SETTLING
def nrz_with_tail(amplitude, first, second, first_zero=None, delay=13e-12):
    """NRZ whose first and second bits after a transition fall short by the given volts."""
    bits = np.array(prbs.prbs7(254))
    run = np.ones(bits.size, dtype=int)
    for k in range(1, bits.size):
        run[k] = run[k - 1] + 1 if bits[k] == bits[k - 1] else 1
    time = np.arange(0, START + 260 * UNIT, UNIT / 40)
    index = np.clip(np.floor((time - START - delay) / UNIT).astype(int), 0, 253)
    sign = 2 * bits[index] - 1
    short_first = np.where(bits[index] == 1, first, first if first_zero is None else first_zero)
    signal = sign * (amplitude - short_first * (run[index] == 1) - second * (run[index] == 2))
    return time, signal, list(bits), delay + UNIT / 2


def test_settling_known_shortfall():
    time, signal, bits, delay = nrz_with_tail(0.75, 0.045, 0.0225)
    first, second = eye.settling(time, signal, bits, UNIT, START, delay)
    assert first == pytest.approx(6.0, abs=1e-6)
    assert second == pytest.approx(3.0, abs=1e-6)


def test_settling_takes_the_worse_level_in_both_orders():
    for ones, zeros in ((0.045, 0.015), (0.015, 0.045)):
        time, signal, bits, delay = nrz_with_tail(0.75, ones, 0.0, first_zero=zeros)
        first, second = eye.settling(time, signal, bits, UNIT, START, delay)
        assert first == pytest.approx(6.0, abs=1e-6)
        assert second == pytest.approx(0.0, abs=1e-6)


def test_settling_overshoot_is_negative():
    time, signal, bits, delay = nrz_with_tail(0.75, -0.03, 0.0)
    first, _ = eye.settling(time, signal, bits, UNIT, START, delay)
    assert first == pytest.approx(-4.0, abs=1e-6)


def test_settling_rejects_short_or_garbled_record():
    time, signal, bits, delay = nrz_with_tail(0.75, 0.045, 0.0225)
    with pytest.raises(ValueError):
        eye.settling(time[:400], signal[:400], bits, UNIT, START, delay)
    with pytest.raises(ValueError):
        eye.settling(time, signal[:-1], bits, UNIT, START, delay)
    with pytest.raises(ValueError):
        eye.settling(time[::-1], signal, bits, UNIT, START, delay)



def test_sweep_in_code_order_from_either_direction():
    codes = np.arange(32.0)
    values = 0.02 * codes
    upward = post.sweep({"v(code)": codes, "v(outp)": values}, "v(outp)")
    downward = post.sweep({"v(code)": codes[::-1], "v(outp)": values[::-1]}, "v(outp)")
    assert np.allclose(upward, values)
    assert np.allclose(downward, values)


def test_sweep_needs_every_code_once():
    codes = np.arange(32.0)
    codes[5] = 6
    with pytest.raises(logfigures.FigureError):
        post.sweep({"v(code)": codes, "v(outp)": codes}, "v(outp)")
    with pytest.raises(logfigures.FigureError):
        post.sweep({"v(code)": np.arange(31.0), "v(outp)": np.arange(31.0)}, "v(outp)")
