import functools
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
DERATE = re.compile(r"^\s*set_timing_derate\b(.*)$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTER_COUNT = re.compile(r"DRT-0199\]\s+Number of violations = (\d+)")
PIN_CELL = re.compile(r"^pin_cell (\S+) (\S+)\s*$", re.MULTILINE)
BENCH_CELL = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+vdd\s+0\s+(sg13g2_\w+)\s*$", re.IGNORECASE | re.MULTILINE)

# Pins of the trim logic that reach aquel, as the flow and the trim testbench name them.
ANALOG_PINS = {"code[4]": "code4", "code[3]": "code3", "code[2]": "code2", "code[1]": "code1",
               "code[0]": "code0", "busy": "busy", "comp": "comp"}
RECEIVED = {"comp"}


def worst_slack(text, kind):
    """Worst slack in ns from report_worst_slack, kind "max" (setup) or "min" (hold)."""
    values = [value for found, value in SLACK.findall(text) if found == kind]
    if len(values) != 1:
        raise ValueError(f"{len(values)} lines of worst {kind} slack, expected exactly one")
    try:
        slack = float(values[0])
    except ValueError:
        raise ValueError(f"worst {kind} slack is not a number: {values[0]!r}") from None
    # An unconstrained design reports an infinite or huge slack.
    if not math.isfinite(slack) or abs(slack) > 1.0e3:
        raise ValueError(f"worst {kind} slack {values[0]} means no constrained path")
    return slack


def check_constraints(text):
    """check_setup's report, which must be empty for the slack to cover every path."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise ValueError(f"check_setup: {lines[0]}")


def derate_pct(sdc):
    """Smallest derate in percent, over early and late, cell and net delays, from write_sdc.

    Only whole-design derates are read. Any other form raises ValueError rather than be
    counted as covered.
    """
    factors = {}
    for match in DERATE.finditer(sdc):
        words = match.group(1).split()
        if not words:
            raise ValueError("empty set_timing_derate line")
        try:
            value = float(words[-1])
        except ValueError:
            raise ValueError(f"derate not read: {match.group(0).strip()}") from None
        options = words[:-1]
        edges = [word for word in options if word in ("-early", "-late")]
        kinds = [word for word in options if word in ("-cell_delay", "-net_delay")]
        if len(edges) != 1 or len(edges) + len(kinds) != len(options):
            raise ValueError(f"derate form not read: {match.group(0).strip()}")
        for kind in kinds or ["-cell_delay", "-net_delay"]:
            key = (edges[0], kind)
            if key in factors:
                raise ValueError(f"derate {key} set twice")
            factors[key] = value

    margins = []
    for edge in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            if (edge, kind) not in factors:
                raise ValueError(f"no {edge} {kind} derate")
            factor = factors[(edge, kind)]
            margins.append(1.0 - factor if edge == "-early" else factor - 1.0)
    return round(100.0 * min(margins), 6)


def route_violations(report, log):
    """Violations in the detailed router's final report, which must agree with its log."""
    entries = len(VIOLATION.findall(report))
    if report.strip() and entries == 0:
        raise ValueError("the router's report holds no violation entries but is not empty")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise ValueError("the router's log gives no violation count")
    if int(counts[-1]) != entries:
        raise ValueError(f"the router's report lists {entries} violations, its log {counts[-1]}")
    return entries


def violation_count(text, kind):
    """Count of max_slew or max_capacitance violations that timing.tcl printed."""
    found = re.findall(rf"^{kind}_violations (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of {kind} violations, expected exactly one")
    if not found[0].isdigit():
        raise ValueError(f"{kind} violations is not a count: {found[0]!r}")
    return int(found[0])


def flow_cells(text):
    """Cells on each analog pin in the final netlist: the driver of an output, the receiver of comp."""
    cells = {}
    for pin, cell in PIN_CELL.findall(text):
        cells.setdefault(pin, []).append(cell)
    return cells


def bench_cells(fragment):
    """Cell on each analog pin in the testbench's driver fragment, keyed as the flow names the pin."""
    cells = {}
    for output, source, cell in BENCH_CELL.findall(fragment):
        for pin, node in ANALOG_PINS.items():
            if node == (source if pin in RECEIVED else output):
                if pin in cells:
                    raise ValueError(f"the testbench puts two cells on {node}")
                cells[pin] = cell
    return cells


def driver_mismatch(text, fragment):
    """Analog pins whose cell in the final netlist is not exactly the one the testbench simulates."""
    placed, simulated = flow_cells(text), bench_cells(fragment)
    unknown = set(placed) - set(ANALOG_PINS)
    if unknown:
        raise ValueError(f"cells reported on unknown pins: {sorted(unknown)}")
    if not placed:
        raise ValueError("the timing log names no cell on the analog pins")
    return sum(1 for pin in ANALOG_PINS if placed.get(pin, ["none"]) != [simulated.get(pin)])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing {path}")
    return path.read_text(errors="replace")


def main(argv):
    if len(argv) != 5:
        print("usage: figures.py TIMING_DIR REPORTS_DIR LOG_DIR DRIVER_FRAGMENT", file=sys.stderr)
        return 2
    timing, reports, logs, fragment = (Path(arg) for arg in argv[1:])

    def corner_slack(corner, kind):
        check_constraints(read(timing / f"{corner}.check_setup.txt"))
        return worst_slack(read(timing / f"{corner}.log"), kind)

    steps = []
    for corner in ("slow", "fast"):
        steps.append((f"setup_slack_{corner}_ns", functools.partial(corner_slack, corner, "max")))
        steps.append((f"hold_slack_{corner}_ns", functools.partial(corner_slack, corner, "min")))
    steps.append(("derate_pct", lambda: min(derate_pct(read(timing / f"{corner}.sdc"))
                                            for corner in ("slow", "fast"))))
    steps.append(("route_violations", lambda: route_violations(
        read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))))
    for kind in ("max_slew", "max_capacitance"):
        steps.append((f"{kind}_violations", functools.partial(
            lambda kind: max(violation_count(read(timing / f"{corner}.log"), kind)
                             for corner in ("slow", "fast")), kind)))
    steps.append(("driver_mismatch", lambda: driver_mismatch(read(timing / "slow.log"), read(fragment))))

    status = 0
    for name, measure in steps:
        try:
            value = measure()
        except ValueError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
