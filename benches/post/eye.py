"""Vertical eye opening of a PRBS transient, as a share of the DC swing."""
import numpy as np

PHASES = 64


def opening(time, signal, bits, unit_s, start_s, skip_bits=8, max_delay_bits=4):
    """Best vertical opening over sampling delay, in volts, and that delay in seconds.

    Bit k is sent during [start + k*unit, start + (k+1)*unit). The sample for bit k
    is taken at start + k*unit + delay, with delay searched over max_delay_bits unit
    intervals. The opening at a delay is the lowest 'one' less the highest 'zero'.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal 1-D arrays")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    bits = np.asarray(bits, dtype=int)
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
