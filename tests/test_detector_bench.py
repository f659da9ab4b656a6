from pathlib import Path

import numpy as np
import pytest

from ricker_tx import detector_bench
from ricker_tx.compress_bench import BenchError

TOP = """.subckt ricker_tx rfin rfout vcc iref en vss det ref
xmatch_out out_c rfout vcc vss pa_match_out
xwire_det rfout det_rf ind_q15 l=12p
xcwire_det det_rf vss cparasitic c=3f
xdetector det_rf det ref en vcc vss pa_detector
.ends ricker_tx
"""


# TOP-LEVEL COPY

def test_untapped_takes_out_the_detector_and_its_feed_only():
    lines = detector_bench.untapped(TOP).splitlines()
    assert lines == [".subckt ricker_tx rfin rfout vcc iref en vss det ref",
                     "xmatch_out out_c rfout vcc vss pa_match_out", ".ends ricker_tx"]


def test_untapped_without_a_detector_fails():
    with pytest.raises(BenchError):
        detector_bench.untapped(TOP.replace("xdetector", "xother"))


# SETTLING

def exponential(start, initial, final, tau, end=30e-9, step=0.05e-9):
    time = np.arange(0, end, step)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("initial, final", [(10.0, 0.0), (0.0, 10.0)])
def test_settling_time_of_a_known_exponential(initial, final):
    # 10 dB away, within 0.5 dB after tau * ln(20)
    time, power = exponential(5e-9, initial, final, 2e-9)
    settle, value = detector_bench.settling_time(time, power, 5e-9, 30e-9)
    assert settle == pytest.approx(2e-9 * np.log(20), abs=0.06e-9)
    assert value == pytest.approx(final, abs=1e-3)


def test_settling_time_of_a_slower_trace_is_longer():
    time, fast = exponential(5e-9, 10.0, 0.0, 1e-9)
    _, slow = exponential(5e-9, 10.0, 0.0, 3e-9)
    assert detector_bench.settling_time(time, slow, 5e-9, 30e-9)[0] == pytest.approx(
        3 * detector_bench.settling_time(time, fast, 5e-9, 30e-9)[0], rel=0.05)


def test_a_trace_that_has_not_settled_fails():
    time, power = exponential(5e-9, 10.0, 0.0, 20e-9)
    with pytest.raises(BenchError):
        detector_bench.settling_time(time, power, 5e-9, 30e-9)


def test_settling_time_without_samples_fails():
    time, power = exponential(5e-9, 10.0, 0.0, 1e-9)
    with pytest.raises(BenchError):
        detector_bench.settling_time(time, power, 40e-9, 50e-9)


def test_sliding_average_of_a_ramp_lags_by_half_the_window():
    time = np.linspace(0, 10e-9, 10001)
    grid, mean = detector_bench.sliding_average(time, 1e9 * time, 1e-9)
    assert mean == pytest.approx(1e9 * (grid - 0.5e-9), abs=1e-6)
    assert grid[0] == pytest.approx(1e-9)


# LOADING

CELLS = """.subckt pa_match_out c rf vcc vss
xlseries c mid ind_q15 l=50.6p                       ; series arm
xcshunt mid vss cap_cmim w=7.23u l=7.23u             ; 80 fF shunt arm
xcblock mid rf cap_cmim w=20.38u l=20.38u
.ends pa_match_out
.subckt other a b
xcshunt a b cap_cmim w=1u l=1u
.ends other
"""


def test_untapped_match_gives_the_match_its_sizes_without_the_tap():
    lines = detector_bench.untapped_match(CELLS).splitlines()
    assert lines[1] == "xlseries c mid ind_q15 l=49p"
    assert lines[2] == "xcshunt mid vss cap_cmim w=8.21u l=8.21u"
    assert lines[3] == "xcblock mid rf cap_cmim w=18.65u l=18.65u"
    assert lines[6] == "xcshunt a b cap_cmim w=1u l=1u"


def test_untapped_match_without_an_element_fails():
    with pytest.raises(BenchError, match="xcblock"):
        detector_bench.untapped_match(CELLS.replace("xcblock", "xcother"))


def test_loading_compares_against_the_amplifier_without_the_detector(tmp_path, monkeypatch):
    top = tmp_path / "ricker_tx.spice"
    top.write_text(TOP)
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    calls = []

    def fake_run(circuits, divisor, work=None, tapped=True, netlist=None):
        match = Path(netlist or cells).read_text().splitlines()[1]
        calls.append((work, tapped, "xdetector" in circuits[0].read_text(), match.split(";")[0].split()[-1]))
        return {"op1db_dbm": 7.50 if tapped else 7.56}

    monkeypatch.setattr(detector_bench.compress_bench, "run", fake_run)
    figures = detector_bench.loading(tmp_path, None, cells, [top], 64)
    assert calls == [("tapped", True, True, "l=50.6p"), ("untapped", False, False, "l=49p")]
    assert figures["det_loading_db"] == pytest.approx(0.06)
