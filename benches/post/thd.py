"""Harmonic distortion of a periodic transient."""
import numpy as np

POINTS = 512


def harmonics(time, signal, frequency, periods, count=10):
    """Amplitudes of harmonics 1..count over the last whole periods of the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal 1-D arrays")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError("record is shorter than the periods asked for")
    if 2 * count >= POINTS * periods / 2:
        raise ValueError("too many harmonics for the grid")
    grid = time[-1] - span + np.arange(POINTS * periods) * span / (POINTS * periods)
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) * 2 / grid.size
    return np.abs(spectrum[periods:periods * (count + 1):periods])


def thd_percent(amplitudes):
    if amplitudes[0] <= 0:
        raise ValueError("no fundamental")
    return 100.0 * np.sqrt(np.sum(np.square(amplitudes[1:]))) / amplitudes[0]
