import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import extract  # noqa: E402
import post  # noqa: E402
import rawfile  # noqa: E402
import search  # noqa: E402

MODEL = os.path.join(ROOT, "model", "aquel_model.sv")
SWING_BENCH = os.path.join(HERE, "swing_tb.sv")
PARAMETER_FILE = "model_params.txt"
STEER_CODES = (0, 16, 31)
BIAS_STEPS = ("190u", "210u", "200u")  # ibias as the deck steps it, ending at the nominal value
PROBE_STEPS = {"0": 0.0, "100u": 100e-6}  # test current into outp, as the deck names it
PREAMP_SPAN_V = 0.32  # fit range of the pin voltage, just past the +-300 mV drive
DRIVE_V = 0.3

# ngspice often keeps going after these, so its log is read as well as its exit code.
FAILURE = re.compile(r"^\s*error|error:|timestep too small|simulation interrupted|aborted|unable to open",
                     re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            raise BenchError(f"{name} names no file: {values[name]}")
    if not os.path.isdir(values["SIGNOFF_DIR"]):
        raise BenchError(f"SIGNOFF_DIR is no folder: {values['SIGNOFF_DIR']}")
    return values


# SIMULATIONS
def write_deck(env, name, parameters=None):
    """The bench's deck with the corner's header and the cells after its title line."""
    with open(os.path.join(HERE, f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    for key, value in (parameters or {}).items():
        lines.append(f".param {key} = {value:.9g}")
    path = os.path.join(env["SIGNOFF_DIR"], f"model_{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)
    return path


def run(command, log, folder):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, encoding="latin-1") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return text


def ngspice(env, name, parameters=None):
    deck = write_deck(env, name, parameters)
    log = deck[:-3] + ".log"
    text = run(["ngspice", "-b", deck], log, env["SIGNOFF_DIR"])
    failed = [line for line in text.splitlines() if FAILURE.search(line)]
    if failed:
        raise BenchError(f"{name} deck: {failed[0].strip()} (see {log})")


def plot(env, raw, kind=None, points=None):
    path = os.path.join(env["SIGNOFF_DIR"], raw)
    if not os.path.isfile(path):
        raise BenchError(f"the deck wrote no {raw}")
    result = rawfile.last(path, kind)
    if points is not None and result.data.shape[0] != points:
        raise BenchError(f"{raw} has {result.data.shape[0]} points, not {points}")
    return result


def real(result, name):
    return np.real(result[name])


# BLOCK BENCHES
def preamp_bench(env):
    ngspice(env, "preamp")
    sweep = plot(env, "preamp_dc.raw", "dc", 61)
    pins = real(sweep, "v(inp)") - real(sweep, "v(inn)")
    output = real(sweep, "v(pp)") - real(sweep, "v(pn)")
    inside = np.abs(pins) <= PREAMP_SPAN_V
    full, curvature, degeneration, error = extract.fit_pair(pins[inside], output[inside])
    drive = np.argmin(np.abs(real(sweep, "v(v-sweep)") - DRIVE_V))
    ac = plot(env, "preamp_ac.raw", "ac")
    response = (ac["v(pp)"] - ac["v(pn)"]) / (ac["v(inp)"] - ac["v(inn)"])
    return {
        "preamp_full_v": full,
        "preamp_curvature_v": curvature,
        "preamp_degeneration_v": degeneration,
        "preamp_pole_hz": extract.pole_hz(real(ac, "frequency"), response),
    }, {
        "preamp_fit_error_mv": 1000 * error,
        "preamp_current_a": -real(sweep, "i(vpre)")[drive],
    }


def core_current(result):
    # The core's vcc current less what the sense divider draws through the back-terminations.
    return -real(result, "i(vcore)")[0] - real(result, "i(vdivret)")[0]


def core_bench(env, preamp_current):
    ngspice(env, "core", {"preamp_current_a": preamp_current})

    mirrored = {}
    nominal = {}
    for code in STEER_CODES:
        bias, current = [], []
        for step in BIAS_STEPS:
            result = plot(env, f"core_dac_{code}_{step}.raw", "op", 1)
            bias.append(-real(result, "i(vbias)")[0])
            current.append(core_current(result))
        mirrored[code] = extract.mirrored_current(bias, current)
        nominal[code] = current[-1]
    floor, unit = extract.dac(mirrored[0], mirrored[0] + nominal[31] - nominal[0])

    fits = []
    for code in STEER_CODES:
        sweep = plot(env, f"core_steer_{code}.raw", "dc", 41)
        base = real(sweep, "v(pp)") - real(sweep, "v(pn)")
        output = real(sweep, "v(outp)") - real(sweep, "v(outn)")
        fits.append(extract.fit_pair(base, output))
    fulls, curvatures, degenerations, errors = (np.array(column) for column in zip(*fits))

    differential = []
    for step in PROBE_STEPS:
        result = plot(env, f"core_res_{step}.raw", "op", 1)
        differential.append(real(result, "v(outp)")[0] - real(result, "v(outn)")[0])
    resistance = extract.output_resistance(list(PROBE_STEPS.values()), differential)
    offset, alpha, degeneration_ohm = extract.output_stage(
        [mirrored[code] for code in STEER_CODES], fulls, degenerations, resistance)

    ac = plot(env, "core_ac.raw", "ac")
    response = (ac["v(segp)"] - ac["v(segn)"]) / (ac["v(pp)"] - ac["v(pn)"])
    return {
        "dac_floor_a": floor,
        "dac_unit_a": unit,
        "tail_offset_a": offset,
        "output_res_ohm": resistance,
        "alpha": alpha,
        "output_curvature_v": float(np.mean(curvatures)),
        "output_degeneration_ohm": degeneration_ohm,
        "output_pole_hz": extract.pole_hz(real(ac, "frequency"), response),
    }, {
        "output_fit_error_mv": 1000 * float(np.max(errors)),
        "dac_full_mirrored_a": mirrored[31],
    }


# MODEL AND COMPARISON
def model_bench(env):
    folder = env["SIGNOFF_DIR"]
    binary = os.path.join(folder, "model_swing.vvp")
    run(["iverilog", "-g2012", "-o", binary, MODEL, SWING_BENCH],
        os.path.join(folder, "model_build.log"), folder)
    log = os.path.join(folder, "model_swing.log")
    text = run(["vvp", "-n", binary, f"+model_params={os.path.join(folder, PARAMETER_FILE)}"], log, folder)
    # vvp can report a runtime error and still exit with 0.
    if "ERROR" in text or "FATAL" in text:
        raise BenchError(f"the model bench reported an error, see {log}")
    return extract.model_swings(text)


def path_bench(env):
    ngspice(env, "path")
    plus = plot(env, "swing_plus.raw", "dc", 32)
    minus = plot(env, "swing_minus.raw", "dc", 32)
    swings = (post.sweep(plus, "v(outp)") - post.sweep(plus, "v(outn)")
              - post.sweep(minus, "v(outp)") + post.sweep(minus, "v(outn)"))
    # The off side's drop holds its unsteered current and the sense divider's current.
    off_drop = float(env["SIGNOFF_VDD"]) - post.sweep(plus, "v(outp)")[16]
    return swings, off_drop


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]

    preamp, preamp_notes = preamp_bench(env)
    core, core_notes = core_bench(env, preamp_notes["preamp_current_a"])
    parameters = {**preamp, **core}
    extract.write_parameters(os.path.join(folder, PARAMETER_FILE), parameters,
                             f"block benches of the model bench at {env['SIGNOFF_CORNER']}")
    model = model_bench(env)

    # The whole path runs after the fit and feeds nothing back into it.
    transistor, off_drop = path_bench(env)
    swing_error, swing_code, step_error, step_code = extract.compare(transistor, model)

    with open(os.path.join(folder, "swing.csv"), "w") as handle:
        handle.write("code,transistor_vppd,model_vppd\n")
        for code in range(extract.CODES):
            handle.write(f"{code},{transistor[code]:.6f},{model[code]:.6f}\n")

    for name, value in {**parameters, **preamp_notes, **core_notes}.items():
        print(f"{name} = {value:.6g}")
    print(f"transistor_swing_code16_vppd = {transistor[16]:.5f}")
    print(f"off_side_drop_mv = {1000 * off_drop:.2f}")
    mean_step, worst_step = search.steps(transistor)
    print(f"lsb_mv = {1000 * mean_step:.3f}")
    print(f"worst_step_lsb = {worst_step:.3f}")
    print(f"model_swing_code16_vppd = {model[16]:.5f}")
    print(f"swing_error_pct = {swing_error:.4f}")
    print(f"# swing_error_pct at code {swing_code}")
    print(f"step_error_lsb = {step_error:.4f}")
    print(f"# step_error_lsb at the step from code {step_code} to {step_code + 1}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"ERROR: model bench: {error}", file=sys.stderr)
        sys.exit(1)
