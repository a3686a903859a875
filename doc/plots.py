import argparse
import csv
import dataclasses
import glob
import io
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import logfigures  # noqa: E402
import rawfile  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
RESPONSE_CORNERS = ("tt", "slow_hot")
TYPICAL = "tt"
TRIM_WINDOW_VPPD = (1.425, 1.575)
BANDWIDTH_LIMIT_GHZ = 15

# Eye bench stimulus, as benches/post/post.py reads it
UNIT_S = 40e-12
EYE_START_S = 1e-9
EYE_PERIODS = 2
EYE_SKIP_BITS = 8

VALUES_FIELDS = ["row", "where", "value", "unit", "netlist"]
SWING_FIELDS = ["code", "transistor_vppd", "model_vppd"]
NETLIST_WORDS = ("schematic", "configured", "layout")
BENCH_KINDS = {"model": "model", "logic": "RTL", "flow": "gate-level"}
EXTRACTED = re.compile(r"^\*\s*\w+, extracted\b", re.M)

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 4.5, 100
PLOTS = ("swing", "response", "eye", "trim", "rows")


class PlotError(Exception):
    pass


def shown(path):
    path = os.path.abspath(path)
    inside = os.path.relpath(path, ROOT)
    return path if inside.startswith("..") else inside


def in_project(path):
    """path relative to the project that holds it, this one or a clone of it, for generated text.

    A clone is the nearest folder above path that has this project's signoff/aquel.toml.
    """
    path = os.path.abspath(path)
    folder = path
    while True:
        if os.path.isfile(os.path.join(folder, "signoff", "aquel.toml")):
            return os.path.relpath(path, folder)
        parent = os.path.dirname(folder)
        if parent == folder:
            raise PlotError(f"{path}: not inside a copy of the project")
        folder = parent


def need_file(path):
    if not os.path.isfile(path):
        raise PlotError(f"{shown(path)}: missing")
    return path


# CONFIGURATIONS AND LIMITS
@dataclasses.dataclass
class Limit:
    name: str
    bench: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False


@dataclasses.dataclass
class Configuration:
    name: str
    path: str
    limits: dict


def _load_toml(path, seen):
    full = os.path.join(ROOT, path) if not os.path.isabs(path) else path
    if full in seen:
        raise PlotError(f"{shown(full)}: included twice")
    seen.add(full)
    try:
        with open(need_file(full), "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{shown(full)}: {error}") from None
    includes = data.get("include", [])
    entries = []
    for included in [includes] if isinstance(includes, str) else includes:
        entries += _load_toml(included, seen)[1]
    return data, entries + [(full, entry) for entry in data.get("spec", [])]


def configuration(path):
    """Name and [[spec]] limits of a configuration, with what it includes, in that order."""
    data, entries = _load_toml(path, set())
    name = data.get("name") or os.path.splitext(os.path.basename(path))[0]
    limits = {}
    for where, entry in entries:
        row, figure = entry.get("name"), entry.get("figure", "")
        if not row or row in limits or "." not in figure:
            raise PlotError(f"{shown(where)}: [[spec]] row {row!r} lacks a name of its own or a figure BENCH.NAME")
        try:
            low, high = (None if entry.get(key) is None else float(entry[key]) for key in ("min", "max"))
        except (TypeError, ValueError):
            raise PlotError(f"{shown(where)}: row {row} has a limit that is not a number") from None
        limits[row] = Limit(row, figure.split(".", 1)[0], low, high, entry.get("unit", ""),
                            bool(entry.get("stretch", False)))
    return Configuration(name, path, limits)


def configurations(folder=os.path.join(ROOT, "signoff")):
    paths = sorted(path for path in glob.glob(os.path.join(folder, "*.toml")) if not path.endswith(".limits.toml"))
    if not paths:
        raise PlotError(f"{shown(folder)}: no configuration")
    return [configuration(path) for path in paths]


def limit_text(limit):
    unit = f" {limit.unit}" if limit.unit else ""
    if limit.low is not None and limit.high is not None:
        return f"{limit.low:g} to {limit.high:g}{unit}"
    if limit.low is not None:
        return f"≥ {limit.low:g}{unit}"
    if limit.high is not None:
        return f"≤ {limit.high:g}{unit}"
    return "none"


# MARGINS
def margin(value, limit):
    """Distance inside the nearer bar (negative outside it) and that bar, or (None, None)."""
    bars = [(sign * (value - bar), bar) for sign, bar in ((1, limit.low), (-1, limit.high)) if bar is not None]
    return min(bars) if bars else (None, None)


def worst(values, limit):
    """The value with the least margin, the first of equals. With no bar, the first value."""
    return min(values, key=lambda one: margin(one.value, limit)[0] or 0.0)


def corner_of(where):
    return re.split(r"[\s,]", where.strip(), maxsplit=1)[0]


# VALUES.CSV
@dataclasses.dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """Row name -> list of Value, in the file's order."""
    rows = {}
    with open(need_file(path), newline="", encoding="utf-8") as handle:
        lines = csv.reader(handle)
        header = next(lines, None)
        if header != VALUES_FIELDS:
            raise PlotError(f"{shown(path)}: the header is {header}, not {','.join(VALUES_FIELDS)}")
        for number, line in enumerate(lines, start=2):
            if not line:
                continue
            try:
                row, where, text, unit, netlist = line
                value = float(text)
            except ValueError:
                raise PlotError(f"{shown(path)}, line {number}: garbled: {','.join(line)}") from None
            if not row or not where or not math.isfinite(value) or netlist not in NETLIST_WORDS:
                raise PlotError(f"{shown(path)}, line {number}: garbled: {','.join(line)}")
            rows.setdefault(row, []).append(Value(where, value, unit, netlist))
    if not rows:
        raise PlotError(f"{shown(path)}: no row")
    return rows


def netlist_kind(folder, limit, values):
    """model, extracted or schematic, from the bench and from the cells that its runs simulated."""
    if limit.bench in BENCH_KINDS:
        return BENCH_KINDS[limit.bench]
    if values and all(value.netlist == "layout" for value in values):
        return "extracted"
    bench = os.path.join(folder, "spec", limit.bench)
    files = sorted(glob.glob(os.path.join(bench, "*", "cells.spice")))
    if not files:
        raise PlotError(f"{shown(bench)}: no run folder with a cells.spice")
    kinds = set()
    for path in files:
        with open(path, encoding="latin-1") as handle:
            kinds.add("extracted" if EXTRACTED.search(handle.read()) else "schematic")
    if len(kinds) > 1:
        raise PlotError(f"{shown(bench)}: some runs simulated an extracted cell and some did not")
    return kinds.pop()


@dataclasses.dataclass
class Summary:
    limit: Limit
    typical: Value = None
    worst: Value = None
    margin: float = None
    percent: float = None
    netlist: str = ""

    @property
    def status(self):
        if self.worst is None:
            word = "not measured in this run"
        elif self.margin is None:
            word = "measured"
        else:
            word = "met" if self.margin >= 0 else "unmet"
        return f"stretch, {word}" if self.limit.stretch else word


def summarise(limit, values):
    """Typical figure, worst figure, margin to the nearer bar in the row's unit and in percent of it."""
    if not values:
        return Summary(limit)
    typical = [one for one in values if corner_of(one.where) == TYPICAL]
    low = worst(values, limit)
    distance, bar = margin(low.value, limit)
    percent = 100 * distance / abs(bar) if bar else None
    return Summary(limit, worst(typical, limit) if typical else None, low, distance, percent)


def summaries(config, folder):
    path = os.path.join(folder, "spec", "values.csv")
    values = read_values(path)
    unknown = [row for row in values if row not in config.limits]
    if unknown:
        raise PlotError(f"{shown(path)}: rows {', '.join(unknown)} are not in {shown(config.path)}")
    found = []
    for name, limit in config.limits.items():
        if any(value.unit != limit.unit for value in values.get(name, [])):
            raise PlotError(f"{shown(path)}: row {name} is not in {limit.unit!r} as {shown(config.path)} gives it")
        summary = summarise(limit, values.get(name, []))
        if name in values:
            summary.netlist = netlist_kind(folder, limit, values[name])
        found.append(summary)
    return found


def number(value, digits=4):
    """Significant digits, trailing zeros kept (1.560, not 1.56)."""
    if value is None:
        return ""
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    return f"{value:#.{digits}g}".rstrip(".")


ABOUT_ROWS = """\
Every row of the sign-off configurations, with its figures from the run folders named above.
The typical figure is the worst at tt (blank for a configuration without tt), and the worst
figure is the one nearest its limit over every corner and sample. The margin is the distance
inside the nearer limit, negative when the row is unmet, and its percentage is of that limit
(blank where the limit is zero).

In the netlist column, extracted means that the drawn core was simulated as extracted from its
layout (capacitance only) and every other block as its schematic. Model means the real-number
model against the transistors, RTL the trim logic in Icarus, and gate-level the routed trim logic."""


def with_unit(value, unit, digits=4):
    return "" if value is None else f"{number(value, digits)} {unit}".strip()


def rows_table(sections):
    """sections: list of (configuration, run folder, summaries). Returns the Markdown text."""
    folders = [in_project(folder) for _, folder, _ in sections]
    lines = [f"Generated by doc/plots.py (make plots) from the run folders {', '.join(folders)}. Do not edit.",
             "", "# Datasheet rows", "", ABOUT_ROWS, ""]
    for config, folder, found in sections:
        lines += [f"## {config.name}", "",
                  f"From {in_project(os.path.join(folder, 'spec', 'values.csv'))}, "
                  f"limits from {in_project(config.path)} and what it includes.",
                  "",
                  "| row | limit | typical (tt) | worst | at | margin | margin (% of limit) | netlist | status |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for summary in found:
            limit, low = summary.limit, summary.worst
            cells = [limit.name, limit_text(limit),
                     with_unit(summary.typical.value if summary.typical else None, limit.unit),
                     with_unit(low.value if low else None, limit.unit), low.where if low else "",
                     with_unit(summary.margin, limit.unit, 3),
                     "" if summary.percent is None else f"{summary.percent:.1f}",
                     summary.netlist, summary.status]
            lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
        lines.append("")
    return "\n".join(lines)


# RUN FOLDERS OF THE PLOTS
def read_swing(path):
    """Codes 0..31 in order, with the transistor and model swing at each."""
    with open(need_file(path), newline="", encoding="utf-8") as handle:
        lines = [line for line in csv.reader(handle) if line]
    if not lines or lines[0] != SWING_FIELDS:
        raise PlotError(f"{shown(path)}: the header is {lines[0] if lines else None}, not {','.join(SWING_FIELDS)}")
    try:
        table = np.array([[float(cell) for cell in line] for line in lines[1:]])
    except ValueError:
        raise PlotError(f"{shown(path)}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1:] != (3,) or not np.all(np.isfinite(table)):
        raise PlotError(f"{shown(path)}: garbled rows")
    codes = table[:, 0]
    if sorted(codes) != list(range(32)):
        raise PlotError(f"{shown(path)}: the codes are not 0..31, each once")
    table = table[np.argsort(codes)]
    return table[:, 0].astype(int), table[:, 1], table[:, 2]


def read_raw(path, kind):
    try:
        return rawfile.last(need_file(path), kind)
    except (rawfile.RawError, ValueError, KeyError) as error:
        raise PlotError(f"{shown(path)}: {error}") from None


def vector(plot, path, name):
    try:
        return plot[name]
    except rawfile.RawError as error:
        raise PlotError(f"{shown(path)}: {error}") from None


def printed(path, name):
    try:
        return logfigures.one(logfigures.read(need_file(path)), name)
    except logfigures.FigureError as error:
        raise PlotError(f"{shown(path)}: {error}") from None


def read_response(path):
    """Frequency in Hz and differential gain in dB, pins to outputs."""
    plot = read_raw(path, "ac")
    frequency = np.real(vector(plot, path, "frequency"))
    output = vector(plot, path, "v(outp)") - vector(plot, path, "v(outn)")
    source = vector(plot, path, "v(inp)") - vector(plot, path, "v(inn)")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(source == 0):
        raise PlotError(f"{shown(path)}: no usable frequency sweep")
    return frequency, 20 * np.log10(np.abs(output / source))


def eye_traces(time, signal, delay_s, skip_bits=EYE_SKIP_BITS, unit_s=UNIT_S, start_s=EYE_START_S):
    """Two-unit slices of the record, each with its sampling instant one unit from its start."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    step = np.median(np.diff(time))
    grid = np.arange(0.0, 2 * unit_s + step / 2, step)
    bits = 127 * EYE_PERIODS
    if time[-1] < start_s + bits * unit_s + delay_s:
        raise PlotError(f"the record ends at {time[-1] * 1e9:.3f} ns, before the last bit is sampled")
    starts = start_s + np.arange(skip_bits, bits) * unit_s + delay_s - unit_s
    return grid, np.array([np.interp(first + grid, time, signal) for first in starts])


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip().lower())
    if not match:
        raise PlotError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def deck_parameter(path, name):
    with open(need_file(path), encoding="latin-1") as handle:
        found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)", handle.read(), re.M | re.I)
    if not found:
        raise PlotError(f"{shown(path)}: no .param {name}")
    return spice_number(found[-1])


def code_of(bits, threshold):
    """Trim code from the code4..code0 voltages, MSB first."""
    code = np.zeros(np.shape(bits[0]), dtype=int)
    for voltage in bits:
        code = 2 * code + (np.asarray(voltage) > threshold)
    return code


def edges(time, signal, threshold):
    """Times of rising and falling crossings of the threshold."""
    above = np.asarray(signal) > threshold
    changes = np.flatnonzero(np.diff(above.astype(int)))
    return ([time[index + 1] for index in changes if above[index + 1]],
            [time[index + 1] for index in changes if not above[index + 1]])


# GATHERING
@dataclasses.dataclass
class Swing:
    folder: str
    corners: dict


@dataclasses.dataclass
class Response:
    folder: str
    netlist: str
    curves: dict


@dataclasses.dataclass
class Eye:
    folder: str
    netlist: str
    grid: np.ndarray
    traces: np.ndarray
    opening_v: float
    opening_pct: float
    swing_vppd: float


@dataclasses.dataclass
class Trim:
    folder: str
    netlist: str
    time: np.ndarray
    logic: dict
    code: np.ndarray
    sense: dict
    code_found: int


def bench_netlist(folder, bench, corners):
    """extracted or schematic, for a plot of some of one bench's run folders."""
    for corner in corners:
        need_file(os.path.join(folder, "spec", bench, corner, "cells.spice"))
    return netlist_kind(folder, Limit("", bench), [])


def gather_swing(folder):
    corners = {corner: read_swing(os.path.join(folder, "spec", "model", corner, "swing.csv")) for corner in CORNERS}
    return Swing(os.path.join(folder, "spec", "model"), corners)


def gather_response(folder):
    curves = {}
    for corner in RESPONSE_CORNERS:
        run = os.path.join(folder, "spec", "ac", corner)
        frequency, gain = read_response(os.path.join(run, "ac_response.raw"))
        curves[corner] = (frequency, gain, printed(os.path.join(run, "run.log"), "bw_ghz"))
    return Response(os.path.join(folder, "spec", "ac"), bench_netlist(folder, "ac", RESPONSE_CORNERS), curves)


def gather_eye(folder):
    run = os.path.join(folder, "spec", "eye", TYPICAL)
    path = os.path.join(run, "eye_tran.raw")
    plot = read_raw(path, "transient")
    time = np.real(vector(plot, path, "time"))
    signal = np.real(vector(plot, path, "v(outp)") - vector(plot, path, "v(outn)"))
    post = os.path.join(run, "post.log")
    delay = printed(post, "sample_delay_ps") * 1e-12
    try:
        grid, traces = eye_traces(time, signal, delay)
    except PlotError as error:
        raise PlotError(f"{shown(path)}: {error}") from None
    return Eye(run, bench_netlist(folder, "eye", [TYPICAL]), grid, traces, printed(post, "opening_v"),
               printed(post, "opening_pct"), printed(os.path.join(run, "eye_swing.txt"), "swing_vppd"))


def gather_trim(folder):
    run = os.path.join(folder, "spec", "trim", TYPICAL)
    path, deck = os.path.join(run, "trim_tran.raw"), os.path.join(run, "run.sp")
    plot = read_raw(path, "transient")
    logic_v = deck_parameter(deck, "vdd_logic")
    time = np.real(vector(plot, path, "time"))
    busy = np.real(vector(plot, path, "v(busy)"))
    rising, falling = edges(time, busy, logic_v / 2)
    if not rising or not [edge for edge in falling if edge > rising[0]]:
        raise PlotError(f"{shown(path)}: busy does not rise and fall again, so no search is recorded")
    end = [edge for edge in falling if edge > rising[0]][0]
    shown_span = (time >= rising[0] - 15e-9) & (time <= end + 15e-9)
    logic = {name: np.real(vector(plot, path, f"v({node})"))[shown_span]
             for name, node in (("clk", "clk"), ("start", "start_src"), ("busy", "busy"), ("done", "done"),
                                ("comp", "comp"))}
    bits = [np.real(vector(plot, path, f"v(code{bit})"))[shown_span] for bit in range(4, -1, -1)]
    sense = {name: np.real(vector(plot, path, f"v(xdut.{name})"))[shown_span] for name in ("sp", "sn")}
    return Trim(run, bench_netlist(folder, "trim", [TYPICAL]), time[shown_span], logic, code_of(bits, logic_v / 2),
                sense, int(printed(os.path.join(run, "run.log"), "code_nom")))


# DRAWING
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def footer(figure, folder):
    figure.text(0.01, 0.005, f"Generated by doc/plots.py from {in_project(folder)}", fontsize=7, color="0.4",
                ha="left", va="bottom")


def save(figure, path):
    """PNG of at most 64 colours, which keeps the overlaid eye near 30 kB instead of 120 kB."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    pyplot().close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    return path


def draw_swing(swing, path):
    plt = pyplot()
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.axhspan(*TRIM_WINDOW_VPPD, color="0.9")
    handles = [Patch(color="0.9", label="trim window, 1.425 to 1.575 Vpp,d"),
               Line2D([], [], color="0.2", marker="o", markersize=3.5, linestyle="none", label="transistors"),
               Line2D([], [], color="0.2", linewidth=1, label="model")]
    for index, (corner, (codes, transistors, model)) in enumerate(swing.corners.items()):
        colour = f"C{index}"
        axes.plot(codes, transistors, "o", color=colour, markersize=3.5)
        axes.plot(codes, model, "-", color=colour, linewidth=1)
        handles.append(Line2D([], [], color=colour, marker="o", markersize=3.5, linewidth=1, label=corner))
    axes.set_xlabel("trim code")
    axes.set_ylabel("DC swing (Vpp,d)")
    axes.set_xlim(-0.5, 31.5)
    axes.set_title("Swing per trim code at the five corners, transistors and model")
    axes.grid(True, linewidth=0.3)
    axes.legend(handles=handles, fontsize=7, ncol=2, loc="best")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, swing.folder)
    return save(figure, path)


def draw_response(response, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for index, (corner, (frequency, gain, bandwidth)) in enumerate(response.curves.items()):
        colour = f"C{index}"
        axes.semilogx(frequency / 1e9, gain, color=colour, label=f"{corner}, -3 dB at {bandwidth:.1f} GHz")
        axes.axvline(bandwidth, color=colour, linewidth=0.8, linestyle=":")
    axes.axvline(BANDWIDTH_LIMIT_GHZ, color="0.3", linewidth=0.8, linestyle="--", label="limit, 15 GHz")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"Differential gain, pins to outputs with the segment load, {response.netlist} core")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, response.folder)
    return save(figure, path)


def draw_eye(eye, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.plot(eye.grid * 1e12, eye.traces.T, color="C0", linewidth=0.5, alpha=0.3)
    axes.axvline(UNIT_S * 1e12, color="0.3", linewidth=0.8, linestyle=":", label="sampling instant of the opening")
    axes.set_xlabel("time in two unit intervals (ps)")
    axes.set_ylabel("V(outp) - V(outn) (V)")
    axes.set_xlim(0, 2 * UNIT_S * 1e12)
    axes.set_title(f"25 Gb/s PRBS7 at {TYPICAL}, {eye.netlist} core: opening {eye.opening_v:.3f} V, "
                   f"{eye.opening_pct:.1f}% of the {eye.swing_vppd:.3f} Vpp,d swing", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, eye.folder)
    return save(figure, path)


def draw_trim(trim, path):
    plt = pyplot()
    figure, (logic, code, sense, difference) = plt.subplots(
        4, 1, figsize=(WIDTH_IN, 7.0), sharex=True, gridspec_kw={"height_ratios": (2, 1, 1.2, 1.2)})
    time_ns = trim.time * 1e9
    levels = trim.logic
    full = max(np.max(np.abs(values)) for values in levels.values()) or 1.0
    for offset, (name, values) in enumerate(reversed(levels.items())):
        logic.plot(time_ns, offset * 1.5 + values / full, linewidth=0.9)
        logic.text(time_ns[0], offset * 1.5 + 0.5, f"{name} ", ha="right", va="center", fontsize=8)
    logic.set_yticks([])
    logic.set_title(f"Trim search at {TYPICAL}, {trim.netlist} core, ending at code {trim.code_found}")

    code.step(time_ns, trim.code, where="post", color="C4", linewidth=1)
    code.set_ylabel("code")
    code.set_ylim(-1, 32)
    code.set_yticks([0, 8, 16, 24, 31])

    for name, colour in (("sp", "C0"), ("sn", "C1")):
        sense.plot(time_ns, trim.sense[name], color=colour, linewidth=0.9, label=f"V({name})")
    sense.set_ylabel("sense (V)")
    sense.legend(fontsize=8, loc="lower right")

    # The vref leg is out of the divider until busy rises and settles in the first clock
    # cycle, which puts sp - sn far off scale, so the scale is set by the later cycles.
    clock_edges = edges(trim.time, trim.logic["clk"], full / 2)[0]
    period = np.median(np.diff(clock_edges))
    busy = trim.logic["busy"] > full / 2
    busy &= trim.time >= trim.time[busy][0] + period
    millivolts = 1e3 * (trim.sense["sp"] - trim.sense["sn"])
    low, high = millivolts[busy].min(), millivolts[busy].max()
    pad = 0.1 * (high - low) or 1.0
    difference.plot(time_ns, millivolts, color="C2", linewidth=0.9)
    difference.axhline(0, color="0.3", linewidth=0.6)
    difference.set_ylim(low - pad, high + pad)
    difference.set_ylabel("sp - sn (mV)")
    difference.set_xlabel("time (ns)")
    for axes in (logic, code, sense, difference):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0.04, 0.03, 1, 1))
    footer(figure, trim.folder)
    return save(figure, path)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "signoff"),
                        help="folder that holds one run folder for each configuration")
    parser.add_argument("--plots", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--rows", default=os.path.join(ROOT, "doc", "datasheet_rows.md"))
    parser.add_argument("--only", default=",".join(PLOTS), help=f"some of {','.join(PLOTS)}")
    args = parser.parse_args(argv)
    chosen = args.only.split(",")
    if not chosen or any(name not in PLOTS for name in chosen):
        parser.error(f"--only takes some of {','.join(PLOTS)}")

    # Every input is read before anything is written, so a missing one leaves no mixed set.
    gathered, errors = {}, []
    driver = os.path.join(args.out, "aquel")
    readers = {"swing": lambda: gather_swing(driver), "response": lambda: gather_response(driver),
               "eye": lambda: gather_eye(driver), "trim": lambda: gather_trim(driver),
               "rows": lambda: [(config, os.path.join(args.out, config.name),
                                 summaries(config, os.path.join(args.out, config.name)))
                                for config in configurations()]}
    for name in chosen:
        try:
            gathered[name] = readers[name]()
        except PlotError as error:
            errors.append(f"{name}: {error}")
    if errors:
        for error in errors:
            print(f"plots: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.plots, exist_ok=True)
    drawers = {"swing": (draw_swing, "swing_per_code.png"), "response": (draw_response, "frequency_response.png"),
               "eye": (draw_eye, "eye_tt.png"), "trim": (draw_trim, "trim_tt.png")}
    for name in chosen:
        if name == "rows":
            with open(args.rows, "w", encoding="utf-8") as handle:
                handle.write(rows_table(gathered[name]))
            print(f"wrote {shown(args.rows)}")
        else:
            draw, file = drawers[name]
            path = draw(gathered[name], os.path.join(args.plots, file))
            print(f"wrote {shown(path)} ({os.path.getsize(path) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
