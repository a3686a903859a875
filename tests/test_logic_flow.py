import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Both scripts are called figures.py, so each is loaded under its own name.
logic = load("logic_figures", "benches/logic/figures.py")
flow = load("flow_figures", "flow/figures.py")


# TESTBENCH COUNTS
BENCH_LOG = """\
FAIL at 1234.0 ns: code 7 from reset, offset 9 mV: result 6, expected 7 (code 00110, busy 0, done 1)
FAIL at 2234.0 ns: rst_n on edge 2 of a search (code 10000, busy 1, done 0)
checks 1157
bench_failures = 2
benches/logic/trim_sar_tb.sv:127: $finish called at 11606000 (1ps)
"""


def test_count_known_answer():
    assert logic.read_count(BENCH_LOG, "bench_failures") == 2
    assert logic.read_count("reset_unknown_outputs = 0\n", "reset_unknown_outputs") == 0
    assert logic.read_count("reset_unknown_outputs = 19\n", "reset_unknown_outputs") == 19


def test_count_reads_only_its_own_name():
    text = "reset_unknown_outputs = 4\nbench_failures = 0\n"
    assert logic.read_count(text, "reset_unknown_outputs") == 4
    assert logic.read_count(text, "bench_failures") == 0


@pytest.mark.parametrize(
    "text",
    [
        "",
        "checks 1157\n",
        "bench_failures = 0\nbench_failures = 0\n",
        "bench_failures = \n",
        "bench_failures = -1\n",
        "bench_failures = 2.5\n",
        "bench_failures = x\n",
        "bench_failures = 0 (watchdog)\n",
        "my_bench_failures = 0\n",
    ],
)
def test_count_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        logic.read_count(text, "bench_failures")


def test_count_command(tmp_path, capsys):
    log = tmp_path / "bench.log"
    log.write_text(BENCH_LOG)
    assert logic.main(["figures.py", str(log), "bench_failures"]) == 0
    assert capsys.readouterr().out == "bench_failures = 2\n"

    assert logic.main(["figures.py", str(tmp_path / "missing.log"), "bench_failures"]) == 1
    log.write_text("checks 3\n")
    assert logic.main(["figures.py", str(log), "bench_failures"]) == 1
    assert capsys.readouterr().out == ""


# SLACK
TIMING_LOG = """\
OpenROAD 26Q2
Found 1 unannotated drivers.
worst slack max 0.5190
worst slack min 0.3528
"""


def test_slack_known_answer():
    assert flow.worst_slack(TIMING_LOG, "max") == pytest.approx(0.519)
    assert flow.worst_slack(TIMING_LOG, "min") == pytest.approx(0.3528)


def test_slack_keeps_its_sign():
    text = "worst slack max -0.2100\nworst slack min 0.0400\n"
    assert flow.worst_slack(text, "max") == pytest.approx(-0.21)
    assert flow.worst_slack(text, "min") == pytest.approx(0.04)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "worst slack min 0.3528\n",
        "worst slack max INF\n",
        "worst slack max 1e+30\n",
        "worst slack max abc\n",
        "worst slack max 0.5\nworst slack max 0.4\n",
        "worst slack max\n",
    ],
)
def test_slack_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        flow.worst_slack(text, "max")


def test_check_setup_must_be_empty():
    flow.check_constraints("")
    flow.check_constraints("\n  \n")
    with pytest.raises(ValueError):
        flow.check_constraints("Warning: There is 1 unconstrained endpoint.\n  code[2]\n")


# DERATE
def test_derate_known_answer():
    sdc = "create_clock -name clk -period 10.0000 [get_ports {clk}]\n" \
          "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow.derate_pct(sdc) == pytest.approx(5.0)


@pytest.mark.parametrize(
    "lines, expected",
    [
        (["-early 0.9700", "-late 1.0500"], 3.0),
        (["-late 1.0500", "-early 0.9700"], 3.0),
        (["-early 0.9500", "-late 1.0200"], 2.0),
        (["-late 1.0200", "-early 0.9500"], 2.0),
        (["-early -cell_delay 0.9500", "-early -net_delay 0.9900", "-late 1.0500"], 1.0),
        (["-early -net_delay 0.9900", "-early -cell_delay 0.9500", "-late 1.0500"], 1.0),
    ],
)
def test_derate_smallest_wins_in_either_order(lines, expected):
    sdc = "".join(f"set_timing_derate {line}\n" for line in lines)
    assert flow.derate_pct(sdc) == pytest.approx(expected)


def test_derate_swapped_sides_read_negative():
    sdc = "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"
    assert flow.derate_pct(sdc) == pytest.approx(-5.0)


@pytest.mark.parametrize(
    "sdc",
    [
        "",
        "set_timing_derate -early 0.9500\n",
        "set_timing_derate -late 1.0500\n",
        "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n",
        "set_timing_derate -early 0.9500\nset_timing_derate -late x\n",
        "set_timing_derate -early -clock 0.9500\nset_timing_derate -late 1.0500\n",
        "set_timing_derate -early 0.9500\nset_timing_derate -early 0.9000\nset_timing_derate -late 1.05\n",
        "set_timing_derate\n",
    ],
)
def test_derate_missing_or_garbled_fails(sdc):
    with pytest.raises(ValueError):
        flow.derate_pct(sdc)


# ROUTE VIOLATIONS
ROUTER_LOG_CLEAN = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 60% with 32 violations.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
"""

ROUTER_LOG_TWO = """\
[INFO DRT-0199]   Number of violations = 30.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""

REPORT_TWO = """\
violation type: Short
\tsrcs: net12 net15
\tbbox = ( 40.32, 51.03 ) - ( 40.52, 51.23 ) on Layer Metal2
violation type: Metal3.Spacing
\tsrcs: net7 net9
\tbbox = ( 33.6, 60.48 ) - ( 34.08, 60.69 ) on Layer Metal3
"""


def test_route_known_answer():
    assert flow.route_violations("", ROUTER_LOG_CLEAN) == 0
    assert flow.route_violations(REPORT_TWO, ROUTER_LOG_TWO) == 2


@pytest.mark.parametrize(
    "report, log",
    [
        ("", ""),
        ("", ROUTER_LOG_TWO),
        (REPORT_TWO, ROUTER_LOG_CLEAN),
        ("garbled\n", ROUTER_LOG_CLEAN),
    ],
)
def test_route_missing_or_disagreeing_fails(report, log):
    with pytest.raises(ValueError):
        flow.route_violations(report, log)


# CELLS ON THE ANALOG PINS
FRAGMENT = """\
* TRIM DRIVERS
xdrive_code4 code4 code4_sar vdd 0 sg13g2_buf_16
xdrive_code3 code3 code3_sar vdd 0 sg13g2_buf_16
xdrive_code2 code2 code2_sar vdd 0 sg13g2_buf_8
xdrive_code1 code1 code1_sar vdd 0 sg13g2_buf_4
xdrive_code0 code0 code0_sar vdd 0 sg13g2_buf_2
xdrive_busy busy busy_sar vdd 0 sg13g2_buf_1
xreceive_comp comp_sar comp vdd 0 sg13g2_buf_1
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
"""

PIN_CELLS = """\
pin_cell code[4] sg13g2_buf_16
pin_cell code[3] sg13g2_buf_16
pin_cell code[2] sg13g2_buf_8
pin_cell code[1] sg13g2_buf_4
pin_cell code[0] sg13g2_buf_2
pin_cell busy sg13g2_buf_1
pin_cell comp sg13g2_buf_1
"""

ELECTRICAL = "max_slew_violations 0\nmax_capacitance_violations 0\n"


def test_driver_mismatch_known_answer():
    assert flow.driver_mismatch(PIN_CELLS, FRAGMENT) == 0
    resized = PIN_CELLS.replace("code[4] sg13g2_buf_16", "code[4] sg13g2_buf_1")
    assert flow.driver_mismatch(resized, FRAGMENT) == 1
    bench_minimum = FRAGMENT.replace("sg13g2_buf_16", "sg13g2_buf_1")
    assert flow.driver_mismatch(PIN_CELLS, bench_minimum) == 2


def test_driver_mismatch_counts_missing_and_extra_cells():
    assert flow.driver_mismatch(PIN_CELLS.replace("pin_cell busy sg13g2_buf_1\n", ""), FRAGMENT) == 1
    buffered = PIN_CELLS + "pin_cell comp sg13g2_buf_2\n"
    assert flow.driver_mismatch(buffered, FRAGMENT) == 1
    assert flow.driver_mismatch(PIN_CELLS, FRAGMENT.replace("xreceive_comp comp_sar comp", "xreceive_comp comp_sar cmp")) == 1


def test_driver_comp_is_keyed_by_its_input():
    swapped = FRAGMENT.replace("xreceive_comp comp_sar comp vdd 0 sg13g2_buf_1",
                               "xreceive_comp comp comp_sar vdd 0 sg13g2_buf_1")
    assert flow.driver_mismatch(PIN_CELLS, swapped) == 1


@pytest.mark.parametrize("text", ["", "worst slack max 0.5\n", "pin_cell clk sg13g2_buf_1\n" + PIN_CELLS])
def test_driver_mismatch_garbled_fails(text):
    with pytest.raises(ValueError):
        flow.driver_mismatch(text, FRAGMENT)


def test_violation_count():
    assert flow.violation_count("max_slew_violations 3\nmax_capacitance_violations 0\n", "max_slew") == 3
    assert flow.violation_count(ELECTRICAL, "max_capacitance") == 0
    for text in ("", "max_slew_violations\n", "max_slew_violations -1\n", "max_slew_violations 1\nmax_slew_violations 1\n"):
        with pytest.raises(ValueError):
            flow.violation_count(text, "max_slew")


# FLOW FIGURES FROM FILES
def write_run(tmp_path, slow_derate="0.9500", fast_derate="0.9500"):
    timing = tmp_path / "timing"
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    for folder in (timing, reports, logs):
        folder.mkdir()
    slacks = {"slow": ("0.5190", "0.3528"), "fast": ("1.0330", "0.0897")}
    derates = {"slow": slow_derate, "fast": fast_derate}
    for corner, (setup, hold) in slacks.items():
        (timing / f"{corner}.log").write_text(
            f"worst slack max {setup}\nworst slack min {hold}\n" + ELECTRICAL + PIN_CELLS)
        (timing / f"{corner}.check_setup.txt").write_text("")
        (timing / f"{corner}.sdc").write_text(
            f"set_timing_derate -early {derates[corner]}\nset_timing_derate -late 1.0500\n")
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text(ROUTER_LOG_CLEAN)
    fragment = tmp_path / "drivers.inc"
    fragment.write_text(FRAGMENT)
    return ["figures.py", str(timing), str(reports), str(logs), str(fragment)]


def test_flow_figures(tmp_path, capsys):
    assert flow.main(write_run(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 0.519",
        "hold_slack_slow_ns = 0.3528",
        "setup_slack_fast_ns = 1.033",
        "hold_slack_fast_ns = 0.0897",
        "derate_pct = 5",
        "route_violations = 0",
        "max_slew_violations = 0",
        "max_capacitance_violations = 0",
        "driver_mismatch = 0",
    ]


@pytest.mark.parametrize("slow, fast", [("0.9700", "0.9500"), ("0.9500", "0.9700")])
def test_flow_derate_is_the_smaller_corner(tmp_path, capsys, slow, fast):
    assert flow.main(write_run(tmp_path, slow, fast)) == 0
    assert "derate_pct = 3" in capsys.readouterr().out.splitlines()


def test_flow_missing_report_fails_and_prints_no_figure_for_it(tmp_path, capsys):
    argv = write_run(tmp_path)
    (tmp_path / "timing" / "fast.log").unlink()
    (tmp_path / "reports" / "5_route_drc.rpt").unlink()
    assert flow.main(argv) == 1
    out = capsys.readouterr().out
    assert "setup_slack_slow_ns = 0.519" in out
    assert "setup_slack_fast_ns" not in out
    assert "hold_slack_fast_ns" not in out
    assert "route_violations" not in out


def test_flow_unconstrained_endpoint_fails(tmp_path, capsys):
    argv = write_run(tmp_path)
    (tmp_path / "timing" / "slow.check_setup.txt").write_text(
        "Warning: There is 1 unconstrained endpoint.\n")
    assert flow.main(argv) == 1
    assert "slack_slow" not in capsys.readouterr().out
