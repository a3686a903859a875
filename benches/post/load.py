"""Swing of the whole driver after each code load, against the static swing at the same code."""
import importlib.util
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import post  # noqa: E402
import rawfile  # noqa: E402


def _model_run():
    spec = importlib.util.spec_from_file_location(
        "model_run", os.path.join(ROOT, "benches", "model", "run.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_run = _model_run()
BenchError = model_run.BenchError

DECK = os.path.join(ROOT, "benches", "load.sp")
COSIM = "build/trim_sar.vvp"
RESET_CHECK_S = 14.5e-9

# LOADS
# Times as benches/load.sp sets them: each V_od is read late in a clock-high half-period,
# when the comparator is in reset as in the static sweep, 20 ns or more after the last change.
LOADS = (
    {"code": 5, "plus_s": 54.5e-9, "minus_s": 84.5e-9},
    {"code": 26, "minus_s": 124.5e-9, "plus_s": 154.5e-9},
)
SETTLE_WINDOW_S = 10e-9
SETTLED_FRACTION = 5e-4  # V_od drift over the window, of the swing: a tenth of the row's limit
RAIL_FRACTION = 0.1      # a code line within 10% of vlogic from its rail


def value_at(plot, name, time):
    times = np.real(plot["time"])
    if time < times[0] or time > times[-1]:
        raise BenchError(f"{name} has no value at {time * 1e9:.1f} ns")
    return float(np.interp(time, times, np.real(plot[name])))


def logic_level(voltage, vlogic, name):
    if voltage > (1.0 - RAIL_FRACTION) * vlogic:
        return 1
    if voltage < RAIL_FRACTION * vlogic:
        return 0
    raise BenchError(f"{name} is at {voltage:.3f} V, not at a logic level of {vlogic} V")


def code_at(plot, time, vlogic):
    return sum(logic_level(value_at(plot, f"v(code{bit})", time), vlogic, f"code{bit}") << bit
               for bit in range(5))


def check_state(plot, time, vlogic, code, done):
    found = code_at(plot, time, vlogic)
    found_done = logic_level(value_at(plot, "v(done)", time), vlogic, "done")
    busy = logic_level(value_at(plot, "v(busy)", time), vlogic, "busy")
    if (found, found_done, busy) != (code, done, 0):
        raise BenchError(f"at {time * 1e9:.1f} ns code {found}, done {found_done}, busy {busy};"
                         f" expected code {code}, done {done}, busy 0")


def settled_vod(plot, time, swing_scale):
    """V_od at time, which must have moved less than SETTLED_FRACTION of swing_scale in the window before."""
    vod = value_at(plot, "v(outp)", time) - value_at(plot, "v(outn)", time)
    earlier = (value_at(plot, "v(outp)", time - SETTLE_WINDOW_S)
               - value_at(plot, "v(outn)", time - SETTLE_WINDOW_S))
    if abs(vod - earlier) > SETTLED_FRACTION * swing_scale:
        raise BenchError(f"V_od not settled at {time * 1e9:.1f} ns: {1e3 * (vod - earlier):.3f} mV"
                         f" over the last {SETTLE_WINDOW_S * 1e9:.0f} ns")
    return vod


def loaded_swings(plot, vlogic):
    """Swing in Vpp,d after each load, by code, with the state checked at every reading."""
    check_state(plot, RESET_CHECK_S, vlogic, 16, 0)
    swings = {}
    for load in LOADS:
        for key in ("plus_s", "minus_s"):
            check_state(plot, load[key], vlogic, load["code"], 1)
        plus = value_at(plot, "v(outp)", load["plus_s"]) - value_at(plot, "v(outn)", load["plus_s"])
        minus = value_at(plot, "v(outp)", load["minus_s"]) - value_at(plot, "v(outn)", load["minus_s"])
        scale = abs(plus - minus)
        swing = settled_vod(plot, load["plus_s"], scale) - settled_vod(plot, load["minus_s"], scale)
        if swing <= 0:
            raise BenchError(f"swing at code {load['code']} is {swing:.4f} V, not positive")
        swings[load["code"]] = swing
    return swings


def static_swings(plus, minus):
    """Swing at codes 0..31 from the two DC sweeps of the whole path."""
    swings = (post.sweep(plus, "v(outp)") - post.sweep(plus, "v(outn)")
              - post.sweep(minus, "v(outp)") + post.sweep(minus, "v(outn)"))
    if np.any(swings <= 0):
        raise BenchError("the static sweep gives a swing that is not positive")
    return swings


def error_pct(loaded, static):
    """Largest difference between loaded and static swing, in percent of the static swing."""
    if not loaded:
        raise BenchError("no loaded code")
    return max(100.0 * abs(swing - static[code]) / static[code] for code, swing in loaded.items())


# SIMULATIONS
def inlined(text, depth=0):
    """Deck text with the project's own fragments written in, so that $ROOT in them is filled in too."""
    if depth > 4:
        raise BenchError("deck fragments include each other too deeply")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("benches/"):
            with open(os.path.join(ROOT, words[1])) as handle:
                lines.append(inlined(handle.read(), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def link_cosimulation(folder):
    """The SAR's compiled co-simulation, linked into the run folder under a lower-case name.
    ngspice lowercases a d_cosim model's sim_args, so an absolute path with a capital letter
    in it names no file; the deck names the link relative to the folder that ngspice runs in."""
    target = os.path.join(ROOT, COSIM)
    if not os.path.isfile(target):
        raise BenchError(f"no co-simulation: {target} (make cosim builds it)")
    link = os.path.join(folder, os.path.basename(COSIM))
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(target, link)
    return "./" + os.path.basename(COSIM)


def write_load_deck(env):
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    text = inlined(body).replace(f"$ROOT/{COSIM}", link_cosimulation(env["SIGNOFF_DIR"]))
    path = os.path.join(env["SIGNOFF_DIR"], "load_run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + text.replace("$ROOT", ROOT) + "\n")
    return path


def vlogic_of(environ):
    text = environ.get("SIGNOFF_VDD_LOGIC")
    if not text:
        raise BenchError("SIGNOFF_VDD_LOGIC is not set")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD_LOGIC is not a number: {text!r}") from None
    if not 0.5 < value < 2.0:
        raise BenchError(f"SIGNOFF_VDD_LOGIC {value} V is no logic supply")
    return value


def main():
    env = model_run.environment()
    vlogic = vlogic_of(os.environ)
    folder = env["SIGNOFF_DIR"]

    deck = write_load_deck(env)
    log = deck[:-3] + ".log"
    text = model_run.run(["ngspice", "-b", deck], log, folder)
    failed = [line for line in text.splitlines() if model_run.FAILURE.search(line)]
    if failed:
        raise BenchError(f"load deck: {failed[0].strip()} (see {log})")
    loaded = loaded_swings(model_run.plot(env, "load_tran.raw", "transient"), vlogic)

    # STATIC SWEEP
    # The model bench's whole-path deck, run here again at this corner.
    model_run.ngspice(env, "path")
    static = static_swings(model_run.plot(env, "swing_plus.raw", "dc", 32),
                           model_run.plot(env, "swing_minus.raw", "dc", 32))

    for code, swing in loaded.items():
        print(f"loaded_swing_code{code}_vppd = {swing:.5f}")
        print(f"static_swing_code{code}_vppd = {static[code]:.5f}")
    print(f"load_swing_error_pct = {error_pct(loaded, static):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"ERROR: load bench: {error}", file=sys.stderr)
        sys.exit(1)
