import numpy as np
import pytest

from ricker_tx import modulation
from ricker_tx.modulation import R0, ModulationError


def cubic(k, gain=1.0):
    return lambda x: gain * x * (1 + k * np.abs(x) ** 2)


def am_pm(alpha):
    return lambda x: x * np.exp(1j * alpha * np.abs(x) ** 2)


def limiter(saturation):
    return lambda x: x / np.sqrt(1 + np.abs(x / saturation) ** 2)


# POWER AND SYMBOLS

def test_power_of_a_steady_carrier():
    assert modulation.power_dbm(np.ones(8)) == pytest.approx(10.0, abs=1e-9)
    assert modulation.power_dbm(2j * np.ones(8)) == pytest.approx(10.0 + 20 * np.log10(2), abs=1e-9)


def test_symbol_levels_and_power():
    symbols = modulation.qam16_symbols()
    assert symbols.shape == (4096,)
    assert set(np.round(symbols.real * np.sqrt(10), 9)) == {-3.0, -1.0, 1.0, 3.0}
    assert set(np.round(symbols.imag * np.sqrt(10), 9)) == {-3.0, -1.0, 1.0, 3.0}
    assert np.mean(np.abs(symbols) ** 2) == pytest.approx(1.0, abs=0.03)


def test_fixed_seed_repeats_and_another_seed_differs():
    assert np.array_equal(modulation.qam16_symbols(seed=1), modulation.qam16_symbols(seed=1))
    assert np.mean(modulation.qam16_symbols(seed=1) != modulation.qam16_symbols(seed=2)) > 0.8


def test_rrc_corners_at_2_gbd():
    # Bins are 2e9 / 4096 apart, so 0.75, 1.0 and 1.25 GHz fall exactly on bins.
    response = modulation.rrc_response(8 * 4096) ** 2
    bin_of = {frequency: round(frequency / (16e9 / (8 * 4096))) for frequency in (0.75e9, 1e9, 1.25e9)}
    assert response[0] == pytest.approx(8.0)
    assert response[bin_of[0.75e9]] == pytest.approx(8.0)
    assert response[bin_of[1e9]] == pytest.approx(4.0)
    assert response[-bin_of[1e9]] == pytest.approx(4.0)
    assert response[bin_of[1e9] - 100] > 4.5 > 3.5 > response[bin_of[1e9] + 100]
    assert np.all(response[bin_of[1.25e9]:-bin_of[1.25e9] + 1] == 0.0)


# EVM

def test_ideal_amplifier_at_the_requested_power():
    gain = 3 * np.exp(0.7j)
    result = modulation.evm_db(lambda x: gain * x, 3.0)
    assert result.evm_db < -60
    assert result.output_dbm == pytest.approx(3.0, abs=0.01)
    assert result.input_dbm == pytest.approx(3.0 - 20 * np.log10(3), abs=0.01)
    waveform = result.input_scale * modulation.shape(modulation.qam16_symbols())
    assert modulation.power_dbm(gain * waveform) == pytest.approx(3.0, abs=0.01)
    assert np.max(np.abs(result.received - result.reference)) < 1e-6


def test_am_pm_on_symbols_matches_the_ring_statistics():
    # 16-QAM has rings of power 0.2, 1.0 and 1.8 with probabilities 1/4, 1/2, 1/4. With
    # y = s·exp(jα|s|²) and the best gain c removed, EVM² = 1 - |c|² where c = E[|s|²·exp(-jα|s|²)],
    # or α²·(E|s|⁶ - (E|s|⁴)²) for small α. The tolerance covers how far 4096 symbols stray
    # from those probabilities.
    alpha = 0.1
    rings = np.array([0.2, 1.0, 1.8])
    weights = np.array([0.25, 0.5, 0.25])
    expected = 10 * np.log10(1 - abs(np.sum(weights * rings * np.exp(-1j * alpha * rings))) ** 2)
    assert expected == pytest.approx(20 * np.log10(alpha * np.sqrt(1.96 - 1.32 ** 2)), abs=0.01)
    symbols = modulation.qam16_symbols()
    received = am_pm(alpha)(symbols)
    assert modulation.symbol_evm_db(received, symbols) == pytest.approx(expected, abs=0.3)
    assert modulation.symbol_evm_db(am_pm(2 * alpha)(symbols), symbols) == pytest.approx(expected + 6.02, abs=0.3)


def test_am_pm_on_the_shaped_waveform():
    # With no AM-AM the output power equals the input power, so the drive is known. To first
    # order the error is jα|x|²x, and its matched-filter output, less the part along the
    # symbols, predicts the EVM. The 0.1 dB tolerance covers the second-order terms at about -40 dB.
    alpha = 0.2
    symbols = modulation.qam16_symbols()
    waveform = modulation.shape(symbols)
    waveform *= np.sqrt(2 * R0 * 1e-3 / np.mean(np.abs(waveform) ** 2))
    error = modulation.matched_filter(1j * alpha * np.abs(waveform) ** 2 * waveform)
    signal = modulation.matched_filter(waveform)
    residual = error - np.vdot(signal, error) / np.vdot(signal, signal) * signal
    expected = 20 * np.log10(np.linalg.norm(residual) / np.linalg.norm(signal))

    result = modulation.evm_db(am_pm(alpha), 0.0)
    assert result.output_dbm == pytest.approx(0.0, abs=0.01)
    assert result.evm_db == pytest.approx(expected, abs=0.1)
    assert -45 < result.evm_db < -35
    assert modulation.evm_db(am_pm(2 * alpha), 0.0).evm_db - result.evm_db == pytest.approx(6.02, abs=0.1)


def test_evm_grows_with_drive_into_a_limiter():
    low = modulation.evm_db(limiter(1.0), -10.0).evm_db
    high = modulation.evm_db(limiter(1.0), 0.0).evm_db
    assert low < high < -10


# TWO-TONE INTERCEPT

@pytest.mark.parametrize("k, gain", [(-0.3, 1.0), (0.3, 1.0), (-0.3, 10 * np.exp(0.4j))])
def test_cubic_intercept(k, gain):
    # For two tones of peak a each, y = g·x·(1 + k·|x|²) gives g·a·(1 + 3k·a²) on each tone and
    # g·k·a³ on each IM3 product, so the intercept lies at a² = 1/|k| with |g|²/|k|/(2·R0) W a tone.
    expected = 10 * np.log10(abs(gain) ** 2 / abs(k) / (2 * R0) / 1e-3)
    tone_dbm = expected - 20 * np.log10(abs(gain)) - 30
    a = np.sqrt(2 * R0 * 1e-3 * 10 ** (tone_dbm / 10))
    result = modulation.two_tone(cubic(k, gain), tone_dbm)

    def dbm(amplitude):
        return 10 * np.log10(abs(amplitude) ** 2 / (2 * R0) / 1e-3)

    assert result.tone_dbm == pytest.approx(dbm(gain * a * (1 + 3 * k * a ** 2)), abs=1e-6)
    assert result.lower_im3_dbm == pytest.approx(dbm(gain * k * a ** 3), abs=1e-6)
    assert result.upper_im3_dbm == pytest.approx(dbm(gain * k * a ** 3), abs=1e-6)
    assert result.oip3_dbm == pytest.approx(expected, abs=0.2)
    assert result.oip3_dbm - expected == pytest.approx(30 * np.log10(1 + 3 * k * a ** 2), abs=1e-6)


def test_intercept_is_independent_of_the_spacing():
    first = modulation.two_tone(cubic(-0.3), -20.0, spacing=250e6)
    second = modulation.two_tone(cubic(-0.3), -20.0, spacing=10e6, points=256)
    assert first.oip3_dbm == pytest.approx(second.oip3_dbm, abs=1e-9)


@pytest.mark.parametrize("lower, upper", [(0.001, 0.01), (0.01, 0.001)])
def test_two_tone_sides_land_on_their_own_bins(lower, upper):
    # A memoryless amplifier gives equal sides, so this one adds a product at each side itself,
    # lower and upper times one tone's amplitude. The record spans 2/spacing over 1024 points.
    tone_dbm = -20.0
    a = np.sqrt(2 * R0 * 1e-3 * 10 ** (tone_dbm / 10))

    def amplifier(x):
        phase = 6 * np.pi * np.arange(x.size) / x.size
        return x + a * (lower * np.exp(-1j * phase) + upper * np.exp(1j * phase))

    result = modulation.two_tone(amplifier, tone_dbm)
    assert result.tone_dbm == pytest.approx(tone_dbm, abs=1e-9)
    assert result.lower_im3_dbm == pytest.approx(tone_dbm + 20 * np.log10(lower), abs=1e-9)
    assert result.upper_im3_dbm == pytest.approx(tone_dbm + 20 * np.log10(upper), abs=1e-9)
    assert result.oip3_dbm == pytest.approx(tone_dbm + 20.0, abs=1e-9)


@pytest.mark.parametrize("lower, upper", [(-40.0, -30.0), (-30.0, -40.0)])
def test_intercept_reports_the_worse_side(lower, upper):
    result = modulation.intercept(10.0, lower, upper)
    assert result.oip3_dbm == pytest.approx(30.0, abs=1e-12)
    assert (result.lower_im3_dbm, result.upper_im3_dbm) == (lower, upper)


# GARBLED INPUT

def test_nan_from_the_amplifier_fails():
    with pytest.raises(ModulationError, match="not finite"):
        modulation.evm_db(lambda x: x * np.nan, 0.0)
    with pytest.raises(ModulationError, match="not finite"):
        modulation.two_tone(lambda x: np.where(np.abs(x) > 0.01, np.nan, x), -20.0)


def test_wrong_output_shape_fails():
    with pytest.raises(ModulationError, match="shape"):
        modulation.evm_db(lambda x: x[::2], 0.0)


def test_unreachable_power_fails():
    # A limiter at 1 V peak cannot pass 10 dBm mean. The cubic peaks at 5.5 dBm mean output,
    # falls to 4.9 dBm and then rises again through 12 dBm, a root that must not be taken.
    with pytest.raises(ModulationError, match="reaches only"):
        modulation.evm_db(limiter(1.0), 12.0)
    with pytest.raises(ModulationError, match="falls"):
        modulation.evm_db(cubic(-0.3), 12.0)
    with pytest.raises(ModulationError, match="already"):
        modulation.evm_db(lambda x: 1e9 * x, -30.0)


@pytest.mark.parametrize("amplifier", ["amplifier", None, 3.0])
def test_non_callable_amplifier_fails(amplifier):
    with pytest.raises(ModulationError, match="callable"):
        modulation.evm_db(amplifier, 0.0)
    with pytest.raises(ModulationError, match="callable"):
        modulation.two_tone(amplifier, -20.0)


@pytest.mark.parametrize("tone, lower, upper", [
    (10.0, float("nan"), -30.0),
    (10.0, -30.0, float("-inf")),
    ("10", -30.0, -30.0),
    (np.array([10.0, 11.0]), -30.0, -30.0),
    (10.0, 12.0, -30.0),
    (10.0, -30.0, 10.0),
    (10.0, -30.0, -195.0),
])
def test_bad_two_tone_numbers_fail(tone, lower, upper):
    with pytest.raises(ModulationError):
        modulation.intercept(tone, lower, upper)


def test_ideal_amplifier_has_no_intercept():
    with pytest.raises(ModulationError, match="numerical floor"):
        modulation.two_tone(lambda x: 2 * x, -20.0)


@pytest.mark.parametrize("call", [
    lambda: modulation.power_dbm(np.zeros(8)),
    lambda: modulation.power_dbm([[1.0, 2.0]]),
    lambda: modulation.evm_db(lambda x: x, float("nan")),
    lambda: modulation.two_tone(lambda x: x, -20.0, spacing=-250e6),
    lambda: modulation.two_tone(lambda x: x, -20.0, points=4),
    lambda: modulation.qam16_symbols(count=0),
    lambda: modulation.qam16_symbols(seed=1.5),
    lambda: modulation.matched_filter(np.ones(12)),
    lambda: modulation.symbol_evm_db(np.zeros(4), np.ones(4)),
    lambda: modulation.symbol_evm_db(np.ones(4), np.ones(5)),
])
def test_garbled_input_fails(call):
    with pytest.raises(ModulationError):
        call()
