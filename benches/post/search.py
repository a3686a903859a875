"""The trim search replayed on swept decisions, the swing at the code it settles on, and the steps of a code sweep."""
import numpy as np

BITS = 5


def successive_approximation(below, bits=BITS):
    """Code that the SAR settles on, given below[code]: is the sensed V_od below vref there.

    MSB first, a trial bit is kept while the output at the trial code is below vref.
    """
    below = np.asarray(below, dtype=bool)
    if below.shape != (1 << bits,):
        raise ValueError(f"need {1 << bits} decisions, got {below.shape}")
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if below[trial]:
            code = trial
    return code


def steps(swings):
    """Mean step of a code sweep and its smallest step in mean steps."""
    swings = np.asarray(swings, dtype=float)
    if swings.ndim != 1 or swings.size < 2:
        raise ValueError("need a sweep of at least two codes")
    mean_step = (swings[-1] - swings[0]) / (swings.size - 1)
    if mean_step <= 0:
        raise ValueError("the swing does not rise with the code")
    return mean_step, np.min(np.diff(swings)) / mean_step


def swing_at(codes, vod, code):
    """Swing at one code from a sweep that runs each code at +300 mV, 0 and -300 mV in turn.

    The sweep's outer variable is the input, so each code appears three times in that order.
    """
    codes = np.asarray(codes)
    vod = np.asarray(vod, dtype=float)
    if codes.shape != vod.shape:
        raise ValueError("codes and V_od differ in length")
    rows = np.flatnonzero(codes == code)
    if rows.size != 3:
        raise ValueError(f"code {code} is in the swing sweep {rows.size} times, not 3")
    return vod[rows[0]] - vod[rows[2]]
