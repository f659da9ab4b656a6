"""Two-port mu and the interstage Nyquist count."""

import numpy as np

Z0 = 50.0
PHASE_STEP_LIMIT = 0.25  # turns between neighbouring points
INTEGER_TOLERANCE = 0.1  # turns


class StabilityError(Exception):
    pass


# MU

def _s_matrix(network):
    s = getattr(network, "s", network)
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (2, 2):
        raise StabilityError(f"mu needs a two-port, got S of shape {s.shape}")
    return s


def mu(network):
    """Edwards-Sinsky mu of the load side, at every frequency."""
    s = _s_matrix(network)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def mu_min(network, frequency=None, low=None, high=None):
    """Least mu and its frequency, optionally over low to high only."""
    frequency = np.asarray(getattr(network, "f", frequency), dtype=float)
    values = mu(network)
    if frequency.shape != values.shape:
        raise StabilityError("mu needs one frequency per S-matrix")
    inside = np.ones(frequency.shape, dtype=bool)
    if low is not None:
        inside &= frequency >= low
    if high is not None:
        inside &= frequency <= high
    if not np.any(inside):
        raise StabilityError("no frequency in the band")
    index = np.flatnonzero(inside)[np.argmin(values[inside])]
    return float(values[index]), float(frequency[index])


# PROBE IMPEDANCES

def probe_impedances(v_left, i_probe, injected=1.0):
    """Z_left and Z_right at a zero-volt probe from the left node's voltage and the probe current.

    The probe current flows from the left node into the right side, and the injected
    AC current enters the left node.
    """
    v_left = np.asarray(v_left, dtype=complex)
    i_right = np.asarray(i_probe, dtype=complex)
    i_left = injected - i_right
    if np.any(i_right == 0) or np.any(i_left == 0):
        raise StabilityError("a side of the probe carries no current")
    return v_left / i_left, v_left / i_right


def reflection(impedance, z0=Z0):
    impedance = np.asarray(impedance, dtype=complex)
    return (impedance - z0) / (impedance + z0)


def loop_gain(z_left, z_right, z0=Z0):
    return -reflection(z_left, z0) * reflection(z_right, z0)


# NYQUIST COUNT

def winding(frequency, gain):
    """Signed winding of 1 + G around zero, counter-clockwise positive.

    The rising sweep is closed by its mirror image (the conjugate at negative frequencies),
    so a pair of right-half-plane zeros of 1 + G gives -2.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise StabilityError("frequency and G must be equal one-dimensional arrays")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise StabilityError("the sweep must rise from a positive frequency")
    if not np.all(np.isfinite(gain)):
        raise StabilityError("G holds NaN or infinity")
    for end, label in ((0, "lowest"), (-1, "highest")):
        if abs(gain[end]) >= 1:
            raise StabilityError(f"|G| = {abs(gain[end]):.3f} at the {label} frequency "
                                 f"({frequency[end] / 1e9:g} GHz), so the count is undecided")

    curve = 1 + gain
    if np.any(curve == 0):
        raise StabilityError("1 + G is zero at a sweep point")
    steps = np.angle(curve[1:] / curve[:-1]) / (2 * np.pi)
    worst = np.argmax(np.abs(steps))
    if abs(steps[worst]) > PHASE_STEP_LIMIT:
        raise StabilityError(f"the phase of 1 + G jumps {abs(steps[worst]):.2f} turn near "
                             f"{frequency[worst] / 1e9:g} GHz, so the sweep is too coarse")

    # The mirror half turns as much as the sweep. The ends lie inside the unit disc around 1,
    # so the chords that close the curve stay in the right half-plane and cannot pass zero.
    closing = (np.angle(curve[0]) - np.angle(curve[-1])) / np.pi
    total = 2 * np.sum(steps) + closing
    count = int(np.rint(total))
    if abs(total - count) > INTEGER_TOLERANCE:
        raise StabilityError(f"the winding {total:.3f} is not a whole number of turns")
    return count


def encirclements(curves):
    """Largest absolute winding over every (frequency, G) curve."""
    curves = list(curves)
    if not curves:
        raise StabilityError("no probe curve")
    return max(abs(winding(frequency, gain)) for frequency, gain in curves)
