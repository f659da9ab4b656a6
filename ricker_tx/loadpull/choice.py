"""Choice of load and feed from both corners' tables."""

import math

import numpy as np

from ricker_tx.loadpull.errors import LoadPullError
from ricker_tx.loadpull.tables import TABLES, _figure, read_table


# CORNERS AND CHOICE
POWER_CORNER = "slow_hot"
PEAK_CORNER = "fast_cold"
PEAK_VDD = 1.32
PEAK_LIMIT_V = 1.55
# Between the grid points the choice is interpolated and then confirmed by a run at each
# corner. It aims a little under the limit, so that the interpolation's error does not
# put the confirmed peak over it.
PROPOSAL_MARGIN_V = 0.005
CONFIRM_WITHIN_DB = 0.2              # feeds whose interpolated choice is this close to the best


def choose(rows, limit=PEAK_LIMIT_V):
    """Row of most power among those whose peak is at or under the limit.

    rows are (key, power_dbm, peak_v); a NaN in either leaves the row out. Ties in power go to
    the lower peak, then to the first key in sorted order, so the answer does not depend on
    the order of the rows.
    """
    allowed = [row for row in rows
               if math.isfinite(row[1]) and math.isfinite(row[2]) and row[2] <= limit]
    if not allowed:
        raise LoadPullError(f"no load keeps the collector peak at or under {limit:g} V")
    return max(sorted(allowed, key=lambda row: str(row[0])),
               key=lambda row: (row[1], -row[2]))


def propose(gammas, powers, peaks, limit=PEAK_LIMIT_V - PROPOSAL_MARGIN_V, step=0.0025):
    """Load of most power with the peak at or under the limit, between the grid points.

    Both figures are interpolated linearly over the Delaunay triangles of the points, as the
    contours are drawn. Returns (gamma, power, peak), or None when no place qualifies.
    """
    from scipy.interpolate import LinearNDInterpolator

    gammas = np.asarray(gammas, dtype=complex)
    powers = np.asarray(powers, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    good = np.isfinite(powers) & np.isfinite(peaks)
    if good.sum() < 3:
        return None
    points = np.column_stack([gammas[good].real, gammas[good].imag])
    reach = np.max(np.abs(gammas[good])) + step
    axis = np.arange(-reach, reach + step / 2, step)
    real, imag = np.meshgrid(axis, axis)
    power = LinearNDInterpolator(points, powers[good])(real, imag)
    peak = LinearNDInterpolator(points, peaks[good])(real, imag)
    allowed = np.isfinite(power) & np.isfinite(peak) & (peak <= limit)
    if not allowed.any():
        return None
    index = int(np.argmax(np.where(allowed, power, -np.inf)))
    gamma = complex(round(real.flat[index], 6), round(imag.flat[index], 6))
    return gamma, float(power.flat[index]), float(peak.flat[index])


def interpolate(gammas, values, gamma):
    """One figure interpolated linearly to one reflection coefficient."""
    from scipy.interpolate import LinearNDInterpolator

    gammas = np.asarray(gammas, dtype=complex)
    values = np.asarray(values, dtype=float)
    good = np.isfinite(values)
    points = np.column_stack([gammas[good].real, gammas[good].imag])
    value = float(LinearNDInterpolator(points, values[good])(gamma.real, gamma.imag))
    if not math.isfinite(value):
        raise LoadPullError(f"gamma {gamma:.3f} lies outside the measured points")
    return value


def _grids():
    """Both corners' grid tables, checked against each other."""
    tables = {}
    for corner in (POWER_CORNER, PEAK_CORNER):
        meta, rows = read_table(TABLES / f"{corner}.csv")
        if meta["corner"] != corner:
            raise LoadPullError(f"{TABLES / corner}.csv holds corner {meta['corner']}")
        tables[corner] = (meta, {(row["feed"], row["index"]): row for row in rows})
    if abs(tables[PEAK_CORNER][0]["vdd"] - PEAK_VDD) > 1e-9:
        raise LoadPullError(f"{PEAK_CORNER} ran at {tables[PEAK_CORNER][0]['vdd']} V, "
                            f"not {PEAK_VDD} V")
    if tables[POWER_CORNER][0]["circuits"] != tables[PEAK_CORNER][0]["circuits"]:
        raise LoadPullError("the two corners' tables were made from different circuits")
    power_rows, peak_rows = tables[POWER_CORNER][1], tables[PEAK_CORNER][1]
    if set(power_rows) != set(peak_rows):
        raise LoadPullError("the two corners' tables hold different points")
    for key, row in power_rows.items():
        other = peak_rows[key]
        if abs(row["gamma_re"] - other["gamma_re"]) > 1e-6 or \
                abs(row["gamma_im"] - other["gamma_im"]) > 1e-6:
            raise LoadPullError(f"feed {key[0]} point {key[1]} differs between the tables")
    return tables


def proposals(tables):
    """Interpolated choice of each feed from both corners' grids: {feed: (gamma, power, peak)}."""
    power_rows, peak_rows = tables[POWER_CORNER][1], tables[PEAK_CORNER][1]
    found = {}
    for label in sorted({key[0] for key in power_rows}):
        keys = sorted(key for key in power_rows if key[0] == label)
        gammas = [complex(power_rows[key]["gamma_re"], power_rows[key]["gamma_im"])
                  for key in keys]
        proposal = propose(gammas, [_figure(power_rows[key], "p1db_dbm") for key in keys],
                           [_figure(peak_rows[key], "peak_v") for key in keys])
        if proposal is not None:
            found[label] = proposal
    return found
