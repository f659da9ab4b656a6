import numpy as np
import pytest

from ricker_tx import stability
from ricker_tx.stability import StabilityError

SWEEP = np.geomspace(0.1e9, 300e9, 2000)


def resonant_pair(frequency, sigma, damping=0.3, center=60e9):
    """G whose 1 + G has the zeros sigma +- j sqrt(1 - sigma^2) and stable poles, frequency normalised to center.

    1 + G = (s^2 - 2 sigma s + 1) / (s^2 + 2 damping s + 1)
    """
    s = 1j * frequency / center
    return -2 * (sigma + damping) * s / (s * s + 2 * damping * s + 1)


# MU

def test_mu_of_matched_pad_is_one_over_its_power_gain():
    s = np.array([[0, 0.5], [0.5, 0]], dtype=complex)
    assert stability.mu(s) == pytest.approx(4.0)


@pytest.mark.parametrize("s11, s22, expected", [(0.5, 0.8, 1 / 0.8), (0.8, 0.5, 1 / 0.5)])
def test_mu_is_the_load_side_form(s11, s22, expected):
    """A unilateral two-port has mu = 1 / |S22| (the source-side form would give 1 / |S11|)."""
    s = np.array([[s11, 0], [3.0, s22]], dtype=complex)
    assert stability.mu(s) == pytest.approx(expected)


def test_mu_with_feedback_against_hand_value():
    s11, s12, s21, s22 = 0.6j, 0.1, 2.0, -0.4
    delta = s11 * s22 - s12 * s21
    expected = (1 - 0.36) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))
    s = np.array([[s11, s12], [s21, s22]])
    assert stability.mu(s) == pytest.approx(expected)
    assert expected == pytest.approx(0.64 / (abs(-0.4 - (-0.6j) * (-0.24j - 0.2)) + 0.2))


def test_mu_rejects_a_one_port():
    with pytest.raises(StabilityError):
        stability.mu(np.zeros((4, 1, 1)))


@pytest.mark.parametrize("dips", [(0.9, 1.2), (1.2, 0.9)])
def test_mu_min_picks_the_lower_dip_in_either_order(dips):
    frequency = np.linspace(1e9, 130e9, 259)
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 1, 0] = 1.0
    s[:, 0, 1] = 0.5
    low, high = np.argmin(abs(frequency - 20e9)), np.argmin(abs(frequency - 100e9))
    s[:, 0, 1] = 0.25
    s[low, 0, 1] = 1 / dips[0]
    s[high, 0, 1] = 1 / dips[1]
    value, where = stability.mu_min(s, frequency)
    assert value == pytest.approx(0.9)
    assert where == frequency[low if dips[0] < dips[1] else high]
    value, where = stability.mu_min(s, frequency, low=50e9)
    assert value == pytest.approx(dips[1])


def test_mu_min_with_no_point_in_band_fails():
    frequency = np.linspace(1e9, 10e9, 5)
    with pytest.raises(StabilityError):
        stability.mu_min(np.full((5, 2, 2), 0.1), frequency, low=20e9)


# PROBE

def test_probe_impedances_recover_each_side():
    z_left = np.array([30 + 20j, 80 - 5j])
    z_right = np.array([12 - 40j, 200 + 60j])
    v_left = 1.0 * z_left * z_right / (z_left + z_right)
    i_probe = v_left / z_right
    left, right = stability.probe_impedances(v_left, i_probe)
    assert np.allclose(left, z_left)
    assert np.allclose(right, z_right)


def test_loop_gain_sign():
    assert stability.loop_gain(100.0, 25.0) == pytest.approx(1 / 9)
    assert stability.loop_gain(100.0, 100.0) == pytest.approx(-1 / 9)
    assert stability.loop_gain(50.0, 7.0) == 0


def test_probe_without_current_fails():
    with pytest.raises(StabilityError):
        stability.probe_impedances(np.array([1.0]), np.array([0.0]))


# NYQUIST COUNT

def test_stable_pair_passing_by_counts_zero():
    gain = resonant_pair(SWEEP, sigma=-0.1)
    assert np.min(abs(1 + gain)) < 0.5
    assert stability.winding(SWEEP, gain) == 0


def test_loop_around_minus_one_counts_two():
    """One loop round -1 on the rising sweep is one zero, and its mirror adds the conjugate zero."""
    gain = resonant_pair(SWEEP, sigma=0.1)
    at_center = gain[np.argmin(abs(SWEEP - 60e9))]
    assert at_center.real < -1
    assert stability.winding(SWEEP, gain) == -2


def test_unstable_pair_winds_clockwise():
    gain = resonant_pair(SWEEP, sigma=0.4)
    assert stability.winding(SWEEP, gain) == -2
    assert stability.encirclements([(SWEEP, gain)]) == 2


def test_unstable_poles_wind_counter_clockwise():
    """1 + G = (s^2 + 0.6 s + 1) / (s^2 - 0.2 s + 1): a pair of right-half-plane poles."""
    s = 1j * SWEEP / 60e9
    gain = (s * s + 0.6 * s + 1) / (s * s - 0.2 * s + 1) - 1
    assert stability.winding(SWEEP, gain) == 2


@pytest.mark.parametrize("order", [0, 1])
def test_encirclements_takes_the_largest_absolute_count(order):
    curves = [(SWEEP, resonant_pair(SWEEP, sigma=-0.2)), (SWEEP, resonant_pair(SWEEP, sigma=0.3))]
    if order:
        curves.reverse()
    assert stability.encirclements(curves) == 2


def test_encirclements_of_nothing_fails():
    with pytest.raises(StabilityError):
        stability.encirclements([])


@pytest.mark.parametrize("end", [0, -1])
def test_large_gain_at_a_sweep_end_is_undecided(end):
    gain = resonant_pair(SWEEP, sigma=-0.1)
    gain[end] = -1.02
    with pytest.raises(StabilityError, match="undecided"):
        stability.winding(SWEEP, gain)


def test_coarse_sweep_fails():
    coarse = np.geomspace(0.1e9, 300e9, 40)
    with pytest.raises(StabilityError, match="too coarse"):
        stability.winding(coarse, resonant_pair(coarse, sigma=0.1, damping=0.05))


@pytest.mark.xfail(strict=True, reason="a loop that falls wholly between two sweep points leaves no "
                   "trace in the samples, so the sweep density must resolve the sharpest resonance")
def test_loop_between_two_points_fails():
    sparse = np.geomspace(0.1e9, 300e9, 9)
    with pytest.raises(StabilityError):
        stability.winding(sparse, resonant_pair(sparse, sigma=0.1, damping=0.05))


def test_garbled_gain_fails():
    gain = resonant_pair(SWEEP, sigma=-0.1)
    gain[100] = np.nan
    with pytest.raises(StabilityError):
        stability.winding(SWEEP, gain)
    with pytest.raises(StabilityError):
        stability.winding(SWEEP[::-1], gain)
