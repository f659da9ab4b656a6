import numpy as np
import pytest

from ricker_tx import compress, model, model_bench, modulation, rawfile
from ricker_tx.compress import FREQUENCY
from ricker_tx.compress_bench import BenchError

KNOWN = model.Parameters(vdd0=1.2, gain=13.0, gain_per_volt=6.0, saturation_v=1.4, saturation_per_volt=2.0,
                         smoothness=1.5, cubic_per_v2=-12.0, alpha_rad_per_v2=6.0, beta_per_v2=40.0)
LEVELS = model_bench.LEVELS_DBM


def known_sweeps(parameters=KNOWN, levels=LEVELS, factors=model_bench.SUPPLY_FACTORS):
    a = model.amplitude(levels)
    return [model.Sweep(parameters.vdd0 * factor, a, model.am_am(parameters, a, parameters.vdd0 * factor),
                        model.am_pm(parameters, a)) for factor in factors]


# EQUATIONS

def test_small_signal_gain_and_saturation_follow_the_equations():
    a = np.array([1e-4, 10.0])
    out = model.am_am(KNOWN, a)
    assert out[0] == pytest.approx(13.0 * 1e-4, rel=1e-6)
    # far past saturation the Rapp factor leaves A_sat times the cubic factor
    assert out[1] == pytest.approx(1.4 * (1 - 12.0 * 100), rel=1e-3)
    assert model.gain_at(KNOWN, 1.26) == pytest.approx(13.36)
    assert model.saturation_at(KNOWN, 1.14) == pytest.approx(1.28)


def test_am_pm_has_its_limit():
    assert model.am_pm(KNOWN, 0.01) == pytest.approx(6.0 * 1e-4 / (1 + 40 * 1e-4))
    assert model.am_pm(KNOWN, 100.0) == pytest.approx(6.0 / 40, rel=1e-4)


def test_amplifier_keeps_the_input_phase_and_adds_am_pm():
    x = np.array([0.05 * np.exp(0.3j), 0.0])
    y = model.amplifier(KNOWN)(x)
    assert abs(y[0]) == pytest.approx(model.am_am(KNOWN, 0.05))
    assert np.angle(y[0]) == pytest.approx(0.3 + model.am_pm(KNOWN, 0.05))
    assert y[1] == 0


def test_p1db_of_a_pure_rapp_curve():
    # with k3 = 0 the gain is 1 dB down where (gA/A_sat)^(2p) = 10^(2p/20) - 1
    rapp = model.Parameters(1.2, 10.0, 0.0, 1.0, 0.0, 2.0, 0.0, 0.0, 0.0)
    a, pout = model.p1db(rapp)
    x = (10 ** (4 / 20) - 1) ** (1 / 4)
    assert a == pytest.approx(x / 10.0, rel=1e-6)
    assert pout == pytest.approx(model.power_dbm(x * 10 ** (-1 / 20)), abs=1e-6)


def test_model_fold_is_found():
    # A_sat far away leaves the cubic, whose output a(1 - k a^2) peaks at a = 1/sqrt(3k)
    cubic = model.Parameters(1.2, 1.0, 0.0, 1e3, 0.0, 2.0, -3.0, 0.0, 0.0)
    assert model.valid_up_to(cubic) == pytest.approx(1 / 3, rel=0.01)


# FIT

def test_known_rapp_curve_is_fitted_back():
    fitted = model.fit(known_sweeps(), 1.2)
    dense = np.geomspace(model.amplitude(-55), model.amplitude(LEVELS[-1]), 400)
    for vdd in (1.14, 1.2, 1.26):
        miss = 20 * np.log10(model.am_am(fitted, dense, vdd) / model.am_am(KNOWN, dense, vdd))
        assert np.max(np.abs(miss)) < 0.1
    assert fitted.gain == pytest.approx(13.0, rel=2e-3)
    assert fitted.gain_per_volt == pytest.approx(6.0, rel=0.02)
    assert fitted.smoothness == pytest.approx(1.5, rel=0.05)
    assert fitted.alpha_rad_per_v2 == pytest.approx(6.0, rel=0.01)
    assert fitted.beta_per_v2 == pytest.approx(40.0, rel=0.02)


def test_supply_slope_sign_is_kept():
    falling = model.Parameters(1.2, 13.0, -6.0, 1.4, -2.0, 1.5, -12.0, 6.0, 40.0)
    fitted = model.fit(known_sweeps(falling), 1.2)
    assert fitted.gain_per_volt == pytest.approx(-6.0, rel=0.02)
    assert fitted.saturation_per_volt < 0


def test_sweep_order_does_not_matter():
    sweeps = known_sweeps()
    one = model.fit(sweeps, 1.2)
    other = model.fit(sweeps[::-1], 1.2)
    assert other.saturation_v == pytest.approx(one.saturation_v, rel=1e-6)


def test_garbled_sweeps_fail():
    good = known_sweeps()
    nan = [model.Sweep(s.vdd, s.amplitude_in, s.amplitude_out.copy(), s.phase) for s in good]
    nan[1].amplitude_out[5] = np.nan
    with pytest.raises(model.FitError):
        model.fit(nan, 1.2)
    short = [model.Sweep(s.vdd, s.amplitude_in[:-1], s.amplitude_out, s.phase) for s in good]
    with pytest.raises(model.FitError):
        model.fit(short, 1.2)
    falling = [model.Sweep(s.vdd, s.amplitude_in[::-1], s.amplitude_out, s.phase) for s in good]
    with pytest.raises(model.FitError):
        model.fit(falling, 1.2)
    with pytest.raises(model.FitError):
        model.fit(good[1:], 1.2)
    with pytest.raises(model.FitError):
        model.fit([], 1.2)


def test_a_sweep_that_never_compresses_fails():
    with pytest.raises(model.FitError, match="never compresses"):
        model.fit(known_sweeps(levels=model_bench.LEVELS_DBM[:6]), 1.2)


def test_a_curve_the_model_cannot_follow_fails():
    sweeps = known_sweeps()
    for sweep in sweeps:
        sweep.amplitude_out = sweep.amplitude_out * np.where(np.arange(sweep.amplitude_out.size) % 2 * (np.arange(sweep.amplitude_out.size) > 2), 1.3, 1.0)
    with pytest.raises(model.FitError, match="misses a level"):
        model.fit(sweeps, 1.2)


# BENCH MEASUREMENT

def synthetic_plot(delay_deg=30.0, gain=5.0):
    steps = [(pin, 1e-9) for pin in (-55.0, -45.0, -35.0)]
    corners, levels = compress.staircase(steps)
    time = np.linspace(0, levels[-1].end, int(levels[-1].end * FREQUENCY * 64) + 1)
    envelope = np.interp(time, *zip(*corners))
    # the output lags the source by delay_deg and grows by 2 degrees a level of AM-PM
    step = np.searchsorted([level.end for level in levels], time, side="left").clip(0, 2)
    lag = np.radians(delay_deg + 2.0 * step)
    columns = {
        "time": time,
        "v(rfout)": gain / 2 * envelope * np.sin(2 * np.pi * FREQUENCY * time - lag),
        "v(src)": envelope * np.sin(2 * np.pi * FREQUENCY * time),
    }
    plot = rawfile.Plot("test", "Transient Analysis", False, list(columns), np.column_stack(list(columns.values())))
    return plot, levels


def test_measure_reads_amplitude_and_phase_against_the_source():
    plot, levels = synthetic_plot()
    out, phase = model_bench.measure(plot, levels)
    assert out == pytest.approx(2.5 * compress.emf_peak([-55.0, -45.0, -35.0]), rel=1e-3)
    assert np.degrees(phase) == pytest.approx([-30.0, -32.0, -34.0], abs=0.05)


def test_judge_on_known_sweeps():
    figures, parameters, qam = model_bench.judge(known_sweeps(), 1.2)
    assert figures["p1db_error_db"] < 0.05
    assert figures["evm_db"] == pytest.approx(qam.evm_db)
    assert qam.output_dbm == pytest.approx(figures["op1db_transistors_dbm"] - 6.0, abs=0.01)
    tones = modulation.two_tone(model.amplifier(KNOWN), figures["pin_p1db_dbm"] - 20)
    assert figures["oip3_dbm"] == pytest.approx(tones.oip3_dbm, abs=0.2)


def test_judge_fails_on_a_sweep_without_flat_reference():
    sweeps = known_sweeps()
    sweeps[2].amplitude_out = sweeps[2].amplitude_out.copy()
    sweeps[2].amplitude_out[1] *= 1.01
    with pytest.raises(compress.CompressionError):
        model_bench.judge(sweeps, 1.2)


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        model_bench.run([], 64)


def test_amplitudes_are_peak_volts_across_50_ohm():
    assert model.amplitude(10.0) == pytest.approx(1.0)
    assert model.power_dbm(1.0) == pytest.approx(10.0)
    assert model.power_dbm(model.amplitude(-23.7)) == pytest.approx(-23.7)


def test_model_refuses_inputs_past_its_fitted_range():
    fitted = model.fit(known_sweeps(), 1.2)
    assert fitted.input_limit_v == pytest.approx(model.fit_top(known_sweeps()[0]))
    amplifier = model.amplifier(fitted)
    amplifier(np.array([0.9 * fitted.input_limit_v]))
    with pytest.raises(model.FitError, match="past the highest fitted level"):
        amplifier(np.array([1.1 * fitted.input_limit_v]))


def test_judge_finds_the_nominal_sweep_by_supply():
    sweeps = known_sweeps()
    one, _, _ = model_bench.judge(sweeps, 1.2)
    other, _, _ = model_bench.judge([sweeps[1], sweeps[0], sweeps[2]], 1.2)
    assert other["op1db_transistors_dbm"] == pytest.approx(one["op1db_transistors_dbm"])
    assert other["evm_db"] == pytest.approx(one["evm_db"], abs=1e-6)


def test_judge_reads_a_known_absolute_p1db():
    # the known curve's own 1 dB point, in dBm at the 50 ohm load
    _, expected = model.p1db(KNOWN)
    figures, _, _ = model_bench.judge(known_sweeps(), 1.2)
    assert figures["op1db_model_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["op1db_transistors_dbm"] == pytest.approx(expected, abs=0.1)
