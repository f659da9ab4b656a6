"""16-QAM EVM and two-tone intercept of a memoryless amplifier.

A complex envelope x holds peak volts across R0, so the carrier is Re{x·exp(jωt)} and its
power is |x|²/(2·R0). An amplifier is any callable that maps an envelope array to one of
the same shape.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

R0 = 50.0
SYMBOL_RATE = 2e9
ROLL_OFF = 0.25
OVERSAMPLING = 8  # samples a symbol
SAMPLE_RATE = SYMBOL_RATE * OVERSAMPLING
SYMBOLS = 4096
SEED = 1
SEARCH_DBM = np.arange(-120.0, 40.0 + 1e-9, 0.5)  # input mean power grid for the level bracket
LEVEL_TOLERANCE_DB = 1e-6
FALL_TOLERANCE_DB = 1e-9
TWO_TONE_SPACING = 250e6
TWO_TONE_POINTS = 1024
NUMERICAL_FLOOR_DBC = 200.0  # IM3 further down is rounding noise


class ModulationError(Exception):
    pass


# INPUT CHECKS

def _number(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModulationError(f"{name} must be a real number, not {value!r}")
    if not np.isfinite(value):
        raise ModulationError(f"{name} is not finite ({value})")
    return float(value)


def _count(value, name, least):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < least:
        raise ModulationError(f"{name} must be an integer of at least {least}, not {value!r}")
    return int(value)


def _envelope(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0 or not np.issubdtype(array.dtype, np.number):
        raise ModulationError(f"{name} must be a non-empty one-dimensional numeric array")
    if not np.all(np.isfinite(array)):
        raise ModulationError(f"{name} is not finite")
    return array.astype(complex)


def _callable(amplifier):
    if not callable(amplifier):
        raise ModulationError(f"the amplifier must be callable, not {amplifier!r}")


def _run(amplifier, envelope):
    output = np.asarray(amplifier(envelope))
    if output.shape != envelope.shape:
        raise ModulationError(f"the amplifier returned shape {output.shape} for input shape {envelope.shape}")
    return _envelope(output, "the amplifier output")


# POWER

def _dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def _peak_volts(dbm):
    return np.sqrt(2 * R0 * 1e-3 * 10 ** (dbm / 10))


def power_dbm(envelope):
    """Mean power of an envelope in R0."""
    watts = np.mean(np.abs(_envelope(envelope, "the envelope")) ** 2) / (2 * R0)
    if not watts > 0:
        raise ModulationError("the envelope carries no power")
    return float(_dbm(watts))


# SYMBOLS AND SHAPING

def qam16_symbols(count=SYMBOLS, seed=SEED):
    """Random 16-QAM symbols with levels ±1 and ±3, scaled to unit mean power."""
    count = _count(count, "the symbol count", 1)
    seed = _count(seed, "the seed", 0)
    levels = 2 * np.random.default_rng(seed).integers(0, 4, size=(2, count)) - 3
    return (levels[0] + 1j * levels[1]) / np.sqrt(10)


def rrc_response(count):
    """Root-raised-cosine response on the FFT grid of count samples.

    It is scaled so that the shaping filter and the matched filter in cascade pass a symbol
    with unity gain.
    """
    frequency = np.abs(np.fft.fftfreq(count, 1 / SAMPLE_RATE)) / SYMBOL_RATE
    edge = (1 - ROLL_OFF) / 2
    raised = 0.5 * (1 + np.cos(np.pi / ROLL_OFF * (frequency - edge)))
    raised[frequency <= edge] = 1.0
    raised[frequency >= (1 + ROLL_OFF) / 2] = 0.0
    return np.sqrt(OVERSAMPLING * raised)


def shape(symbols):
    """Periodic RRC-shaped waveform, a symbol every OVERSAMPLING samples from sample 0."""
    symbols = _envelope(symbols, "the symbols")
    impulses = np.zeros(symbols.size * OVERSAMPLING, complex)
    impulses[::OVERSAMPLING] = symbols
    return np.fft.ifft(np.fft.fft(impulses) * rrc_response(impulses.size))


def matched_filter(envelope):
    """Matched-filter output at the symbol instants of a periodic record."""
    envelope = _envelope(envelope, "the received envelope")
    if envelope.size % OVERSAMPLING:
        raise ModulationError(f"the record of {envelope.size} samples is not a whole number of symbols")
    filtered = np.fft.ifft(np.fft.fft(envelope) * rrc_response(envelope.size))
    return filtered[::OVERSAMPLING]


# EVM

def remove_gain(received, reference):
    """Received symbols times the complex scalar that brings them closest to the reference."""
    received = _envelope(received, "the received symbols")
    reference = _envelope(reference, "the reference symbols")
    if received.shape != reference.shape:
        raise ModulationError(f"{received.size} received symbols against {reference.size} reference symbols")
    energy = np.vdot(received, received).real
    if not energy > 0:
        raise ModulationError("the received symbols are all zero")
    return received * np.vdot(received, reference) / energy


def symbol_evm_db(received, reference):
    """EVM in dB of received symbols after the best complex gain is removed."""
    aligned = remove_gain(received, reference)
    reference = _envelope(reference, "the reference symbols")

    def rms(values):
        return np.sqrt(np.mean(np.abs(values) ** 2))

    return float(20 * np.log10(rms(aligned - reference) / rms(reference)))


@dataclass
class EvmResult:
    evm_db: float
    received: np.ndarray  # symbols after gain removal
    reference: np.ndarray
    input_scale: float  # factor on the shaped waveform at the amplifier input
    input_dbm: float
    output_dbm: float


def drive_scale(amplifier, waveform, average_output_dbm):
    """Factor on the waveform that sets the amplifier's mean output power.

    The input power is stepped up from the bottom of SEARCH_DBM until the output passes the
    target, and the root is refined inside that step. An output that falls on the way up is
    taken as saturation, so a root beyond a fold (a cubic rising again) is never taken. The
    grid is fine enough to see such a fold.
    """
    _callable(amplifier)
    waveform = _envelope(waveform, "the waveform")
    target = _number(average_output_dbm, "the average output power")
    unit_dbm = power_dbm(waveform)

    def scale(input_dbm):
        return 10 ** ((input_dbm - unit_dbm) / 20)

    def excess(input_dbm):
        return power_dbm(_run(amplifier, scale(input_dbm) * waveform)) - target

    # Bracket
    below = None
    for level in SEARCH_DBM:
        value = excess(level)
        if below is not None and value < below[1] - FALL_TOLERANCE_DB:
            raise ModulationError(
                f"the output falls from {below[1] + target:.2f} dBm to {value + target:.2f} dBm "
                f"at {level:.0f} dBm input, short of the target {target:.2f} dBm")
        if value >= 0:
            break
        below = (level, value)
    else:
        raise ModulationError(f"the output reaches only {value + target:.2f} dBm at {level:.0f} dBm input, "
                              f"short of the target {target:.2f} dBm")
    if below is None:
        raise ModulationError(f"the output is already {value + target:.2f} dBm at {level:.0f} dBm input, "
                              f"above the target {target:.2f} dBm")

    # Refine
    input_dbm = brentq(excess, below[0], level, xtol=LEVEL_TOLERANCE_DB)
    return scale(input_dbm)


def evm_db(amplifier, average_output_dbm, count=SYMBOLS, seed=SEED):
    """EVM of shaped 16-QAM through the amplifier at a given mean output power."""
    reference = qam16_symbols(count, seed)
    waveform = shape(reference)
    input_scale = drive_scale(amplifier, waveform, average_output_dbm)
    output = _run(amplifier, input_scale * waveform)
    received = remove_gain(matched_filter(output), reference)
    return EvmResult(evm_db=symbol_evm_db(received, reference), received=received, reference=reference,
                     input_scale=float(input_scale), input_dbm=power_dbm(input_scale * waveform),
                     output_dbm=power_dbm(output))


# TWO-TONE INTERCEPT

@dataclass
class TwoTone:
    tone_dbm: float  # output power of one tone
    lower_im3_dbm: float
    upper_im3_dbm: float
    oip3_dbm: float  # per tone, the worse side


def intercept(tone_dbm, lower_im3_dbm, upper_im3_dbm):
    """Output third-order intercept from the tone and IM3 powers, the worse side reported."""
    tone = _number(tone_dbm, "the tone power")
    sides = [_number(lower_im3_dbm, "the lower IM3 power"), _number(upper_im3_dbm, "the upper IM3 power")]
    if max(sides) >= tone:
        raise ModulationError(f"an IM3 product ({max(sides):.2f} dBm) is not below the tone ({tone:.2f} dBm), "
                              f"so no intercept can be extrapolated")
    if min(sides) < tone - NUMERICAL_FLOOR_DBC:
        raise ModulationError(f"an IM3 product ({min(sides):.1f} dBm) lies more than {NUMERICAL_FLOOR_DBC:.0f} dB "
                              f"under the tone ({tone:.2f} dBm), at the numerical floor")
    return TwoTone(tone, sides[0], sides[1], min(tone + (tone - side) / 2 for side in sides))


def two_tone(amplifier, tone_dbm, spacing=TWO_TONE_SPACING, points=TWO_TONE_POINTS):
    """Two equal tones at ±spacing/2, each of available power tone_dbm, through the amplifier."""
    _callable(amplifier)
    amplitude = _peak_volts(_number(tone_dbm, "the tone power"))
    spacing = _number(spacing, "the tone spacing")
    if spacing <= 0:
        raise ModulationError(f"the tone spacing must be positive, not {spacing}")
    points = _count(points, "the two-tone point count", 16)

    # The complex envelope repeats every 2/spacing although its magnitude beats at the spacing.
    # The record spans 2/spacing, so the tones land on bins ±1 and IM3 on bins ±3.
    time = np.arange(points) * 2 / (spacing * points)
    phase = np.pi * spacing * time
    envelope = amplitude * (np.exp(1j * phase) + np.exp(-1j * phase))
    spectrum = np.fft.fft(_run(amplifier, envelope)) / points

    watts = np.abs(spectrum) ** 2 / (2 * R0)
    with np.errstate(divide="ignore"):
        return intercept(_dbm((watts[1] + watts[-1]) / 2), _dbm(watts[-3]), _dbm(watts[3]))
