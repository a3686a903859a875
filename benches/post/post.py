"""Post-processing of the driver benches: run as 'post.py BENCH' after the deck, in the project root."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye  # noqa: E402
import logfigures  # noqa: E402
import netlist  # noqa: E402
import prbs  # noqa: E402
import rawfile  # noqa: E402
import resistors  # noqa: E402
import search  # noqa: E402
import stress  # noqa: E402
import thd  # noqa: E402

EYE_START_S = 1e-9
EYE_PERIODS = 2
UNIT_S = 40e-12

# Conducting DAC units reach 0.33 V at slow_cold in the transient benches, as bits switch
# and at the crossings. The tail path's wire resistance, which extraction leaves out, takes up
# to 83 mV more at code 31 (make layout-estimates), so the sweep is judged from 0.22 V. 0.6 V
# is inside the model card's range.
HEADROOM_LOW_V = 0.22
HEADROOM_HIGH_V = 0.6


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path or not os.path.isdir(path):
        raise SystemExit("SIGNOFF_DIR is not set to a run folder")
    return path


def stress_figures(raws, dac=True):
    run = folder()
    devices = netlist.devices(os.path.join(run, "run.sp"), (stress.BIPOLAR,) + stress.MOS,
                              search=[run, os.getcwd()])
    worst = {}
    for raw in raws:
        plot = rawfile.last(os.path.join(run, raw))
        for name, (value, where) in stress.figures(plot, devices, dac).items():
            keep_lower = name == "dac_vce_min_v"
            if name not in worst or (value < worst[name][0] if keep_lower else value > worst[name][0]):
                worst[name] = (value, where)
    for name, (value, where) in worst.items():
        print(f"{name} = {value:.4f}")
        print(f"# {name} at {where}")


def differential(plot):
    return np.real(plot["time"]), np.real(plot["v(outp)"] - plot["v(outn)"])


def run_ac():
    stress_figures(["ac_op.raw"])


def run_thd():
    stress_figures(["thd_tran.raw"])
    time, signal = differential(rawfile.last(os.path.join(folder(), "thd_tran.raw"), "transient"))
    amplitudes = thd.harmonics(time, signal, 1e9, 4)
    print(f"thd_pct = {thd.thd_percent(amplitudes):.3f}")
    print(f"fundamental_vppd = {2 * amplitudes[0]:.4f}")
    print(f"hd2_pct = {100 * amplitudes[1] / amplitudes[0]:.3f}")
    print(f"hd3_pct = {100 * amplitudes[2] / amplitudes[0]:.3f}")


def run_eye():
    stress_figures(["eye_tran.raw"])
    run = folder()
    swing = logfigures.one(logfigures.read(os.path.join(run, "eye_swing.txt")), "swing_vppd")
    if not swing > 0:
        raise logfigures.FigureError("the DC swing is not positive")
    time, signal = differential(rawfile.last(os.path.join(run, "eye_tran.raw"), "transient"))
    bits = prbs.prbs7(127 * EYE_PERIODS)
    value, delay = eye.opening(time, signal, bits, UNIT_S, EYE_START_S)
    print(f"opening_v = {value:.4f}")
    print(f"opening_pct = {100 * value / swing:.2f}")
    print(f"sample_delay_ps = {delay * 1e12:.1f}")
    first, second = eye.settling(time, signal, bits, UNIT_S, EYE_START_S, delay)
    print(f"settling_first_bit_pct = {first:.2f}")
    print(f"settling_second_bit_pct = {second:.2f}")


def run_power():
    stress_figures([f"power_{order}.raw" for order in range(1, 7)], dac=False)


def run_trim():
    stress_figures(["trim_tran.raw"])
    searched(os.path.join(folder(), "run.log"), "swing_nom_vppd", "swing_plus_vppd", "swing_minus_vppd")


def searched(log, *names):
    low, high = logfigures.extremes(logfigures.read(log), names)
    print(f"swing_min_vppd = {low:.4f}")
    print(f"swing_max_vppd = {high:.4f}")


def sweep(plot, name):
    """Values of a node at codes 0..31 of one DC sweep, in code order, checked against the code node."""
    codes = np.rint(np.real(plot["v(code)"])).astype(int)
    if sorted(codes) != list(range(32)):
        raise logfigures.FigureError("the sweep does not cover each of codes 0..31 once")
    return np.real(plot[name])[np.argsort(codes)]


def run_dac():
    run = folder()
    sense = rawfile.last(os.path.join(run, "dac_sense.raw"), "dc")
    plus = rawfile.last(os.path.join(run, "dac_swing_plus.raw"), "dc")
    minus = rawfile.last(os.path.join(run, "dac_swing_minus.raw"), "dc")
    refs = np.real(sense["v(vref_src)"])
    codes = np.rint(np.real(sense["v(code)"])).astype(int)
    difference = np.real(sense["v(xdut.sp)"] - sense["v(xdut.sn)"])
    settled = {}
    for label, vref in (("low", 0.737), ("nominal", 0.755), ("high", 0.773)):
        rows = np.abs(refs - vref) < 1e-6
        if sorted(codes[rows]) != list(range(32)):
            raise logfigures.FigureError(f"the sense sweep at vref {vref} V does not cover each of codes 0..31 once")
        order = np.argsort(codes[rows])
        code = search.successive_approximation(difference[rows][order] < 0)
        settled[label] = search.vod_at(plus, code) - search.vod_at(minus, code)
        print(f"code_{label} = {code}")
        print(f"swing_{label}_vppd = {settled[label]:.4f}")
    print(f"swing_min_vppd = {min(settled.values()):.4f}")
    print(f"swing_max_vppd = {max(settled.values()):.4f}")


def run_resistors():
    run = folder()
    devices = netlist.devices(os.path.join(run, "run.sp"), tuple(resistors.AMPERES_PER_METRE), search=[run, os.getcwd()])
    plots = [rawfile.last(os.path.join(run, f"resistors_{case}.raw"), "dc") for case in ("plus", "minus", "zero")]
    rows, (worst, where) = resistors.figures(plots, devices)
    for name, width, current, rating in sorted(rows, key=lambda row: -row[2] / row[3]):
        print(f"# {name}: w {width * 1e6:.2f} um, {current * 1e3:.3f} mA of {rating * 1e3:.2f} mA")
    print(f"resistor_current_pct = {worst:.2f}")
    print(f"# resistor_current_pct at {where}")


def run_dac_headroom():
    run = folder()
    devices = netlist.devices(os.path.join(run, "run.sp"), (stress.BIPOLAR,), search=[run, os.getcwd()])
    plot = rawfile.last(os.path.join(run, "dac_headroom.raw"), "dc")
    change, where = stress.current_change(plot, devices, HEADROOM_LOW_V, HEADROOM_HIGH_V)
    print(f"unit_current_change_pct = {change:.4f}")
    print(f"# unit_current_change_pct at {where}")


BENCHES = {"ac": run_ac, "thd": run_thd, "eye": run_eye, "power": run_power,
           "trim": run_trim, "dac": run_dac, "resistors": run_resistors, "dac_headroom": run_dac_headroom}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: post.py {{{','.join(BENCHES)}}}")
    BENCHES[argv[0]]()
    return 0


if __name__ == "__main__":
    sys.exit(main())
