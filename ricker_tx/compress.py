"""Output 1 dB compression from a staircase drive sweep."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from ricker_tx import fft

FREQUENCY = 61.5e9
R0 = 50.0
TAU = 5.2e-9  # HBT thermal time constant
RAMP = 100e-12
SHORT_HOLD = 2 * TAU
LONG_HOLD = 5 * TAU
# Class-AB compression here is soft, so -35 dBm is already a little compressed. The
# small-signal gain comes from two lower levels that must agree.
REFERENCE_LEVELS_DBM = (-55.0, -45.0)
REFERENCE_AGREE_DB = 0.02
GRID_START_DBM = -35.0
GRID_DB = 2.0
PERIODS = 16
SETTLE_DB = 0.05
COMPRESSION_DB = 1.0
NEIGHBOUR_DB = 4.5  # levels under the bracket that shape the interpolation


class CompressionError(Exception):
    pass


class UnsettledError(CompressionError):
    pass


class NoCompressionError(CompressionError):
    pass


# POWER AND AMPLITUDE

def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def emf_peak(pin_dbm):
    """Peak EMF of a 50 ohm source whose available power is pin_dbm."""
    return np.sqrt(8 * R0 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))


def load_power_dbm(amplitude):
    """Power of a sine of this peak amplitude in the 50 ohm load."""
    return dbm(np.abs(amplitude) ** 2 / (2 * R0))


# STAIRCASE

@dataclass
class Level:
    pin_dbm: float
    start: float  # start of the ramp into the level
    end: float  # end of the hold, where the FFT windows end

    @property
    def hold(self):
        return self.end - self.start - RAMP


def staircase(steps, ramp=RAMP):
    """PWL corners of the EMF peak and the levels, for a list of (pin_dbm, hold) pairs.

    Every level, the first one too, is reached by a linear ramp of the given length.
    """
    corners = [(0.0, 0.0)]
    levels = []
    time = 0.0
    for pin_dbm, hold in steps:
        if hold < 2 * PERIODS / FREQUENCY:
            raise CompressionError(f"a hold of {hold * 1e9:.3g} ns leaves no room for two FFT windows")
        amplitude = float(emf_peak(pin_dbm))
        corners.append((time + ramp, amplitude))
        corners.append((time + ramp + hold, amplitude))
        levels.append(Level(float(pin_dbm), time, time + ramp + hold))
        time += ramp + hold
    return corners, levels


def grid_levels(top_dbm, start_dbm=GRID_START_DBM, step_db=GRID_DB):
    """The reference levels, then the grid from start_dbm up to the last point at or under top_dbm."""
    count = int(np.floor((top_dbm - start_dbm) / step_db + 1e-9)) + 1
    return list(REFERENCE_LEVELS_DBM) + [start_dbm + k * step_db for k in range(max(count, 1))]


# SETTLED FUNDAMENTAL

def settled_fundamental(time, signal, level, frequency=FREQUENCY, name="signal"):
    """Fundamental over the level's last 16 periods, checked against the 16 before."""
    period = 1 / frequency
    last = fft.harmonic(time, signal, frequency, PERIODS, end=level.end)
    before = fft.harmonic(time, signal, frequency, PERIODS, end=level.end - PERIODS * period)
    if abs(last) == 0 or abs(before) == 0:
        raise UnsettledError(f"{name} has no fundamental at {level.pin_dbm:.2f} dBm")
    drift = 20 * np.log10(abs(last) / abs(before))
    if abs(drift) > SETTLE_DB:
        raise UnsettledError(f"{name} moves {drift:+.3f} dB between its last two windows "
                             f"at {level.pin_dbm:.2f} dBm (limit {SETTLE_DB} dB)")
    return last


# COMPRESSION POINT

def _reference_index(pin_dbm, reference_dbm):
    matches = np.flatnonzero(np.abs(pin_dbm - reference_dbm) < 1e-6)
    if matches.size != 1:
        raise CompressionError(f"the sweep has no single level at {reference_dbm:g} dBm")
    return int(matches[0])


def small_signal_gain(pin_dbm, gain_db, references=REFERENCE_LEVELS_DBM, agree_db=REFERENCE_AGREE_DB):
    """Mean gain of the reference levels and the index of the highest of them.

    The levels must agree within agree_db, or the gain is not flat there and no P1dB is read.
    """
    indices = [_reference_index(pin_dbm, level) for level in references]
    values = np.asarray(gain_db, dtype=float)[indices]
    spread = float(np.max(values) - np.min(values))
    if spread > agree_db:
        levels = " and ".join(f"{level:g}" for level in references)
        raise CompressionError(f"the gains at {levels} dBm differ by {spread:.3f} dB "
                               f"(at most {agree_db:g} dB), so the small-signal gain is not flat there")
    return float(np.mean(values)), max(indices)


def crossing(pin_dbm, gain_db, references=REFERENCE_LEVELS_DBM, drop_db=COMPRESSION_DB):
    """Input power where the gain first falls drop_db under the small-signal gain.

    Returns (pin, bracket) where bracket holds the indices of the levels on each side.
    The gain is interpolated by a monotone cubic through the levels near the bracket, so the
    answer on a 2 dB grid is close to the one on a fine grid.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if pin_dbm.shape != gain_db.shape or pin_dbm.ndim != 1:
        raise CompressionError("one gain per level is needed")
    if not np.all(np.isfinite(gain_db)):
        raise CompressionError("gain holds NaN or infinity")
    if np.any(np.diff(pin_dbm) <= 0):
        raise CompressionError("the levels must rise")
    gain_ss, first = small_signal_gain(pin_dbm, gain_db, references)
    drop = gain_ss - gain_db
    beyond = np.flatnonzero((drop >= drop_db) & (np.arange(drop.size) > first))
    if beyond.size == 0:
        raise NoCompressionError(f"the gain falls at most {np.max(drop[first:]):.2f} dB up to "
                                 f"{pin_dbm[-1]:.2f} dBm, never {drop_db:g} dB")
    upper = int(beyond[0])
    lower = upper - 1

    # Levels far under the bracket would flatten the cubic's slope at its lower end, so they are
    # left out. A bracket with no near neighbours is then interpolated linearly.
    near = np.arange(drop.size) >= first
    near &= pin_dbm >= pin_dbm[lower] - NEIGHBOUR_DB
    curve = PchipInterpolator(pin_dbm[near], drop[near] - drop_db)
    pin = brentq(curve, pin_dbm[lower], pin_dbm[upper], xtol=1e-4)
    return float(pin), (lower, upper)


def compression_point(pin_dbm, pout_dbm, references=REFERENCE_LEVELS_DBM):
    """Input and output 1 dB compression points and the small-signal gain, all in dB(m)."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(pout_dbm, dtype=float) - pin_dbm
    pin, bracket = crossing(pin_dbm, gain, references)
    gain_ss, _ = small_signal_gain(pin_dbm, gain, references)
    return pin, pin + gain_ss - COMPRESSION_DB, gain_ss, bracket


def at_drive(pin_dbm, values, pin, bracket):
    """A per-level figure interpolated in input power between the bracket levels."""
    lower, upper = bracket
    return float(np.interp(pin, [pin_dbm[lower], pin_dbm[upper]], [values[lower], values[upper]]))


def driver_margin(pin_dbm, base_amplitude, collector_amplitude, pin_p1db, references=REFERENCE_LEVELS_DBM):
    """Collector swing headroom of a stage at the amplifier's P1dB, in dB.

    Returns (margin, reached). When the stage's own voltage gain never falls 1 dB in the
    sweep, the margin up to the top level is returned as a lower bound with reached False.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    collector_db = 20 * np.log10(np.abs(collector_amplitude))
    gain = collector_db - 20 * np.log10(np.abs(base_amplitude))
    at_p1db = float(np.interp(pin_p1db, pin_dbm, collector_db))
    try:
        pin_own, _ = crossing(pin_dbm, gain, references)
    except NoCompressionError:
        return float(collector_db[-1] - at_p1db), False
    return float(np.interp(pin_own, pin_dbm, collector_db) - at_p1db), True
