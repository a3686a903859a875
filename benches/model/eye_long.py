import argparse
import csv
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import eye  # noqa: E402
import prbs  # noqa: E402
import search  # noqa: E402

MODEL = os.path.join(ROOT, "model", "aquel_model.sv")
BENCH = os.path.join(HERE, "eye_tb.sv")
UNIT_S = 40e-12
STEP_S = 1e-12  # the model's step and the bench's record
START_S = 100e-12
VREF_V = 0.755
PERIOD = 2 ** 15 - 1
EXTRA_BITS = 16  # past one period, so that every bit of it is sampled
WINDOWS = 2000  # traces in the picture
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class EyeError(RuntimeError):
    pass


def trim_code(model_swings):
    """Code that the trim search settles on when V_od(+) is half the model's swing."""
    swings = np.asarray(model_swings, dtype=float)
    if swings.shape != (32,) or not np.all(np.isfinite(swings)):
        raise EyeError("need the model's swing at each of 32 codes")
    return search.successive_approximation(swings / 2 < VREF_V)


def read_swings(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if [int(row["code"]) for row in rows] != list(range(32)):
        raise EyeError(f"{path} does not hold codes 0..31 in order")
    return [float(row["model_vppd"]) for row in rows]


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def simulate(params, code, bits, folder):
    os.makedirs(folder, exist_ok=True)
    bits_file = os.path.join(folder, "prbs15.txt")
    wave_file = os.path.join(folder, "eye_wave.txt")
    binary = os.path.join(folder, "eye.vvp")
    with open(bits_file, "w") as handle:
        handle.write("\n".join(str(bit) for bit in bits) + "\n")
    build = subprocess.run(["iverilog", "-g2012", "-o", binary, MODEL, BENCH],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise EyeError(f"iverilog failed: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={params}", f"+bits={bits_file}",
                             f"+bit_count={len(bits)}", f"+code={code}", f"+wave={wave_file}"],
                            capture_output=True, text=True)
    with open(os.path.join(folder, "eye.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or "ERROR" in result.stdout + result.stderr:
        raise EyeError(f"vvp failed: {(result.stdout + result.stderr).strip()[-400:]}")
    printed = figures(result.stdout)
    for name in ("swing_vppd", "extinction_ratio_db", "optical_one", "optical_zero", "vpi_v"):
        if name not in printed:
            raise EyeError(f"the eye bench did not print {name}")
    wave = np.loadtxt(wave_file)
    if wave.ndim != 2 or wave.shape[1] != 2:
        raise EyeError(f"{wave_file} is garbled")
    return printed, np.arange(wave.shape[0]) * STEP_S, wave[:, 0], wave[:, 1]


def picture(time, signal, power, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Two-unit windows from the ninth bit on, a few thousand of them, overlaid.
    window = int(round(2 * UNIT_S / STEP_S))
    first = int(round((START_S + 8 * UNIT_S) / STEP_S))
    count = min((time.size - first) // window - 1, WINDOWS)
    axis = np.arange(window + 1) * STEP_S * 1e12
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 2.6), dpi=100)
    for axes, trace, label in ((left, signal, "V(outp) - V(outn) (V)"), (right, power, "optical power (P_in)")):
        for k in range(count):
            start = first + k * window
            axes.plot(axis, trace[start:start + window + 1], color="tab:blue", alpha=0.04, linewidth=0.6)
        axes.set_xlim(axis[0], axis[-1])
        axes.set_xlabel("time (ps)")
        axes.set_ylabel(label)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run_corner(corner, params_folder, out, doc):
    run = os.path.join(params_folder, corner)
    params = os.path.join(run, "model_params.txt")
    swings_csv = os.path.join(run, "swing.csv")
    for path in (params, swings_csv):
        if not os.path.isfile(path):
            raise EyeError(f"no {path}: run the model bench at {corner} first")
    code = trim_code(read_swings(swings_csv))
    bits = prbs.prbs15(PERIOD + EXTRA_BITS)
    printed, time, signal, power = simulate(params, code, bits, os.path.join(out, corner))
    opening, delay = eye.opening(time, signal, bits, UNIT_S, START_S)
    swing = printed["swing_vppd"]
    title = f"model at {corner}, code {code}, PRBS15 at 25 Gb/s"
    picture(time, signal, power, title, os.path.join(doc, f"model_eye_{corner}.png"))
    return {
        "code": code,
        "swing_vppd": swing,
        "opening_v": opening,
        "opening_pct": 100 * opening / swing,
        "eye_sample_delay_ps": delay * 1e12,
        "extinction_ratio_db": printed["extinction_ratio_db"],
        "optical_sample_delay_ps": printed["sample_delay_ps"],
        "vpi_v": printed["vpi_v"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="folder of the model bench's corner runs")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--doc", required=True, help="folder for the pictures")
    args = parser.parse_args(argv)
    failed = False
    lines = []
    for corner in args.corners:
        try:
            result = run_corner(corner, args.params, args.out, args.doc)
        except (EyeError, ValueError, OSError) as error:
            print(f"ERROR: eye at {corner}: {error}", file=sys.stderr)
            lines.append(f"{corner}: failed: {error}")
            failed = True
            continue
        for name, value in result.items():
            print(f"{corner} {name} = {value:.4g}")
        lines.append(f"{corner}: " + ", ".join(f"{name} = {value:.4g}" for name, value in result.items()))
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "summary.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
