import numpy as np
import pytest

from ricker_tx import compress, compress_bench, rawfile
from ricker_tx.compress import FREQUENCY, LONG_HOLD, SHORT_HOLD
from ricker_tx.compress_bench import BenchError

HARNESS_LINES = [
    "vsup sup 0 {vdd}",
    "lbond sup bond 0.5n",
    "rbond bond vcc 0.2",
    "iref iref 0 dc 100u",
    "rref iref 0 1meg",
    "ven enable 0 1.2",
    "ren enable en 1k",
    "rsrc src rfin 50",
    "rload rfout 0 50",
    "xdut rfin rfout vcc iref en 0 det ref ricker_tx",
    "cadc_det det 0 1p",
    "radc_det det 0 1meg",
    "cadc_ref ref 0 1p",
    "radc_ref ref 0 1meg",
]


# DECK

def test_deck_holds_the_shared_harness_and_includes_in_order(tmp_path):
    corners, levels = compress.staircase([(-35.0, SHORT_HOLD), (-20.0, LONG_HOLD)])
    text = compress_bench.deck(tmp_path / "h.spice", tmp_path / "n.spice",
                               [tmp_path / "ricker_tx.spice"],
                               corners, levels[-1].end, 1 / FREQUENCY / 64, "run.raw",
                               compress_bench.SAVED)
    lines = text.splitlines()
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == [str(tmp_path / name) for name in ("h.spice", "n.spice", "ricker_tx.spice")]
    for line in HARNESS_LINES:
        assert line in lines
    assert "bdrive src 0 v = v(env) * sin(2*pi*61.5e9*time)" in lines
    assert "set num_threads=1" in lines
    assert "set filetype=binary" in lines
    tran = next(line for line in lines if line.startswith("tran ")).split()
    assert float(tran[4]) == pytest.approx(1 / 61.5e9 / 64, rel=1e-5)
    assert float(tran[2]) == pytest.approx(levels[-1].end)
    pwl = [line for line in lines if line.startswith("+ ") and len(line.split()) == 3]
    assert float(pwl[1].split()[2]) == pytest.approx(compress.emf_peak(-35.0), rel=1e-6)
    assert float(pwl[-1].split()[2]) == pytest.approx(compress.emf_peak(-20.0), rel=1e-6)


def test_final_steps_hold_the_bracket_long():
    steps = compress_bench.final_steps(-18.0)
    assert [pin for pin, _ in steps] == [-55, -45, -35, -33, -31, -29, -27, -25, -23, -21, -19, -18.5, -17.5]
    assert [hold for _, hold in steps][-2:] == [LONG_HOLD, LONG_HOLD]
    assert set(hold for _, hold in steps[:-2]) == {SHORT_HOLD}
    again = compress_bench.final_steps(-18.0, 0.25, grid=False)
    assert again == [(-55.0, SHORT_HOLD), (-45.0, SHORT_HOLD), (-18.25, LONG_HOLD), (-17.75, LONG_HOLD)]


def test_final_steps_near_the_reference_fail():
    with pytest.raises(BenchError):
        compress_bench.final_steps(-34.5)


# MEASUREMENT ON A KNOWN WAVEFORM

def synthetic_plot(steps, gain_db=15.0, saturation=0.6):
    """A soft limiter behind a matched input, fed from the staircase, with a fixed 10 mA supply."""
    corners, levels = compress.staircase(steps)
    time = np.linspace(0, levels[-1].end, int(levels[-1].end * FREQUENCY * 64) + 1)
    envelope = np.interp(time, *zip(*corners))
    carrier = np.sin(2 * np.pi * FREQUENCY * time)
    gain = 10 ** (gain_db / 20) / 2
    output = gain * envelope / (1 + (gain * envelope / saturation) ** 4) ** 0.25
    columns = {
        "time": time,
        "v(rfout)": output * carrier,
        "v(rfin)": envelope * carrier / 2,
        "v(src)": envelope * carrier,
        "v(sup)": np.full(time.size, 1.2),
        "i(vsup)": np.full(time.size, -10e-3),
        "v(xdut.core_out_c)": 1.2 + 2 * output * carrier,
        "v(xdut.core_drv_c)": 1.2 + 0.5 * output * carrier,
        "v(xdut.core_drv_b)": 0.85 + envelope * carrier / 2,
        compress_bench.ARRAY_CURRENT: -30e-3 + 4 * output / 50 * carrier,
        compress_bench.ARRAY_BASE: 0.85 - 0.01 * (output / saturation) ** 2 + envelope * carrier,
        "v(det)": 0.05 + 0.1 * output + 0.01 * carrier,
        "v(ref)": np.full(time.size, 0.05),
    }
    plot = rawfile.Plot("test", "Transient Analysis", False, list(columns), np.column_stack(list(columns.values())))
    return plot, levels


def test_measure_on_a_known_limiter():
    steps = [(pin, 1.0e-9) for pin in compress.grid_levels(-5.0)]
    plot, levels = synthetic_plot(steps)
    sweep = compress_bench.measure(plot, levels)
    small = sweep.pout_dbm[0] - sweep.pin_dbm[0]
    assert small == pytest.approx(15.0, abs=0.01)
    assert sweep.extra["pdc"] == pytest.approx(12e-3)
    assert sweep.extra["pin_delivered"] == pytest.approx(1e-3 * 10 ** (sweep.pin_dbm / 10), rel=1e-3)
    output = 10 ** ((sweep.pout_dbm - 10) / 20)
    assert sweep.extra["vc_peak"] == pytest.approx(1.2 + 2 * output, abs=2e-3)
    assert sweep.extra["drv_c"] == pytest.approx(0.5 * output, rel=1e-3)
    assert sweep.extra["vc_drv_trough"] == pytest.approx(1.2 - 0.5 * output, abs=1e-3)
    assert sweep.extra["array_dc"] == pytest.approx(30e-3, rel=1e-6)
    assert sweep.extra["array_base_dc"] == pytest.approx(0.85 - 0.01 * (output / 0.6) ** 2, abs=5e-5)
    assert sweep.extra["array_fundamental"] == pytest.approx(4 * output / 50, rel=1e-3)
    assert sweep.extra["detector"] == pytest.approx(0.1 * output, rel=2e-3)
    # 2 V and 4/50 A a volt of output against 1/100 W: eight times the load power
    loss = 10 * np.log10(sweep.extra["array_power"] / (output ** 2 / 100))
    assert loss == pytest.approx(10 * np.log10(8), abs=0.01)


def test_unsettled_output_fails_the_measurement():
    plot, levels = synthetic_plot([(-35.0, 1.0e-9), (-30.0, 1.0e-9)])
    output = plot.variables.index("v(rfout)")
    time = plot.scale
    plot.data[:, output] *= 1 + 0.3 * np.exp(-(time - levels[1].start) / compress.TAU) * (time > levels[1].start)
    with pytest.raises(compress.UnsettledError):
        compress_bench.measure(plot, levels)


# DETECTOR ERROR

def _reading_dbm(curve, reading):
    return 20 * np.log10(reading / 0.1)


def test_detector_error_takes_the_worst_level_between_0_dbm_and_p1db(monkeypatch):
    monkeypatch.setattr(compress_bench.detector, "read_power", _reading_dbm)
    pin = [-35.0, -25.0, -20.0, -18.0, -17.5]
    pout = [-12.0, -2.0, 2.0, 4.0, 4.2]
    # read as -2.0 (not judged), +0.3 dB at 2 dBm, -0.6 dB at 4 dBm, +2 dB beyond P1dB (not judged)
    readings = [0.1 * 10 ** (value / 20) for value in (-2.0, 2.3, 3.4, 6.2)]
    readings.insert(0, 1.0)
    error, level, count = compress_bench.detector_error(pin, pout, readings, -18.0, None)
    assert (error, level, count) == (pytest.approx(-0.6), 4.0, 2)
    error, level, count = compress_bench.detector_error(pin[::-1], pout[::-1], readings[::-1], -18.0, None)
    assert (error, level, count) == (pytest.approx(-0.6), 4.0, 2)


def test_detector_error_with_no_level_in_range_fails(monkeypatch):
    monkeypatch.setattr(compress_bench.detector, "read_power", _reading_dbm)
    with pytest.raises(BenchError):
        compress_bench.detector_error([-30.0, -20.0], [-5.0, -1.0], [0.05, 0.08], -20.0, None)


# RUNNING NGSPICE

def test_simulate_reads_a_good_run(tmp_path):
    text = "\n".join(["* rc", "v1 a 0 pwl(0 0 1n 1)", "r1 a b 1k", "c1 b 0 1p", ".control",
                      "set num_threads=1", "set filetype=binary", "save v(b)",
                      "tran 10p 2n", "write good.raw", "quit", ".endc", ".end", ""])
    plot, seconds = compress_bench.simulate(tmp_path, "good", text, 2e-9)
    assert plot["v(b)"][-1] == pytest.approx(1 - (1 - np.exp(-1)) * np.exp(-1), abs=0.01)
    assert seconds >= 0


def test_simulate_fails_on_an_unknown_subcircuit(tmp_path):
    text = "\n".join(["* broken", "v1 a 0 1", "x1 a 0 nosuchcell", ".control", "set filetype=binary",
                      "tran 10p 1n", "write bad.raw", "quit", ".endc", ".end", ""])
    with pytest.raises(BenchError):
        compress_bench.simulate(tmp_path, "bad", text, 1e-9)


def test_simulate_fails_on_a_short_run(tmp_path):
    text = "\n".join(["* short", "v1 a 0 1", "r1 a 0 1k", ".control", "set filetype=binary",
                      "tran 10p 1n", "write short.raw", "quit", ".endc", ".end", ""])
    with pytest.raises(BenchError, match="before"):
        compress_bench.simulate(tmp_path, "short", text, 2e-9)


def test_simulate_fails_without_a_raw_file(tmp_path):
    text = "\n".join(["* no output", "v1 a 0 1", "r1 a 0 1k", ".control", "tran 10p 1n", "quit",
                      ".endc", ".end", ""])
    with pytest.raises(BenchError, match="no such raw file"):
        compress_bench.simulate(tmp_path, "none", text, 1e-9)


def test_main_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert compress_bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_main_with_missing_circuit_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    assert compress_bench.main(["--circuit", str(tmp_path / "nokit_top.spice")]) == 1
    assert "no such circuit file" in capsys.readouterr().err


# WHOLE FLOW ON A FAKE SIMULATOR

def fake_simulator(saturation_of, runs):
    """Stand-in for ngspice: a memoryless limiter driven by the deck's own PWL staircase."""

    def simulate(folder, name, text, stop):
        runs.append(name)
        corners = [tuple(map(float, line.split()[1:])) for line in text.splitlines()
                   if line.startswith("+ ") and len(line.split()) == 3]
        time = np.linspace(0, stop, int(stop * FREQUENCY * 64) + 1)
        envelope = np.interp(time, *zip(*corners))
        carrier = np.sin(2 * np.pi * FREQUENCY * time)
        gain, saturation = 10 ** (15 / 20) / 2, saturation_of(name)
        output = gain * envelope / (1 + (gain * envelope / saturation) ** 4) ** 0.25
        columns = {"time": time, "v(rfout)": output * carrier, "v(rfin)": envelope * carrier / 2,
                   "v(src)": envelope * carrier, "v(sup)": np.full(time.size, 1.2),
                   "i(vsup)": np.full(time.size, -10e-3), "v(xdut.core_out_c)": 1.2 + 2 * output * carrier,
                   "v(xdut.core_drv_c)": 1.2 + 0.5 * output * carrier,
                   "v(xdut.core_drv_b)": 0.85 + envelope * carrier / 2,
                   compress_bench.ARRAY_CURRENT: -30e-3 + 4 * output / 50 * carrier,
                   compress_bench.ARRAY_BASE: 0.85 - 0.01 * (output / saturation) ** 2 + envelope * carrier,
                   "v(det)": 0.05 + 0.1 * output, "v(ref)": np.full(time.size, 0.05)}
        data = np.column_stack(list(columns.values()))
        return rawfile.Plot("fake", "Transient Analysis", False, list(columns), data), 0.0

    return simulate


def limiter_p1db(saturation):
    """Output P1dB in dBm of the fake limiter (Rapp, smoothness 2, 15 dB) on 50 ohm."""
    x = (10 ** 0.2 - 1) ** 0.25
    return 10 * np.log10((x * saturation / 10 ** (1 / 20)) ** 2 / 100 / 1e-3)


@pytest.fixture
def bench_environment(monkeypatch, tmp_path):
    # The fake detector reads a tenth of the output's peak, so 20 log10(reading) + 30 dBm is exact.
    monkeypatch.setattr(compress_bench.detector, "read_curve", lambda path: None)
    monkeypatch.setattr(compress_bench.detector, "read_power", lambda curve, reading: 20 * np.log10(reading) + 30)
    monkeypatch.setattr(compress_bench, "DETECTOR_FLOOR_DBM", -10.0)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    top = tmp_path / "top.spice"
    top.write_text(".subckt ricker_tx rfin rfout vcc iref en vss\n"
                   "xwire_out_c core_out_c out_c ind_q15 l=18p\n.ends ricker_tx\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    return ["--circuit", str(top)]


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.strip().splitlines()}


def test_flow_finds_the_limiter_p1db(monkeypatch, capsys, bench_environment):
    runs = []
    monkeypatch.setattr(compress_bench, "simulate", fake_simulator(lambda name: 0.5, runs))
    assert compress_bench.main(bench_environment) == 0
    figures = printed(capsys.readouterr().out)
    assert runs == ["search", "final1"]
    assert figures["op1db_dbm"] == pytest.approx(limiter_p1db(0.5), abs=0.02)
    assert figures["gain_ss_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["pae_pct"] > 0
    # the base's DC level falls by 10 mV times the square of the output over the saturation
    output = 10 ** ((figures["op1db_dbm"] - 10) / 20)
    assert figures["bias_sag_mv"] == pytest.approx(10 * (output / 0.5) ** 2, rel=0.02)
    assert figures["det_error_db"] < 0.02


def test_flow_recentres_when_the_search_is_off(monkeypatch, capsys, bench_environment):
    runs = []
    saturation = lambda name: 0.5 * 10 ** (0.9 / 20) if name == "search" else 0.5
    monkeypatch.setattr(compress_bench, "simulate", fake_simulator(saturation, runs))
    assert compress_bench.main(bench_environment) == 0
    figures = printed(capsys.readouterr().out)
    assert runs == ["search", "final1", "final2"]
    assert figures["op1db_dbm"] == pytest.approx(limiter_p1db(0.5), abs=0.02)


def test_flow_without_compression_fails(monkeypatch, capsys, bench_environment):
    runs = []
    monkeypatch.setattr(compress_bench, "simulate", fake_simulator(lambda name: 1e3, runs))
    assert compress_bench.main(bench_environment) == 1
    assert "never 1 dB" in capsys.readouterr().err
    assert runs == ["search"]

