"""Vertical eye opening of a PRBS transient, as a share of the DC swing."""
import numpy as np

PHASES = 64


def _record(time, signal, bits):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal 1-D arrays")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, signal, np.asarray(bits, dtype=int)


def opening(time, signal, bits, unit_s, start_s, skip_bits=8, max_delay_bits=4):
    """Best vertical opening over sampling delay, in volts, and that delay in seconds.

    Bit k is sent during [start + k*unit, start + (k+1)*unit). The sample for bit k
    is taken at start + k*unit + delay, with delay searched over max_delay_bits unit
    intervals. The opening at a delay is the lowest 'one' less the highest 'zero'.
    """
    time, signal, bits = _record(time, signal, bits)
    last_bit = min(int(np.floor((time[-1] - start_s) / unit_s)) - max_delay_bits, bits.size)
    if last_bit - skip_bits < 16:
        raise ValueError("the transient does not cover enough bits")
    index = np.arange(skip_bits, last_bit)
    ones = bits[index] == 1
    if not ones.any() or ones.all():
        raise ValueError("the pattern has only one level")
    best, best_delay = -np.inf, 0.0
    for step in range(max_delay_bits * PHASES):
        delay = step * unit_s / PHASES
        samples = np.interp(start_s + index * unit_s + delay, time, signal)
        value = samples[ones].min() - samples[~ones].max()
        if value > best:
            best, best_delay = value, delay
    return best, best_delay


def settling(time, signal, bits, unit_s, start_s, delay_s, skip_bits=8, settled_run=5):
    """Shortfall of the first and second bit after a transition, in percent of the level
    that a run of settled_run equal bits reaches, the worse of the two levels for each.

    Levels are measured from the middle of the two settled levels, at the given sampling delay.
    A positive figure is a bit that falls short, a negative one a bit that overshoots.
    """
    time, signal, bits = _record(time, signal, bits)
    last_bit = min(int(np.floor((time[-1] - start_s - delay_s) / unit_s)), bits.size)
    run = np.ones(bits.size, dtype=int)
    for k in range(1, bits.size):
        run[k] = run[k - 1] + 1 if bits[k] == bits[k - 1] else 1
    index = np.arange(skip_bits, last_bit)
    samples = np.interp(start_s + index * unit_s + delay_s, time, signal)
    means = {}
    for level in (0, 1):
        for length in (1, 2, settled_run):
            chosen = (bits[index] == level) & (run[index] == length)
            if not chosen.any():
                raise ValueError(f"no bit at level {level} after a run of {length}")
            means[level, length] = samples[chosen].mean()
    middle = (means[1, settled_run] + means[0, settled_run]) / 2
    result = []
    for length in (1, 2):
        shortfall = []
        for level in (0, 1):
            settled = abs(means[level, settled_run] - middle)
            reached = (means[level, length] - middle) * (1 if level else -1)
            shortfall.append(100 * (settled - reached) / settled)
        result.append(max(shortfall))
    return tuple(result)
