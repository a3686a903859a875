import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import plots  # noqa: E402

CASES = os.path.join(HERE, "cases", "plots")
HEADER = "row,where,value,unit,netlist\n"


def limit(low=None, high=None, bench="thd", stretch=False):
    return plots.Limit("row", bench, low, high, "%", stretch)


def values(*pairs, netlist="schematic"):
    return [plots.Value(where, value, "%", netlist) for where, value in pairs]


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


# MARGINS
def test_margin_of_a_max_row():
    summary = plots.summarise(limit(high=3), values(("tt", 1.35), ("slow_hot", 1.75)))
    assert summary.margin == pytest.approx(1.25)
    assert summary.percent == pytest.approx(41.667, abs=1e-3)
    assert summary.status == "met"


def test_margin_of_a_min_row():
    summary = plots.summarise(limit(low=15), values(("tt", 28.8), ("slow_hot", 24.2)))
    assert summary.margin == pytest.approx(9.2)
    assert summary.percent == pytest.approx(61.333, abs=1e-3)


def test_margin_of_a_window_is_to_the_nearer_bar():
    assert plots.margin(1.561, limit(1.425, 1.575)) == pytest.approx((0.014, 1.575))
    assert plots.margin(1.44, limit(1.425, 1.575)) == pytest.approx((0.015, 1.425))


def test_unmet_row_has_negative_margin():
    summary = plots.summarise(limit(high=3), values(("tt", 2.0), ("fast_hot", 3.3)))
    assert summary.margin == pytest.approx(-0.3)
    assert summary.percent == pytest.approx(-10.0)
    assert summary.status == "unmet"


def test_stretch_row_says_so():
    assert plots.summarise(limit(high=2, stretch=True), values(("tt", 1.35))).status == "stretch, met"
    assert plots.summarise(limit(high=2, stretch=True), values(("tt", 2.5))).status == "stretch, unmet"


def test_zero_limit_has_no_percentage():
    summary = plots.summarise(limit(low=0), values(("tt", 0.4)))
    assert summary.margin == pytest.approx(0.4)
    assert summary.percent is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_typical_of_a_min_row_in_both_orders(order):
    found = values(("tt", 20.0), ("slow_hot", 16.0), ("fast_cold", 30.0))[::order]
    summary = plots.summarise(limit(low=15), found)
    assert (summary.worst.where, summary.worst.value) == ("slow_hot", 16.0)
    assert summary.typical.value == 20.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_typical_of_a_max_row_in_both_orders(order):
    found = values(("tt", 1.35), ("slow_hot", 1.71), ("fast_hot", 1.2))[::order]
    summary = plots.summarise(limit(high=3), found)
    assert (summary.worst.where, summary.worst.value) == ("slow_hot", 1.71)
    assert summary.typical.value == 1.35


@pytest.mark.parametrize("order", [1, -1])
def test_typical_of_samples_is_the_worst_sample_at_tt(order):
    found = values(("tt sample 1", 1.50), ("tt sample 2", 1.46), ("slow_hot sample 1", 1.44))[::order]
    summary = plots.summarise(limit(low=1.425), found)
    assert summary.typical.value == 1.46
    assert summary.worst.where == "slow_hot sample 1"


def test_corner_of_each_kind_of_where():
    assert plots.corner_of("tt") == "tt"
    assert plots.corner_of("slow_hot sample 12") == "slow_hot"
    assert plots.corner_of("fast_cold, sigma of 30 samples") == "fast_cold"


# VALUES.CSV
def test_values_are_read_by_row(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "thd,tt,1.35,%,schematic\nthd,slow_hot,1.71,%,schematic\n"
                 "bandwidth,slow_hot,24.2,GHz,layout\n")
    rows = plots.read_values(path)
    assert [one.value for one in rows["thd"]] == [1.35, 1.71]
    assert rows["bandwidth"][0].netlist == "layout"


def test_missing_values_fail_naming_the_file(tmp_path):
    with pytest.raises(plots.PlotError, match="nowhere/values.csv: missing"):
        plots.read_values(str(tmp_path / "nowhere" / "values.csv"))


@pytest.mark.parametrize("text, words", [
    ("row,where,value\nthd,tt,1.3\n", "header"),
    (HEADER + "thd,tt,abc,%,schematic\n", "line 2: garbled"),
    (HEADER + "thd,tt,1.3,%\n", "line 2: garbled"),
    (HEADER + "thd,tt,nan,%,schematic\n", "line 2: garbled"),
    (HEADER + "thd,tt,1.3,%,drawn\n", "line 2: garbled"),
    (HEADER, "no row"),
    ("", "header"),
])
def test_garbled_values_fail(tmp_path, text, words):
    path = write(tmp_path / "values.csv", text)
    with pytest.raises(plots.PlotError, match=f"values.csv.*{words}"):
        plots.read_values(path)


def config(tmp_path):
    limits = write(tmp_path / "locked.toml", '[[spec]]\nname = "thd"\nfigure = "thd.thd_pct"\nmax = 3\nunit = "%"\n\n'
                   '[[spec]]\nname = "thd_stretch"\nfigure = "thd.thd_pct"\nmax = 2\nstretch = true\nunit = "%"\n')
    own = write(tmp_path / "driver.toml", f'include = "{limits}"\n\n[[spec]]\nname = "model_swing"\n'
                'figure = "model.swing_error_pct"\nmax = 3\nunit = "%"\n')
    return plots.configuration(own)


def test_limits_follow_the_includes(tmp_path):
    found = config(tmp_path)
    assert found.name == "driver"
    assert list(found.limits) == ["thd", "thd_stretch", "model_swing"]
    assert (found.limits["thd"].high, found.limits["thd"].low) == (3.0, None)
    assert found.limits["thd_stretch"].stretch
    assert found.limits["model_swing"].bench == "model"


def test_missing_include_fails_naming_it(tmp_path):
    own = write(tmp_path / "driver.toml", f'include = "{tmp_path}/gone.toml"\n')
    with pytest.raises(plots.PlotError, match="gone.toml: missing"):
        plots.configuration(own)


def test_garbled_configuration_fails(tmp_path):
    own = write(tmp_path / "driver.toml", "[[spec]\nname = \n")
    with pytest.raises(plots.PlotError, match="driver.toml"):
        plots.configuration(own)


def run_folder(tmp_path, extracted=True):
    folder = tmp_path / "out"
    write(folder / "spec" / "values.csv", HEADER + "thd,tt,1.38,%,schematic\nthd,slow_hot,1.75,%,schematic\n"
          "thd_stretch,tt,1.38,%,schematic\nmodel_swing,tt,0.8,%,schematic\n")
    first = "* driver_core, extracted by Magic\n" if extracted else ""
    write(folder / "spec" / "thd" / "tt" / "cells.spice", "* The cells of bench thd\n" + first + "* preamp\n")
    write(folder / "spec" / "thd" / "slow_hot" / "cells.spice", "* The cells of bench thd\n" + first + "* preamp\n")
    return str(folder)


def test_rows_of_a_run_with_the_extracted_core(tmp_path):
    write(tmp_path / "signoff" / "aquel.toml", "")
    found = {summary.limit.name: summary for summary in plots.summaries(config(tmp_path), run_folder(tmp_path))}
    assert found["thd"].netlist == "extracted"
    assert found["thd"].worst.where == "slow_hot"
    assert found["thd"].margin == pytest.approx(1.25)
    assert found["model_swing"].netlist == "model"
    assert found["thd_stretch"].status == "stretch, met"
    table = plots.rows_table([(config(tmp_path), run_folder(tmp_path), list(found.values()))])
    assert table.startswith("Generated by doc/plots.py (make plots) from the run folders out. Do not edit.")
    assert "From out/spec/values.csv, limits from driver.toml and what it includes." in table
    assert "| thd | ≤ 3 % | 1.380 % | 1.750 % | slow_hot | 1.25 % | 41.7 | extracted | met |" in table


def test_rows_of_a_schematic_run(tmp_path):
    found = {summary.limit.name: summary for summary in plots.summaries(config(tmp_path), run_folder(tmp_path, False))}
    assert found["thd"].netlist == "schematic"


def test_row_missing_from_the_run_is_shown_as_not_measured(tmp_path):
    folder = run_folder(tmp_path)
    write(os.path.join(folder, "spec", "values.csv"), HEADER + "thd,tt,1.38,%,schematic\n")
    found = {summary.limit.name: summary for summary in plots.summaries(config(tmp_path), folder)}
    assert found["model_swing"].status == "not measured in this run"
    assert found["model_swing"].worst is None


def test_row_unknown_to_the_configuration_fails(tmp_path):
    folder = run_folder(tmp_path)
    write(os.path.join(folder, "spec", "values.csv"), HEADER + "thd,tt,1.38,%,schematic\nnoise,tt,3,%,schematic\n")
    with pytest.raises(plots.PlotError, match="noise are not in"):
        plots.summaries(config(tmp_path), folder)


def test_row_in_another_unit_fails(tmp_path):
    folder = run_folder(tmp_path)
    write(os.path.join(folder, "spec", "values.csv"), HEADER + "thd,tt,1.38,dB,schematic\n")
    with pytest.raises(plots.PlotError, match="row thd is not in '%'"):
        plots.summaries(config(tmp_path), folder)


def test_run_without_its_bench_folder_fails(tmp_path):
    folder = tmp_path / "out"
    write(folder / "spec" / "values.csv", HEADER + "thd,tt,1.38,%,schematic\n")
    with pytest.raises(plots.PlotError, match="spec/thd: no run folder"):
        plots.summaries(config(tmp_path), str(folder))


# SWING PER CODE
def test_swing_fixture_is_read_in_code_order():
    codes, transistors, model = plots.read_swing(os.path.join(CASES, "spec", "model", "tt", "swing.csv"))
    assert list(codes) == list(range(32))
    assert transistors[16] == pytest.approx(1.512)
    assert model[16] - transistors[16] == pytest.approx(0.002)


def test_swing_rows_out_of_order_are_sorted(tmp_path):
    lines = [f"{code},{1 + code / 100},{1 + code / 100}" for code in range(32)][::-1]
    path = write(tmp_path / "swing.csv", "code,transistor_vppd,model_vppd\n" + "\n".join(lines) + "\n")
    codes, transistors, _ = plots.read_swing(path)
    assert codes[0] == 0 and transistors[31] == pytest.approx(1.31)


@pytest.mark.parametrize("text, words", [
    ("code,model_vppd,transistor_vppd\n0,1,1\n", "header"),
    ("code,transistor_vppd,model_vppd\n" + "".join(f"{code},1,1\n" for code in range(31)), "0..31"),
    ("code,transistor_vppd,model_vppd\n" + "".join(f"{code},1,x\n" for code in range(32)), "not a number"),
    ("code,transistor_vppd,model_vppd\n0,1\n", "garbled"),
])
def test_garbled_swing_fails(tmp_path, text, words):
    path = write(tmp_path / "swing.csv", text)
    with pytest.raises(plots.PlotError, match=f"swing.csv.*{words}"):
        plots.read_swing(path)


def test_missing_swing_fails_naming_the_corner(tmp_path):
    with pytest.raises(plots.PlotError, match="model/tt/swing.csv: missing"):
        plots.gather_swing(str(tmp_path))


# FREQUENCY RESPONSE
def ac_raw(path, gain, pole_hz, points=31, cut=False):
    frequency = np.logspace(8, 11, points)
    response = gain / (1 + 1j * frequency / pole_hz)
    lines = ["Title: one pole", "Date: none", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 5",
             f"No. Points: {points}", "Variables:", "\t0\tfrequency\tfrequency", "\t1\tv(outp)\tvoltage",
             "\t2\tv(outn)\tvoltage", "\t3\tv(inp)\tvoltage", "\t4\tv(inn)\tvoltage", "Values:"]
    for index, (hz, value) in enumerate(zip(frequency, response)):
        if cut and index == points - 1:
            break
        lines.append(f" {index}\t{hz:.12e},0.0")
        for node in (value / 2, -value / 2, 0.5, -0.5):
            node = complex(node)
            lines.append(f"\t{node.real:.12e},{node.imag:.12e}")
    return write(path, "\n".join(lines) + "\n")


def test_response_of_one_pole(tmp_path):
    frequency, gain = plots.read_response(ac_raw(tmp_path / "ac_response.raw", 6.0, 10e9, points=31))
    assert gain[0] == pytest.approx(20 * np.log10(6.0), abs=1e-3)
    assert frequency[10] == pytest.approx(1e9)
    assert gain[20] == pytest.approx(20 * np.log10(6.0 / np.sqrt(2)), abs=1e-3)


def test_missing_response_fails_naming_the_file(tmp_path):
    with pytest.raises(plots.PlotError, match="ac_response.raw: missing"):
        plots.read_response(str(tmp_path / "ac_response.raw"))


def test_truncated_response_fails(tmp_path):
    path = ac_raw(tmp_path / "ac_response.raw", 6.0, 10e9, cut=True)
    with pytest.raises(plots.PlotError, match="ac_response.raw: ASCII data is truncated"):
        plots.read_response(path)


def test_garbled_response_fails_naming_the_file(tmp_path):
    path = write(tmp_path / "ac_response.raw", "not a raw file\n")
    with pytest.raises(plots.PlotError, match="ac_response.raw: unexpected header line"):
        plots.read_response(path)


def test_response_without_its_vectors_fails(tmp_path):
    path = ac_raw(tmp_path / "ac_response.raw", 6.0, 10e9)
    with open(path) as handle:
        text = handle.read().replace("v(inn)", "v(xdut.x)")
    write(path, text)
    with pytest.raises(plots.PlotError, match=r"no vector v\(inn\)"):
        plots.read_response(path)


# EYE AND TRIM
def test_eye_slices_put_each_sample_one_unit_in():
    time = np.arange(0, 12e-9, 0.5e-12)
    grid, traces = plots.eye_traces(time, time, 20e-12)
    middle = np.argmin(np.abs(grid - plots.UNIT_S))
    assert traces[0, middle] == pytest.approx(plots.EYE_START_S + plots.EYE_SKIP_BITS * plots.UNIT_S + 20e-12)
    assert traces[1, middle] - traces[0, middle] == pytest.approx(plots.UNIT_S)


def test_eye_record_that_stops_early_fails():
    time = np.arange(0, 11e-9, 1e-12)
    with pytest.raises(plots.PlotError, match="before the last bit is sampled"):
        plots.eye_traces(time, time, 0.0)


def test_missing_eye_record_fails_naming_the_file(tmp_path):
    with pytest.raises(plots.PlotError, match="eye/tt/eye_tran.raw: missing"):
        plots.gather_eye(str(tmp_path))


def test_code_is_read_msb_first():
    bits = [np.array([1.2, 0.0]), np.array([0.0, 0.0]), np.array([0.0, 1.2]), np.array([1.2, 0.0]),
            np.array([1.2, 1.2])]
    assert list(plots.code_of(bits, 0.6)) == [19, 5]


def test_edges_of_a_pulse():
    time = np.arange(10.0)
    rising, falling = plots.edges(time, [0, 0, 1, 1, 1, 0, 0, 1, 1, 0], 0.5)
    assert rising == [2.0, 7.0]
    assert falling == [5.0, 9.0]


def test_logic_supply_from_the_deck(tmp_path):
    deck = write(tmp_path / "run.sp", "title\n.param vdd=2.5\n.param vdd_logic=1.14\n")
    assert plots.deck_parameter(deck, "vdd_logic") == pytest.approx(1.14)
    assert plots.deck_parameter(deck, "vdd") == pytest.approx(2.5)


def test_missing_or_garbled_deck_parameter_fails(tmp_path):
    deck = write(tmp_path / "run.sp", "title\n.param vdd=2.5\n.param vdd_logic=high\n")
    with pytest.raises(plots.PlotError, match="no .param vref"):
        plots.deck_parameter(deck, "vref")
    with pytest.raises(plots.PlotError, match="not a SPICE number"):
        plots.deck_parameter(deck, "vdd_logic")


def test_missing_trim_record_fails_naming_the_file(tmp_path):
    with pytest.raises(plots.PlotError, match="trim/tt/trim_tran.raw: missing"):
        plots.gather_trim(str(tmp_path))


def test_script_fails_before_writing_when_an_input_is_missing(tmp_path, capsys):
    target = tmp_path / "plots"
    assert plots.main(["--out", str(tmp_path), "--plots", str(target), "--only", "response,eye"]) == 1
    error = capsys.readouterr().err
    assert "aquel/spec/ac/tt/ac_response.raw: missing" in error
    assert "aquel/spec/eye/tt/eye_tran.raw: missing" in error
    assert not target.exists()


def test_generated_text_names_folders_inside_their_own_clone(tmp_path):
    clone = tmp_path / "clone"
    write(clone / "signoff" / "aquel.toml", "")
    write(clone / "build" / "signoff" / "aquel" / "spec" / "values.csv", HEADER)
    assert plots.in_project(str(clone / "build" / "signoff" / "aquel")) == "build/signoff/aquel"
    assert plots.in_project(plots.ROOT + "/doc") == "doc"
    with pytest.raises(plots.PlotError, match="not inside a copy of the project"):
        plots.in_project(str(tmp_path / "elsewhere"))
