import numpy as np
import pytest
from scipy.optimize import brentq

from ricker_tx import compress
from ricker_tx.compress import (FREQUENCY, NoCompressionError, TAU, UnsettledError)

GAIN_DB = 20.0


def rapp_pout(pin_dbm, smoothness, saturation_dbm=2.0, gain_db=GAIN_DB):
    """Output power of a Rapp amplifier, amplitudes taken as the square root of milliwatts."""
    gain = 10 ** (gain_db / 20)
    ratio = gain * 10 ** (np.asarray(pin_dbm) / 20) / 10 ** (saturation_dbm / 20)
    return pin_dbm + gain_db - (10 / smoothness) * np.log10(1 + ratio ** (2 * smoothness))


def rapp_p1db(smoothness, saturation_dbm=2.0, gain_db=GAIN_DB, references=compress.REFERENCE_LEVELS_DBM):
    """Input and output power where the gain is 1 dB under its mean at the reference levels."""
    def gain(pin):
        return rapp_pout(pin, smoothness, saturation_dbm, gain_db) - pin

    reference = np.mean([gain(level) for level in references])
    pin = brentq(lambda level: gain(level) - (reference - 1), -60.0, 30.0, xtol=1e-9)
    return pin, pin + reference - 1


# COMPRESSION POINT

@pytest.mark.parametrize("smoothness", [1.0, 2.0, 3.0])
def test_rapp_on_the_2db_grid(smoothness):
    pin = np.array(compress.grid_levels(-5.0))
    pin_1db, pout_1db, gain, bracket = compress.compression_point(pin, rapp_pout(pin, smoothness))
    expected_pin, expected_pout = rapp_p1db(smoothness)
    assert pout_1db == pytest.approx(expected_pout, abs=0.1)
    assert pin_1db == pytest.approx(expected_pin, abs=0.1)
    assert pin[bracket[0]] < pin_1db <= pin[bracket[1]]
    assert bracket[1] == bracket[0] + 1


@pytest.mark.parametrize("smoothness", [1.0, 3.0])
def test_rapp_with_refined_bracket(smoothness):
    expected_pin, expected_pout = rapp_p1db(smoothness)
    grid = [pin for pin in compress.grid_levels(expected_pin - 0.6) if pin < expected_pin - 0.85]
    pin = np.array(grid + [expected_pin - 0.3, expected_pin + 0.2])
    pin_1db, pout_1db, _, bracket = compress.compression_point(pin, rapp_pout(pin, smoothness))
    assert pout_1db == pytest.approx(expected_pout, abs=0.01)
    assert bracket == (len(pin) - 2, len(pin) - 1)


def test_small_signal_gain_comes_from_the_reference_levels():
    pin = np.array(compress.grid_levels(-5.0))
    pout = rapp_pout(pin, 2.0, gain_db=23.0)
    _, _, gain, _ = compress.compression_point(pin, pout)
    assert gain == pytest.approx((pout[0] + 55.0 + pout[1] + 45.0) / 2, abs=1e-9)
    assert gain == pytest.approx(23.0, abs=0.001)


def test_soft_curve_already_compressed_at_minus_35_dbm():
    # Rapp with smoothness 1 is 0.1 dB down at -35 dBm here, so a reference taken at -35 dBm
    # would read the point where the gain is 1.1 dB down.
    smoothness, saturation = 1.0, 1.3
    pin = np.array(compress.grid_levels(-5.0))
    pout = rapp_pout(pin, smoothness, saturation)
    drop_at_35 = GAIN_DB - (pout[2] - pin[2])
    assert 0.09 < drop_at_35 < 0.11
    expected_pin, expected_pout = rapp_p1db(smoothness, saturation)
    pin_1db, pout_1db, gain, _ = compress.compression_point(pin, pout)
    assert gain == pytest.approx(GAIN_DB, abs=0.01)
    assert pout_1db == pytest.approx(expected_pout, abs=0.05)
    assert pin_1db == pytest.approx(expected_pin, abs=0.1)
    late_pin, _ = rapp_p1db(smoothness, saturation, references=(-35.0,))
    assert late_pin - expected_pin > 0.3


@pytest.mark.parametrize("skew_db", [0.03, -0.03])
def test_reference_levels_that_disagree_fail(skew_db):
    pin = np.array(compress.grid_levels(-5.0))
    pout = rapp_pout(pin, 2.0)
    pout[0] += skew_db
    with pytest.raises(compress.CompressionError, match="not flat"):
        compress.compression_point(pin, pout)


def test_reference_levels_within_0_02_db_pass():
    pin = np.array(compress.grid_levels(-5.0))
    pout = rapp_pout(pin, 2.0)
    pout[1] -= 0.015
    _, _, gain, _ = compress.compression_point(pin, pout)
    assert gain == pytest.approx(GAIN_DB - 0.0075, abs=0.001)


def test_linear_sweep_never_compresses():
    pin = np.array(compress.grid_levels(-5.0))
    with pytest.raises(NoCompressionError):
        compress.compression_point(pin, pin + GAIN_DB)


def test_sweep_stopping_short_of_1db_fails():
    expected_pin, _ = rapp_p1db(2.0)
    pin = np.array(compress.grid_levels(expected_pin - 0.3))
    drop = (pin[0] + GAIN_DB) - (rapp_pout(pin[-1], 2.0) - pin[-1] + pin[0])
    assert 0.3 < drop - GAIN_DB + GAIN_DB
    with pytest.raises(NoCompressionError):
        compress.compression_point(pin, rapp_pout(pin, 2.0))


def test_expansion_then_compression():
    pin = np.array(compress.grid_levels(-11.0))
    gain = np.array([20.0, 20.0, 20.0, 20.1, 20.3, 20.6, 20.9, 21.0, 20.9, 20.5, 19.8, 18.6, 17.0, 15.0, 13.0])
    pin_1db, pout_1db, gain_ss, bracket = compress.compression_point(pin, pin + gain)
    assert gain_ss == 20.0
    assert bracket == (10, 11)
    assert -19.0 < pin_1db < -17.0
    assert pout_1db == pytest.approx(pin_1db + 19.0)


@pytest.mark.parametrize("first_dip", [1.5, 1.1])
def test_first_crossing_counts_even_when_a_later_one_is_deeper(first_dip):
    pin = np.array(compress.grid_levels(-15.0))
    drop = np.array([0, 0, 0, 0.2, 0.5, first_dip, 0.4, 0.2, 0.5, 1.8, 3.0, 4.0, 5.0])
    pin_1db, _, _, bracket = compress.compression_point(pin, pin + 20 - drop)
    assert bracket == (4, 5)
    assert pin[4] < pin_1db < pin[5]


def test_sweep_without_the_reference_level_fails():
    pin = np.array(compress.grid_levels(-5.0)) + 1.0
    with pytest.raises(compress.CompressionError, match="-55"):
        compress.compression_point(pin, rapp_pout(pin, 2.0))


def test_levels_out_of_order_fail():
    pin = np.array(compress.grid_levels(-5.0))[::-1]
    with pytest.raises(compress.CompressionError):
        compress.compression_point(pin, rapp_pout(pin, 2.0))


def test_nan_gain_fails():
    pin = np.array(compress.grid_levels(-5.0))
    pout = rapp_pout(pin, 2.0)
    pout[4] = np.nan
    with pytest.raises(compress.CompressionError):
        compress.compression_point(pin, pout)


# DRIVER MARGIN

def stage(pin, knee_dbm):
    base = 10 ** (pin / 20)
    collector_db = rapp_pout(pin, 2.0, saturation_dbm=knee_dbm, gain_db=10.0)
    return base, 10 ** (collector_db / 20)


@pytest.mark.parametrize("knee_dbm", [-3.0, 1.0])
def test_driver_margin(knee_dbm):
    pin = np.concatenate([compress.REFERENCE_LEVELS_DBM, np.arange(-35.0, -4.9, 0.25)])
    base, collector = stage(pin, knee_dbm)
    amplifier_pin = -22.0
    own_pin, own_pout = rapp_p1db(2.0, saturation_dbm=knee_dbm, gain_db=10.0)
    expected = own_pout - rapp_pout(amplifier_pin, 2.0, saturation_dbm=knee_dbm, gain_db=10.0)
    margin, reached = compress.driver_margin(pin, base, collector, amplifier_pin)
    assert reached
    assert margin == pytest.approx(expected, abs=0.05)


def test_driver_margin_beyond_the_sweep_is_a_lower_bound():
    pin = np.concatenate([compress.REFERENCE_LEVELS_DBM, np.arange(-35.0, -19.9, 0.5)])
    base, collector = stage(pin, 10.0)
    margin, reached = compress.driver_margin(pin, base, collector, -24.0)
    assert not reached
    assert margin == pytest.approx(20 * np.log10(collector[-1]) - 20 * np.log10(np.interp(-24.0, pin, collector)),
                                   abs=0.05)


def test_at_drive_interpolates_between_the_bracket():
    pin = np.array([-35.0, -20.0, -19.0])
    values = np.array([9.0, 1.0, 3.0])
    assert compress.at_drive(pin, values, -19.25, (1, 2)) == pytest.approx(2.5)


# POWER AND STAIRCASE

def test_power_units():
    assert compress.load_power_dbm(1.0) == pytest.approx(10.0)
    peak = compress.emf_peak(-35.0)
    assert 10 * np.log10(peak ** 2 / (8 * 50) / 1e-3) == pytest.approx(-35.0)
    assert peak == pytest.approx(0.011247, rel=1e-4)


def test_staircase_corners():
    corners, levels = compress.staircase([(-35.0, 11e-9), (-33.0, 26e-9)])
    times = [time for time, _ in corners]
    values = [value for _, value in corners]
    assert times == pytest.approx([0, 100e-12, 11.1e-9, 11.2e-9, 37.2e-9])
    assert values == pytest.approx([0, compress.emf_peak(-35), compress.emf_peak(-35),
                                    compress.emf_peak(-33), compress.emf_peak(-33)])
    assert [level.end for level in levels] == pytest.approx([11.1e-9, 37.2e-9])
    assert levels[1].hold == pytest.approx(26e-9)


def test_staircase_hold_too_short_for_two_windows_fails():
    with pytest.raises(compress.CompressionError):
        compress.staircase([(-35.0, 0.4e-9)])


def test_grid_levels():
    assert compress.grid_levels(-28.5) == [-55.0, -45.0, -35.0, -33.0, -31.0, -29.0]
    assert compress.grid_levels(-29.0) == [-55.0, -45.0, -35.0, -33.0, -31.0, -29.0]


# SETTLEDNESS GUARD

WINDOW = compress.PERIODS / FREQUENCY


def mean_tail(end):
    """Mean of exp(-t / TAU) over the window that ends at end."""
    return TAU * (np.exp(-(end - WINDOW) / TAU) - np.exp(-end / TAU)) / WINDOW


def tail_for_drift(drift_db, hold):
    """Relative size of an exponential tail that moves the last window drift_db from the one before."""
    end = compress.RAMP + hold
    ratio = 10 ** (-drift_db / 20)
    last, before = mean_tail(end), mean_tail(end - WINDOW)
    return (ratio - 1) / (before - ratio * last)


def staircase_wave(hold, tail):
    corners, levels = compress.staircase([(-35.0, hold)])
    level = levels[0]
    time = np.linspace(0, level.end, int(round(level.end * FREQUENCY * 64)) + 1)
    amplitude = 0.3 * (1 - tail * np.exp(-time / TAU))
    return time, amplitude * np.sin(2 * np.pi * FREQUENCY * time), level


@pytest.mark.parametrize("hold", [1.5e-9, 11e-9])
def test_tail_moving_0_07_db_fails(hold):
    time, signal, level = staircase_wave(hold, tail_for_drift(0.07, hold))
    with pytest.raises(UnsettledError):
        compress.settled_fundamental(time, signal, level)


@pytest.mark.parametrize("hold", [1.5e-9, 11e-9])
def test_tail_moving_0_03_db_passes(hold):
    tail = tail_for_drift(0.03, hold)
    time, signal, level = staircase_wave(hold, tail)
    amplitude = compress.settled_fundamental(time, signal, level)
    assert abs(amplitude) == pytest.approx(0.3 * (1 - tail * mean_tail(level.end)), rel=1e-3)


def test_thermal_tail_of_a_short_level_fails_and_settles_when_held():
    tail = 0.2
    time, signal, level = staircase_wave(1e-9, tail)
    with pytest.raises(UnsettledError):
        compress.settled_fundamental(time, signal, level)
    time, signal, level = staircase_wave(compress.SHORT_HOLD, tail)
    compress.settled_fundamental(time, signal, level)


def test_level_longer_than_the_run_fails():
    time, signal, level = staircase_wave(11e-9, 0.0)
    keep = time < level.end - 2e-9
    with pytest.raises(Exception):
        compress.settled_fundamental(time[keep], signal[keep], level)


@pytest.mark.parametrize("smoothness", [1.0, 3.0])
def test_rapp_with_only_the_reference_under_a_tight_bracket(smoothness):
    expected_pin, expected_pout = rapp_p1db(smoothness)
    pin = np.array([-55.0, -45.0, expected_pin - 0.3, expected_pin + 0.2])
    _, pout_1db, _, bracket = compress.compression_point(pin, rapp_pout(pin, smoothness))
    assert pout_1db == pytest.approx(expected_pout, abs=0.02)
    assert bracket == (2, 3)
