import math
import re

import numpy as np

CODES = 32
WEIGHTS = (1, 2, 4, 8, 16)

# Names, in the order of the parameter file, with what each one is.
PARAMETERS = {
    "preamp_full_v": "pre-amplifier differential output at full steering",
    "preamp_curvature_v": "pre-amplifier tanh voltage, n * 2 * V_T",
    "preamp_degeneration_v": "pre-amplifier emitter degeneration drop at full steering",
    "preamp_pole_hz": "pre-amplifier pole, pins to follower inputs",
    "dac_floor_a": "DAC current at code 0",
    "dac_unit_a": "DAC unit current, the bits' total over 31",
    "tail_offset_a": "tail current of the output pair beyond the DAC's (bleed)",
    "output_res_ohm": "load of each output, back-termination with divider",
    "alpha": "share of the tail current that reaches the outputs",
    "output_curvature_v": "output pair tanh voltage, n * 2 * V_T",
    "output_degeneration_ohm": "output pair degeneration, drop over tail current",
    "output_pole_hz": "output stage pole, follower inputs to the segment",
}


class ExtractError(ValueError):
    pass


def _vector(values, name, size=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or (size is not None and array.size != size):
        raise ExtractError(f"{name} must be a vector of {size or 'some'} values")
    if not np.all(np.isfinite(array)):
        raise ExtractError(f"{name} holds a value that is not finite")
    return array


# DEGENERATED PAIR
def steer(v, curvature, degeneration):
    """Steered share s of a degenerated pair: v = curvature * atanh(s) + degeneration * s.

    Newton on u = atanh(s), from v / (curvature + degeneration), approaches the root from
    one side because the function is concave there, as in the model.
    """
    v = np.asarray(v, dtype=float)
    u = v / (curvature + degeneration)
    for _ in range(100):
        t = np.tanh(u)
        step = (curvature * u + degeneration * t - v) / (curvature + degeneration * (1 - t * t))
        u = u - step
        if np.all(np.abs(step) < 1e-13):
            break
    return np.tanh(u)


def pair(v, full, curvature, degeneration):
    return full * steer(v, curvature, degeneration)


def fit_pair(v, y, iterations=200):
    """Full output, tanh voltage and degeneration drop of a stage, by least squares on its DC
    transfer. Returns those three and the largest residual."""
    v = _vector(v, "input")
    y = _vector(y, "output", v.size)
    if v.size < 8:
        raise ExtractError("a transfer needs at least 8 points")
    if v.min() >= 0 or v.max() <= 0:
        raise ExtractError("a transfer must cross zero input")
    near = np.argsort(np.abs(v))[:5]
    slope = np.polyfit(v[near], y[near], 1)[0]
    if slope <= 0:
        raise ExtractError("the stage output does not rise with its input")

    # Levenberg-Marquardt on the logarithms, which keeps all three positive.
    full = 1.02 * np.max(np.abs(y))
    total = full / slope
    logs = np.log([full, total / 2, total / 2])
    residual = pair(v, *np.exp(logs)) - y
    cost = residual @ residual
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((v.size, 3))
        for k in range(3):
            moved = logs.copy()
            moved[k] += 1e-7
            jacobian[:, k] = (pair(v, *np.exp(moved)) - y - residual) / 1e-7
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ residual)
        trial = logs + step
        trial_residual = pair(v, *np.exp(trial)) - y
        trial_cost = trial_residual @ trial_residual
        if trial_cost < cost:
            logs, residual = trial, trial_residual
            damping /= 3
            if cost - trial_cost < 1e-16 * (1 + cost):
                cost = trial_cost
                break
            cost = trial_cost
        else:
            damping *= 4
    full, curvature, degeneration = np.exp(logs)
    return full, curvature, degeneration, float(np.max(np.abs(residual)))


# POLES
def pole_hz(frequency, response):
    """-3 dB frequency of a response, against its value at the lowest frequency."""
    frequency = _vector(frequency, "frequency")
    gain = 20 * np.log10(np.abs(np.asarray(response)))
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise ExtractError("the response does not match its frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise ExtractError("frequencies must rise")
    edge = gain[0] - 3
    below = np.nonzero(gain < edge)[0]
    if below.size == 0:
        raise ExtractError("the response never falls by 3 dB")
    k = below[0]
    low, high = np.log10(frequency[k - 1]), np.log10(frequency[k])
    share = (gain[k - 1] - edge) / (gain[k - 1] - gain[k])
    return 10 ** (low + share * (high - low))


# DAC AND OUTPUT STAGE
def mirrored_current(bias, current):
    """Current that a mirror of the bias delivers, from the change of a supply current with
    the bias: the slope times the middle bias value. Offsets in the supply cancel."""
    bias = _vector(bias, "bias")
    current = _vector(current, "current", bias.size)
    if bias.size < 2 or np.ptp(bias) <= 0:
        raise ExtractError("need at least two different bias values")
    slope = np.polyfit(bias, current, 1)[0]
    return slope * np.median(bias)


def dac(floor_current, full_current):
    """Floor and unit current, the unit being the bits' total current over 31."""
    unit = (full_current - floor_current) / (CODES - 1)
    if not floor_current > 0 or not unit > 0:
        raise ExtractError(f"DAC floor {floor_current} A and unit {unit} A must be positive")
    return floor_current, unit


def output_stage(dac_currents, fulls, degenerations, resistance):
    """Tail offset, alpha and degeneration resistance from pair fits at several DAC currents.

    The full output is alpha * resistance * (I_DAC + offset), and the degeneration drop
    is R_E * (I_DAC + offset).
    """
    dac_currents = _vector(dac_currents, "DAC currents")
    fulls = _vector(fulls, "full outputs", dac_currents.size)
    degenerations = _vector(degenerations, "degeneration drops", dac_currents.size)
    if dac_currents.size < 2 or np.ptp(dac_currents) <= 0:
        raise ExtractError("need fits at two or more different DAC currents")
    if not resistance > 0:
        raise ExtractError("the output resistance must be positive")
    slope, intercept = np.polyfit(dac_currents, fulls, 1)
    if slope <= 0:
        raise ExtractError("the output does not rise with the tail current")
    tail = dac_currents + intercept / slope
    degeneration_ohm = float(tail @ degenerations / (tail @ tail))
    return intercept / slope, slope / resistance, degeneration_ohm


def output_resistance(test_current, differential):
    """Resistance of each output, from the differential voltage that a current pushed in at
    one output and taken out at the other produces."""
    test_current = _vector(test_current, "test current")
    differential = _vector(differential, "differential output", test_current.size)
    if np.ptp(test_current) <= 0:
        raise ExtractError("need two different test currents")
    slope = np.polyfit(test_current, differential, 1)[0]
    if slope <= 0:
        raise ExtractError("the output resistance is not positive")
    return slope / 2


# PARAMETER FILE
def write_parameters(path, values, note):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ExtractError(f"parameters not measured: {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for name, text in PARAMETERS.items():
            value = values[name]
            if not math.isfinite(value):
                raise ExtractError(f"parameter {name} is not finite")
            handle.write(f"{name} {value:.9g}  # {text}\n")


# COMPARISON
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
MODEL_LINE = re.compile(rf"^model code (\d+) settled_vppd {NUMBER} function_vppd {NUMBER}\s*$")


def model_swings(text, tolerance=1e-6):
    """Swing per code from the model bench's log; the settled and the function's value must agree."""
    swings = {}
    for line in text.splitlines():
        match = MODEL_LINE.match(line)
        if not match:
            continue
        code = int(match.group(1))
        settled, function = float(match.group(2)), float(match.group(3))
        if code in swings or not 0 <= code < CODES:
            raise ExtractError(f"code {code} is repeated or out of range")
        if not (math.isfinite(settled) and abs(settled - function) <= tolerance):
            raise ExtractError(f"code {code}: settled {settled} V and function {function} V differ")
        swings[code] = settled
    if sorted(swings) != list(range(CODES)):
        raise ExtractError(f"the model bench gave {len(swings)} of {CODES} codes")
    return np.array([swings[code] for code in range(CODES)])


def compare(transistor, model):
    """Largest swing error in percent of the transistors' swing, and largest step difference
    in the model's mean steps, each with its code (a step k is from code k to k + 1)."""
    transistor = _vector(transistor, "transistor swings", CODES)
    model = _vector(model, "model swings", CODES)
    if np.any(transistor <= 0):
        raise ExtractError("a transistor swing is not positive")
    mean_step = (model[-1] - model[0]) / (CODES - 1)
    if mean_step <= 0:
        raise ExtractError("the model swing does not rise with the code")
    errors = np.abs(model - transistor) / transistor * 100
    steps = np.abs(np.diff(model) - np.diff(transistor)) / mean_step
    worst_swing, worst_step = int(np.argmax(errors)), int(np.argmax(steps))
    return float(errors[worst_swing]), worst_swing, float(steps[worst_step]), worst_step
