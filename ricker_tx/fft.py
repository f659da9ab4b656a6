"""Harmonics of a transient over whole periods."""

import numpy as np


class WindowError(Exception):
    pass


def harmonic(time, signal, frequency, periods=16, end=None, order=1, points_per_period=256):
    """Complex peak amplitude of one harmonic over the last whole periods before end.

    The waveform is resampled onto a uniform grid, since ngspice steps are uneven.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise WindowError("time and signal must be equal one-dimensional arrays")
    if np.any(np.diff(time) < 0):
        raise WindowError("time is not monotonic")
    end = time[-1] if end is None else end
    start = end - periods / frequency
    if start < time[0] - 1e-18 or end > time[-1] + 1e-18:
        raise WindowError(f"window {start:.4g} to {end:.4g} s lies outside the run "
                          f"({time[0]:.4g} to {time[-1]:.4g} s)")
    count = periods * points_per_period
    grid = start + (np.arange(count) + 0.5) * (end - start) / count
    samples = np.interp(grid, time, signal.real)
    phasor = np.exp(-2j * np.pi * order * frequency * grid)
    return 2.0 * np.mean(samples * phasor)


def _window(time, signal, frequency, periods, end):
    time = np.asarray(time, dtype=float)
    end = time[-1] if end is None else end
    start = end - periods / frequency
    if start < time[0] - 1e-18:
        raise WindowError("window starts before the run")
    inside = (time >= start) & (time <= end)
    return np.asarray(signal)[inside].real


def peak(time, signal, frequency, periods=16, end=None):
    """Highest value of the waveform over the same window."""
    return float(np.max(_window(time, signal, frequency, periods, end)))


def trough(time, signal, frequency, periods=16, end=None):
    """Lowest value of the waveform over the same window."""
    return float(np.min(_window(time, signal, frequency, periods, end)))


def average(time, signal, frequency, periods=16, end=None):
    """Mean of the waveform over the same window."""
    return float(harmonic(time, signal, frequency, periods, end, order=0).real / 2)
