"""Load on each trim pin of aquel, from the charge that a full logic step draws in ngspice."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SCHEMATICS = ("input_term", "preamp", "sense_divider", "comparator")
DRIVEN = ("code4", "code3", "code2", "code1", "code0", "busy")
STEP_NS = 20.0  # each pin steps up at the start of its window and down at its middle
EDGE_NS = 0.1

# The slow and fast corners of the kit's Liberty, with the analog supply at its own corner.
CORNERS = {
    "slow": {"process": "ss", "passives": "wcs", "temp": 125, "vdd": 1.08, "vcc": 2.375},
    "fast": {"process": "ff", "passives": "bcs", "temp": -40, "vdd": 1.32, "vcc": 2.625},
}

FIGURE = re.compile(r"^\s*(q_\w+)\s*=\s*(\S+)", re.MULTILINE)
FAILURE = re.compile(r"^\s*error|error:|timestep too small|simulation interrupted", re.IGNORECASE | re.MULTILINE)
INPUT_CELL = re.compile(r"^x\S+\s+(\S+)\s+comp\s+vdd\s+0\s+(sg13g2_\w+)\s*$", re.IGNORECASE | re.MULTILINE)


class LoadError(RuntimeError):
    pass


def wire_load(aquel_text, net):
    """Estimated wire capacitance in farads on a net of aquel, from its cw lines."""
    values = []
    for line in aquel_text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw") and net in words[1:3] and "vss" in words[1:3]:
            values.append(parse_value(words[3]))
    if not values:
        raise LoadError(f"aquel gives no wire load on {net}")
    return sum(values)


def parse_value(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(f|p|n)?", text.lower())
    if not match:
        raise LoadError(f"value not read: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def input_cell(fragment_text):
    """The kit cell that receives comp, as the trim bench's driver fragment instantiates it."""
    found = INPUT_CELL.findall(fragment_text)
    if len(found) != 1:
        raise LoadError(f"{len(found)} cells take comp in the driver fragment, expected exactly one")
    return found[0][1]


def deck(corner, core, cell, comp_wire):
    settings = CORNERS[corner]
    process, passives = settings["process"], settings["passives"]
    vdd = settings["vdd"]
    lines = [
        f"aquel pin loads at the {corner} corner",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passives}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".temp {settings['temp']}",
        ".option reltol=1e-4 method=gear rshunt=1e12 klu",
    ]
    lines += [f".include {ROOT}/circuit/{name}.spice" for name in SCHEMATICS]
    lines += [f".include {core}", f".include {ROOT}/circuit/aquel.spice", f".include {STDCELLS}"]
    lines += [
        "",
        "* OPERATING POINT",
        "* The driver at full input imbalance with vref applied, as during a search.",
        f"vcc vcc 0 {settings['vcc']}",
        f"vdd vdd 0 {vdd}",
        "iib vcc ibias 200u",
        "vinp srcp mid 0.3",
        "vinn srcn mid -0.3",
        "rsrcp srcp inp 50",
        "rsrcn srcn inn 50",
        "rmid mid 0 1meg",
        "vref vref 0 0.755",
        "vclk clk 0 0",
        "xdut inp inn outp outn ibias vref clk comp busy code4 code3 code2 code1 code0 vcc vdd 0 aquel",
        "",
        "* STEPS",
        "* One pin at a time, the others held low. comp is the comparator's own output inside",
        "* aquel, so its load is stepped on a copy: the SAR's input cell and the wire to it.",
    ]
    pins = list(DRIVEN) + ["comp_load"]
    for index, pin in enumerate(pins):
        start = 1.0 + index * STEP_NS
        fall = start + STEP_NS / 2
        wave = (f"pwl(0 0 {start}n 0 {start + EDGE_NS}n {vdd} {fall}n {vdd} {fall + EDGE_NS}n 0)")
        lines.append(f"vstep_{pin} {pin} 0 {wave}")
    lines += [
        f"xcomp_cell comp_cell_out comp_load vdd 0 {cell}",
        f"ccomp_wire comp_load 0 {comp_wire:.6g}",
        "",
        ".control",
        "set num_threads=1",
        f"tran 5p {1.0 + len(pins) * STEP_NS}n",
    ]
    # Each window starts half a step before its edge, so the whole charge is inside it.
    for index, pin in enumerate(pins):
        start = 1.0 + index * STEP_NS
        edges = (("rise", start - 0.5, start + STEP_NS / 2 - 0.5), ("fall", start + STEP_NS / 2 - 0.5, start + STEP_NS - 0.5))
        for name, begin, end in edges:
            lines.append(f"meas tran q_{name}_{pin} integ i(vstep_{pin}) from={begin}n to={end}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def loads(text, vdd):
    """Capacitance in farads of each pin, the larger of its rising and falling charge over vdd."""
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise LoadError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise LoadError(f"{name} is not a number: {value}") from None
    result = {}
    for pin in list(DRIVEN) + ["comp_load"]:
        rise, fall = figures.get(f"q_rise_{pin}"), figures.get(f"q_fall_{pin}")
        if rise is None or fall is None:
            raise LoadError(f"no charge measured for {pin}")
        # The source's current flows into its positive node, so a charging pin reads negative.
        charged, discharged = -rise, fall
        if charged <= 0 or discharged <= 0:
            raise LoadError(f"{pin} draws no charge ({charged:.3g} C up, {discharged:.3g} C down)")
        result["comp" if pin == "comp_load" else pin] = max(charged, discharged) / vdd
    return result


def run(corner, core, fragment, out):
    for path in (core, fragment):
        if not os.path.isfile(path):
            raise LoadError(f"missing {path}")
    with open(os.path.join(ROOT, "circuit", "aquel.spice")) as handle:
        comp_wire = wire_load(handle.read(), "comp")
    with open(fragment) as handle:
        cell = input_cell(handle.read())
    folder = os.path.join(out, corner)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "loads.sp"), "w") as handle:
        handle.write(deck(corner, os.path.abspath(core), cell, comp_wire))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            handle.write(f"osdi '{OSDI}/{name}.osdi'\n")
    result = subprocess.run(["ngspice", "-b", "loads.sp"], cwd=folder, capture_output=True, text=True,
                            errors="replace")
    text = result.stdout + result.stderr
    with open(os.path.join(folder, "loads.log"), "w") as handle:
        handle.write(text)
    failed = FAILURE.search(text)
    if result.returncode != 0 or failed:
        raise LoadError(f"ngspice failed at {corner} ({failed.group(0).strip() if failed else result.returncode}),"
                        f" see {folder}/loads.log")
    return loads(text, CORNERS[corner]["vdd"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", default=os.path.join(ROOT, "build", "extracted", "driver_core.spice"))
    parser.add_argument("--fragment", default=os.path.join(ROOT, "benches", "lib", "code_drivers.inc"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "code_loads"))
    parser.add_argument("--corner", nargs="+", choices=sorted(CORNERS), default=["slow", "fast"])
    args = parser.parse_args(argv)
    try:
        table = {corner: run(corner, args.core, args.fragment, args.out) for corner in args.corner}
    except LoadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("pin     " + "".join(f"{corner + ' (pF)':>14}" for corner in args.corner))
    for pin in list(DRIVEN) + ["comp"]:
        print(f"{pin:<8}" + "".join(f"{table[corner][pin] * 1e12:14.4f}" for corner in args.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
