"""Drive plan of one load and its 1 dB point from the settled levels."""

import numpy as np

from ricker_tx import compress
from ricker_tx.loadpull.errors import BracketError, LoadPullError


# DRIVE PLAN
# The small-signal reference is the compress bench's: two low levels 10 dB apart whose gains
# must agree, or the point fails.
REFERENCE_LEVELS = tuple(compress.REFERENCE_LEVELS_DBM)
# The first reference level starts with the drive from the operating point, whose thermal
# state is the idle one; at 4 to 5 ohm and fast_cold its start settles in about 0.8 ns.
REFERENCE_HOLDS = (1.5e-9, 1.0e-9)
# Each point is one transient whose drive ngspice changes level by level while it runs (pipe
# mode, stop, alter, resume), so that every level starts from the thermal state that the one
# before it left. Without a 1 dB drive known for the load, a ladder of short levels places
# the first long one; it stops once the gain is 1.5 dB down.
LADDER_LEVELS = tuple(float(level) for level in np.arange(-12.0, 14.1, 2.0))
LADDER_HOLD = 0.55e-9                # places the first long level only, no guard
LADDER_STOP_DB = 1.5
# The first long level starts from the idle thermal state and is held 5 thermal time
# constants, as in the compress bench. Each later one starts from the settled state of the
# level before it and is held 2 time constants, one more for each dB of step beyond the
# first: at fast_cold, where the array's dissipation rises most, the gain still moves
# 0.02 dB after a 1 dB step and 0.003 dB after 2 time constants. The levels go up or down
# until two of them, at most 1 dB apart, bracket the 1 dB point; the settledness guard
# holds at each.
FIRST_HOLD = compress.LONG_HOLD
NEXT_HOLD = compress.SHORT_HOLD
BRACKET_DB = 1.0
STEP_DB = (0.6, 2.0)                 # smallest and largest move beyond the nearest long level
SPLIT_MARGIN_DB = 0.25               # a level that splits a bracket stays this far inside it
MAX_LONG_LEVELS = 7


# MEASUREMENT, PURE

def reference_difference(pin_dbm, gain_db, levels=REFERENCE_LEVELS):
    """Gain at the highest reference level less the gain at the lowest, for the record."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gains = []
    for level in (min(levels), max(levels)):
        found = np.flatnonzero(np.abs(pin_dbm - level) < 1e-6)
        if found.size != 1:
            raise LoadPullError(f"the sweep has no single level at {level:g} dBm")
        gains.append(float(np.asarray(gain_db, dtype=float)[found[0]]))
    return gains[1] - gains[0]


def p1db(pin_dbm, pout_dbm, values=None, max_width_db=1.0 + 1e-6):
    """1 dB point of settled levels against the flat reference.

    pin_dbm holds the reference levels and the long-held levels, in any order. Returns a dict
    with pin_1db, pout_1db, gain_ss, reference_diff, width and each of values (per level)
    interpolated to the 1 dB drive between the bracket levels. Raises NoCompressionError when
    no level is compressed by 1 dB, and LoadPullError when the bracket is wider than
    max_width_db or its lower level is a reference level.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    order = np.argsort(pin_dbm, kind="stable")
    pin_dbm, pout_dbm = pin_dbm[order], pout_dbm[order]
    if np.any(np.diff(pin_dbm) <= 1e-9):
        raise LoadPullError("two settled levels share one drive")
    gain = pout_dbm - pin_dbm
    gain_ss, _ = compress.small_signal_gain(pin_dbm, gain, REFERENCE_LEVELS)
    difference = reference_difference(pin_dbm, gain)
    pin, (lower, upper) = compress.crossing(pin_dbm, gain, references=REFERENCE_LEVELS)
    if pin_dbm[lower] <= max(REFERENCE_LEVELS) + 1e-9:
        raise BracketError(f"the gain is already down {gain_ss - gain[upper]:.2f} dB at the "
                            f"lowest bracket level, {pin_dbm[upper]:.2f} dBm")
    width = pin_dbm[upper] - pin_dbm[lower]
    if width > max_width_db:
        raise BracketError(f"the bracket {pin_dbm[lower]:.2f} to {pin_dbm[upper]:.2f} dBm "
                            f"is wider than {max_width_db:.2f} dB")
    result = {"pin_1db": pin, "pout_1db": pin + gain_ss - compress.COMPRESSION_DB,
              "gain_ss": gain_ss, "reference_diff": difference, "width": width}
    for name, series in (values or {}).items():
        series = np.asarray(series, dtype=float)[order]
        result[name] = compress.at_drive(pin_dbm, series, pin, (lower, upper))
    return result


def plan_next(pin_dbm, drop_db, target=compress.COMPRESSION_DB, width=BRACKET_DB,
              step=STEP_DB):
    """Drive of the next long level, or None once two levels at most width apart bracket
    the first point where the drop reaches target.

    pin_dbm and drop_db are the long levels and their gain drop under the small-signal gain.
    Short of the bracket the next level goes beyond the nearest one by the drop's local
    slope, between step[0] and step[1] dB; a bracket that is too wide is split where the drop
    crosses linearly, keeping both parts within width.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    drop_db = np.asarray(drop_db, dtype=float)
    order = np.argsort(pin_dbm)
    pin_dbm, drop_db = pin_dbm[order], drop_db[order]
    over = np.flatnonzero(drop_db >= target)
    if over.size and over[0] > 0:
        upper = int(over[0])
        lower, high = pin_dbm[upper - 1], pin_dbm[upper]
        if high - lower <= width + 1e-9:
            return None
        fraction = (target - drop_db[upper - 1]) / (drop_db[upper] - drop_db[upper - 1])
        guess = lower + fraction * (high - lower)
        least = max(lower + SPLIT_MARGIN_DB, high - width)
        most = min(high - SPLIT_MARGIN_DB, lower + width)
        return float(np.clip(guess, least, most)) if least <= most else float((lower + high) / 2)
    if pin_dbm.size >= 2:
        near = (slice(-2, None) if not over.size else slice(0, 2))
        slope = np.diff(drop_db[near])[0] / np.diff(pin_dbm[near])[0]
    else:
        slope = 0.0
    slope = max(slope, 0.05) if pin_dbm.size >= 2 else 0.3
    if not over.size:
        move = np.clip((target - drop_db[-1]) / slope + 0.2, *step)
        return float(pin_dbm[-1] + move)
    move = np.clip((drop_db[0] - target) / slope + 0.2, *step)
    return float(pin_dbm[0] - move)


def hold_after(previous_dbm, next_dbm):
    """Hold of a long level reached from a settled one."""
    if previous_dbm is None:
        return FIRST_HOLD
    extra = max(0.0, abs(next_dbm - previous_dbm) - 1.0)
    return min(FIRST_HOLD, NEXT_HOLD + compress.TAU * extra)
