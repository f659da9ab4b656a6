"""Memoryless behavioural model of the amplifier.

Amplitudes are peak volts across 50 ohm: A at the input is the source's incident wave and
A_out the voltage at the load.

    A_out(A) = g·A·(1 + k3·A²) / (1 + (g·A/A_sat)^(2p))^(1/(2p))
    φ(A)     = α·A² / (1 + β·A²)
    g(vdd)     = g0 + g1·(vdd − vdd0)
    A_sat(vdd) = s0 + s1·(vdd − vdd0)
"""

from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

R0 = 50.0
COMPRESSION_DB = 1.0
# k3 comes from the levels this far or more under the input P1dB, where Rapp's own term is
# still under a few hundredths of a dB.
CUBIC_BACKOFF_DB = 10.0
FIT_TOLERANCE = 1e-10
FIT_EVALUATIONS = 20000
# The fit takes the levels up to 4 dB past each sweep's own input P1dB. Deeper levels (9 dB
# past at fast_cold) saturate harder than Rapp's form with a cubic term can follow.
FIT_TOP = 10 ** (4.0 / 20)
# The fitted output must still rise 1 dB above the highest fitted level.
FOLD_MARGIN = 10 ** (1.0 / 20)
FOLD_PENALTY_DB = 100.0
SMOOTHNESS_STARTS = (1.0, 2.0, 5.0)
# A fit that misses any fitted level by more than this is rejected.
AM_AM_MISS_DB = 0.5
AM_PM_MISS_DEG = 3.0


class FitError(Exception):
    pass


@dataclass
class Parameters:
    vdd0: float
    gain: float  # g0, V/V
    gain_per_volt: float  # g1
    saturation_v: float  # s0
    saturation_per_volt: float  # s1
    smoothness: float  # p
    cubic_per_v2: float  # k3
    alpha_rad_per_v2: float
    beta_per_v2: float
    input_limit_v: float = np.inf  # highest fitted input level

    def as_dict(self):
        return asdict(self)


@dataclass
class Sweep:
    """One transistor drive sweep: input and output amplitudes and the output phase in radians."""
    vdd: float
    amplitude_in: np.ndarray
    amplitude_out: np.ndarray
    phase: np.ndarray


# POWER AND AMPLITUDE

def amplitude(power_dbm):
    return np.sqrt(2 * R0 * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def power_dbm(amplitude_peak):
    return 10 * np.log10(np.abs(amplitude_peak) ** 2 / (2 * R0) / 1e-3)


# EQUATIONS

def gain_at(parameters, vdd=None):
    vdd = parameters.vdd0 if vdd is None else vdd
    return parameters.gain + parameters.gain_per_volt * (vdd - parameters.vdd0)


def saturation_at(parameters, vdd=None):
    vdd = parameters.vdd0 if vdd is None else vdd
    return parameters.saturation_v + parameters.saturation_per_volt * (vdd - parameters.vdd0)


def rapp(a, gain, saturation, smoothness, cubic):
    a = np.asarray(a, dtype=float)
    linear = gain * a
    return linear * (1 + cubic * a ** 2) / (1 + (linear / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def log_slope(a, gain, saturation, smoothness, cubic):
    """d ln A_out / d ln A, zero where the output stops rising."""
    cube = cubic * a ** 2
    knee = (gain * a / saturation) ** (2 * smoothness)
    return 1 + 2 * cube / (1 + cube) - knee / (1 + knee)


def am_am(parameters, a, vdd=None):
    return rapp(a, gain_at(parameters, vdd), saturation_at(parameters, vdd),
                parameters.smoothness, parameters.cubic_per_v2)


def am_pm(parameters, a):
    a2 = np.asarray(a, dtype=float) ** 2
    return parameters.alpha_rad_per_v2 * a2 / (1 + parameters.beta_per_v2 * a2)


def amplifier(parameters, vdd=None):
    """The model as a function of a complex envelope."""
    def apply(envelope):
        envelope = np.asarray(envelope, dtype=complex)
        a = np.abs(envelope)
        if np.max(a, initial=0.0) > parameters.input_limit_v:
            raise FitError(f"the input reaches {power_dbm(np.max(a)):.2f} dBm, past the highest "
                           f"fitted level at {power_dbm(parameters.input_limit_v):.2f} dBm")
        unit = np.where(a > 0, envelope / np.where(a > 0, a, 1), 0)
        return am_am(parameters, a, vdd) * np.exp(1j * am_pm(parameters, a)) * unit
    return apply


def valid_up_to(parameters, vdd=None):
    """Largest input amplitude up to which the output still rises with the input."""
    g = gain_at(parameters, vdd)
    s = saturation_at(parameters, vdd)
    if g <= 0 or s <= 0:
        return 0.0
    grid = np.geomspace(1e-4 * s / g, 100 * s / g, 4000)
    rising = np.diff(am_am(parameters, grid, vdd)) > 0
    if rising.all():
        return float(grid[-1])
    return float(grid[np.argmin(rising)])


def p1db(parameters, vdd=None):
    """Input amplitude and output power (dBm) where the model's gain is 1 dB under g."""
    g = gain_at(parameters, vdd)
    top = valid_up_to(parameters, vdd)

    def drop(a):
        return 20 * np.log10(am_am(parameters, a, vdd) / (g * a)) + COMPRESSION_DB

    grid = np.geomspace(top * 1e-4, top, 2000)
    values = drop(grid)
    below = np.flatnonzero(values < 0)
    if below.size == 0 or below[0] == 0:
        raise FitError("the model's gain never falls 1 dB while its output still rises")
    k = below[0]
    a = brentq(drop, grid[k - 1], grid[k], xtol=1e-12)
    return float(a), float(power_dbm(am_am(parameters, a, vdd)))


# FITTING

def nominal_sweep(sweeps, vdd0):
    nominal = [sweep for sweep in sweeps if abs(sweep.vdd - vdd0) < 1e-9]
    if len(nominal) != 1:
        raise FitError(f"one sweep at {vdd0:g} V is needed, not {len(nominal)}")
    return nominal[0]


def misses(parameters, sweeps, references=2):
    """Worst AM-AM miss (dB) over the fitted levels of every sweep, and worst AM-PM miss (rad) at vdd0."""
    worst_am, worst_pm = 0.0, 0.0
    for sweep in sweeps:
        keep = sweep.amplitude_in <= fit_top(sweep, references)
        a = sweep.amplitude_in[keep]
        miss = 20 * np.log10(am_am(parameters, a, sweep.vdd) / sweep.amplitude_out[keep])
        worst_am = max(worst_am, float(np.max(np.abs(miss))))
        if abs(sweep.vdd - parameters.vdd0) < 1e-9:
            phase = np.unwrap(np.asarray(sweep.phase, dtype=float))
            phase = (phase - np.mean(phase[:references]))[keep]
            worst_pm = max(worst_pm, float(np.max(np.abs(am_pm(parameters, a) - phase))))
    return worst_am, worst_pm


def _check(sweeps):
    if not sweeps:
        raise FitError("no sweeps to fit")
    for sweep in sweeps:
        arrays = [np.asarray(x, dtype=float) for x in (sweep.amplitude_in, sweep.amplitude_out, sweep.phase)]
        if len({x.shape for x in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 4:
            raise FitError(f"the sweep at {sweep.vdd:g} V needs equal one-dimensional arrays of four levels or more")
        if not all(np.all(np.isfinite(x)) for x in arrays):
            raise FitError(f"the sweep at {sweep.vdd:g} V holds NaN or infinity")
        if np.any(arrays[0] <= 0) or np.any(arrays[1] <= 0):
            raise FitError(f"the sweep at {sweep.vdd:g} V has a level without signal")
        if np.any(np.diff(arrays[0]) <= 0):
            raise FitError(f"the input levels of the sweep at {sweep.vdd:g} V do not rise")


def _small_signal(sweep, references):
    a = np.asarray(sweep.amplitude_in, dtype=float)
    gain = np.asarray(sweep.amplitude_out, dtype=float) / a
    return float(np.mean(gain[:references]))


def _transistor_p1db_amplitude(sweep, references):
    a = np.asarray(sweep.amplitude_in, dtype=float)
    drop = 20 * np.log10(_small_signal(sweep, references) * a / np.asarray(sweep.amplitude_out))
    beyond = np.flatnonzero((drop >= COMPRESSION_DB) & (np.arange(drop.size) >= references))
    if beyond.size == 0:
        raise FitError(f"the sweep at {sweep.vdd:g} V never compresses by {COMPRESSION_DB:g} dB")
    k = max(beyond[0], 1)
    return float(np.exp(np.interp(COMPRESSION_DB, drop[k - 1:k + 1], np.log(a[k - 1:k + 1]))))


def fit_top(sweep, references=2):
    """Input amplitude of the highest level that the fit uses."""
    a = np.asarray(sweep.amplitude_in, dtype=float)
    return float(a[a <= _transistor_p1db_amplitude(sweep, references) * FIT_TOP][-1])


def fit(sweeps, vdd0, references=2):
    """Parameters from transistor sweeps at vdd0 and neighbouring supplies.

    The first `references` levels of each sweep are flat small-signal levels. g0 comes from
    the nominal sweep's and g1 from the line through every sweep's. k3 starts from the nominal
    sweep's levels CUBIC_BACKOFF_DB or more under its P1dB, and k3, A_sat, p and the supply
    slope of A_sat are then fitted to every level up to 4 dB past each sweep's input P1dB.
    AM-PM is fitted to the nominal sweep's phase over the same levels, taken against its
    small-signal phase.
    """
    _check(sweeps)
    nominal = nominal_sweep(sweeps, vdd0)
    supplies = np.array([sweep.vdd for sweep in sweeps])
    if len(sweeps) > 1 and np.ptp(supplies) <= 0:
        raise FitError("the sweeps are all at one supply")

    # SMALL-SIGNAL GAIN AND ITS SUPPLY SLOPE
    g0 = _small_signal(nominal, references)
    if len(sweeps) > 1:
        gains = np.array([_small_signal(sweep, references) for sweep in sweeps])
        g1 = float(np.polyfit(supplies - vdd0, gains, 1)[0])
    else:
        g1 = 0.0

    # CUBIC TERM
    a_nom = np.asarray(nominal.amplitude_in, dtype=float)
    out_nom = np.asarray(nominal.amplitude_out, dtype=float)
    a_p1db = _transistor_p1db_amplitude(nominal, references)
    low = a_nom <= a_p1db * 10 ** (-CUBIC_BACKOFF_DB / 20)
    if np.count_nonzero(low) < references + 1:
        raise FitError(f"fewer than {references + 1} levels lie {CUBIC_BACKOFF_DB:g} dB under the input P1dB")
    ratio = out_nom / (g0 * a_nom)
    k3_low = float(np.sum((ratio[low] - 1) * a_nom[low] ** 2) / np.sum(a_nom[low] ** 4))

    # RAPP SATURATION
    # With k3 held at its low-drive value the fast_cold P1dB came out 1.5 dB off, so k3 is only
    # the start of a joint fit with A_sat, p and the supply slope over every fitted level.
    fitted = [sweep.amplitude_in <= fit_top(sweep, references) for sweep in sweeps]
    a_all = np.concatenate([sweep.amplitude_in[keep] for sweep, keep in zip(sweeps, fitted)])
    out_all = np.concatenate([sweep.amplitude_out[keep] for sweep, keep in zip(sweeps, fitted)])
    vdd_all = np.concatenate([np.full(np.count_nonzero(keep), sweep.vdd) for sweep, keep in zip(sweeps, fitted)])
    g_all = g0 + g1 * (vdd_all - vdd0)
    tops = [(fit_top(sweep, references) * FOLD_MARGIN, sweep.vdd) for sweep in sweeps]

    def residual(x):
        s0, s1, p, k3 = x
        s = s0 + s1 * (vdd_all - vdd0)
        if np.any(s <= 0):
            return np.full(a_all.size + len(tops), 1e3)
        misses = 20 * np.log10(np.abs(rapp(a_all, g_all, s, p, k3)) / out_all)
        slopes = [log_slope(top, g0 + g1 * (v - vdd0), s0 + s1 * (v - vdd0), p, k3) for top, v in tops]
        return np.concatenate([misses, FOLD_PENALTY_DB * np.minimum(slopes, 0)])

    # A start at p = 5 ended in a worse minimum at the slow corners, so each start is tried
    # and the lowest cost kept.
    slope_free = len(sweeps) > 1
    lower = [1e-6, -np.inf if slope_free else -1e-12, 0.2, -np.inf]
    upper = [np.inf, np.inf if slope_free else 1e-12, 30.0, np.inf]
    saturation = float(g0 * a_p1db * 1.2)
    scale = [saturation, saturation, 1.0, max(abs(k3_low), 1.0 / a_p1db ** 2)]
    best = None
    for smoothness in SMOOTHNESS_STARTS:
        result = least_squares(residual, [saturation, 0.0, smoothness, k3_low], bounds=(lower, upper),
                               x_scale=scale, xtol=FIT_TOLERANCE, ftol=FIT_TOLERANCE, max_nfev=FIT_EVALUATIONS)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError(f"the AM-AM fit did not converge from any start: {result.message}")
    s0, s1, p, k3 = best.x

    # AM-PM
    keep = fitted[sweeps.index(nominal)]
    phase = np.unwrap(np.asarray(nominal.phase, dtype=float))
    phase = (phase - np.mean(phase[:references]))[keep]
    a2 = a_nom[keep] ** 2

    def phase_residual(x):
        alpha, beta = x
        return alpha * a2 / (1 + beta * a2) - phase

    scale = 1 / float(np.max(a2))
    pm = least_squares(phase_residual, [phase[-1] * scale, scale], bounds=([-np.inf, 0], [np.inf, np.inf]),
                       x_scale=[abs(phase[-1]) * scale + 1e-9, scale],
                       xtol=FIT_TOLERANCE, ftol=FIT_TOLERANCE, max_nfev=FIT_EVALUATIONS)
    if not pm.success:
        raise FitError(f"the AM-PM fit did not converge: {pm.message}")
    alpha, beta = pm.x

    # CHECKS
    parameters = Parameters(vdd0=float(vdd0), gain=float(g0), gain_per_volt=float(g1), saturation_v=float(s0),
                            saturation_per_volt=float(s1), smoothness=float(p), cubic_per_v2=float(k3),
                            alpha_rad_per_v2=float(alpha), beta_per_v2=float(beta),
                            input_limit_v=fit_top(nominal, references))
    for sweep in sweeps:
        if valid_up_to(parameters, sweep.vdd) < fit_top(sweep, references):
            raise FitError(f"the fitted output folds over inside the sweep at {sweep.vdd:g} V")
    worst_am, worst_pm = misses(parameters, sweeps, references)
    if worst_am > AM_AM_MISS_DB:
        raise FitError(f"the AM-AM fit misses a level by {worst_am:.2f} dB (at most {AM_AM_MISS_DB:g} dB)")
    if np.degrees(worst_pm) > AM_PM_MISS_DEG:
        raise FitError(f"the AM-PM fit misses a level by {np.degrees(worst_pm):.2f} degrees "
                       f"(at most {AM_PM_MISS_DEG:g})")
    return parameters
