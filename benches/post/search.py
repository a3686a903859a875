"""The trim search replayed on swept decisions, V_od at the code it settles on, and the steps of a code sweep."""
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


def vod_at(plot, code):
    """V(outp) - V(outn) at one code of a DC code sweep, which must hold that code exactly once."""
    codes = np.rint(np.real(plot["v(code)"])).astype(int)
    rows = np.flatnonzero(codes == code)
    if rows.size != 1:
        raise ValueError(f"code {code} is in the sweep {rows.size} times, not once")
    return float(np.real(plot["v(outp)"][rows[0]] - plot["v(outn)"][rows[0]]))
