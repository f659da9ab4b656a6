from pathlib import Path

import numpy as np
import pytest

from raw_writer import write
from ricker_tx import detector
from ricker_tx.detector import DetectorError

ROOT = Path(__file__).resolve().parent.parent
GAIN = 0.4  # V of det - ref a volt of port amplitude
OFFSET = 0.2e-3  # V of det - ref with no drive
CURRENT = 60e-6
STEP = 0.5e-12
NAMES = ["time", "v(det)", "v(ref)", "v(rf)", "v(env)", "i(vsup)"]


@pytest.fixture
def short_plan(monkeypatch):
    """The plan's levels with shorter holds, so that the synthetic runs stay small."""
    monkeypatch.setattr(detector, "HOLD", 2.5e-9)
    return detector.plan()


def staircase(levels, loading_db=0.0, law=None, drift=0.0, end=None):
    """Waveforms of a detector that reads law(port amplitude) exactly at each level."""
    law = (lambda amplitude: GAIN * amplitude) if law is None else law
    end = levels[-1].end if end is None else end
    time = np.arange(0.0, end + STEP / 2, STEP)
    envelope = np.zeros_like(time)
    reading = np.full_like(time, OFFSET)
    for level in levels[1:]:
        inside = (time > level.start) & (time <= level.end)
        envelope[inside] = level.emf
        amplitude = detector.port_peak(level.power_dbm + loading_db)
        reading[inside] = OFFSET + law(amplitude) + drift * (time[inside] - level.start)
    port_amplitude = envelope / 2 * 10 ** (loading_db / 20)
    port = port_amplitude * np.sin(2 * np.pi * detector.FREQUENCY * time)
    ref = np.full_like(time, 0.35)
    supply = np.full_like(time, -CURRENT)
    return [time, ref + reading, ref, port, envelope, supply]


def write_raw(folder, columns):
    write(folder / detector.RAW, NAMES, columns)


# LEVEL PLAN AND DECK

def test_committed_deck_follows_the_plan():
    assert (ROOT / detector.DECK).read_text() == detector.deck_text()


def test_plan_starts_quiet_and_spans_the_range():
    levels = detector.plan()
    assert levels[0].power_dbm is None and levels[0].emf == 0
    powers = [level.power_dbm for level in levels[1:]]
    assert powers[0] < 0 and powers[-1] > 14
    assert all(float(power) in powers for power in range(0, 15))
    assert all(b.start == pytest.approx(a.end) for a, b in zip(levels, levels[1:]))


def test_emf_gives_the_port_voltage_of_the_level_into_50_ohm():
    assert detector.port_peak(0.0) == pytest.approx(0.316228, rel=1e-5)
    assert detector.emf_peak(14.0) == pytest.approx(2 * np.sqrt(2 * 50 * 10**1.4 * 1e-3), rel=1e-9)


# FIGURES OF A KNOWN STAIRCASE

def test_known_staircase_gives_known_figures(tmp_path, short_plan):
    write_raw(tmp_path, staircase(short_plan))
    values = detector.run_range(tmp_path)
    assert values["det_0dbm_mv"] == pytest.approx(1e3 * (OFFSET + GAIN * 0.316228), rel=1e-4)
    assert values["det_14dbm_mv"] == pytest.approx(1e3 * (OFFSET + GAIN * detector.port_peak(14.0)), rel=1e-4)
    least = 1e3 * GAIN * (detector.port_peak(1.0) - detector.port_peak(0.0))
    assert values["det_step_min_mv"] == pytest.approx(least, rel=1e-4)
    assert values["det_current_ua"] == pytest.approx(CURRENT * 1e6, rel=1e-6)

    lines = (tmp_path / detector.RANGE_CSV).read_text().splitlines()
    assert lines[0].startswith("#") and lines[1] == "level_dbm,port_dbm,det_ref_v"
    first = [float(field) for field in lines[2].split(",")]
    lowest = detector.LEVELS_DBM[0]
    assert first == pytest.approx([lowest, lowest, OFFSET + GAIN * detector.port_peak(lowest)], abs=1e-4)
    assert len(lines) == 2 + len(short_plan) - 1


def test_loaded_port_is_read_from_the_port_voltage(tmp_path, short_plan):
    write_raw(tmp_path, staircase(short_plan, loading_db=-0.25))
    values = detector.run_range(tmp_path)
    assert values["det_0dbm_mv"] == pytest.approx(1e3 * (OFFSET + GAIN * 0.316228), rel=1e-4)
    level, port = np.loadtxt(tmp_path / detector.RANGE_CSV, delimiter=",", skiprows=2)[:, :2].T
    assert port[level == 0.0] == pytest.approx(-0.25, abs=1e-4)


def test_falling_step_is_reported_not_hidden(tmp_path, short_plan):
    def law(amplitude):
        return GAIN * amplitude if amplitude < 1.0 else GAIN * 0.9

    write_raw(tmp_path, staircase(short_plan, law=law))
    assert detector.run_range(tmp_path)["det_step_min_mv"] < 0


# FAILURES OF THE RUN

def test_level_that_does_not_settle_fails(tmp_path, short_plan):
    write_raw(tmp_path, staircase(short_plan, drift=2e6))
    with pytest.raises(DetectorError, match="not settled"):
        detector.run_range(tmp_path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(DetectorError, match="no such raw file"):
        detector.run_range(tmp_path)
    assert detector.main(["range", str(tmp_path)]) == 1


def test_missing_vector_fails(tmp_path, short_plan):
    columns = staircase(short_plan)
    write(tmp_path / detector.RAW, NAMES[:-1], columns[:-1])
    with pytest.raises(DetectorError, match="i\\(vsup\\)"):
        detector.run_range(tmp_path)


def test_truncated_raw_file_fails(tmp_path, short_plan):
    write_raw(tmp_path, staircase(short_plan))
    raw = tmp_path / detector.RAW
    raw.write_bytes(raw.read_bytes()[:-4096])
    with pytest.raises(DetectorError, match="truncated"):
        detector.run_range(tmp_path)
    assert detector.main(["range", str(tmp_path)]) == 1


def test_run_that_stops_early_fails(tmp_path, short_plan):
    write_raw(tmp_path, staircase(short_plan, end=short_plan[-2].end))
    with pytest.raises(DetectorError, match="before the plan"):
        detector.run_range(tmp_path)


def test_deck_off_the_plan_fails(tmp_path, short_plan):
    columns = staircase(short_plan)
    columns[4] = columns[4] * 1.01
    write_raw(tmp_path, columns)
    with pytest.raises(DetectorError, match="does not follow the plan"):
        detector.run_range(tmp_path)


# NOMINAL CURVE

def linear_curve():
    power = np.arange(-4.0, 15.0, 1.0)
    return detector.make_curve(power, GAIN * np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10)))


def test_read_power_on_a_known_curve():
    curve = linear_curve()
    for power in (-3.5, 0.0, 4.25, 7.5, 12.8):
        reading = GAIN * detector.port_peak(power)
        assert detector.read_power(curve, reading) == pytest.approx(power, abs=0.01)
    readings = GAIN * np.array([detector.port_peak(2.5), detector.port_peak(9.5)])
    assert detector.read_power(curve, readings) == pytest.approx([2.5, 9.5], abs=0.01)


def test_read_power_follows_a_square_law_curve():
    power = np.arange(-10.0, 5.0, 2.0)
    curve = detector.make_curve(power, 1e-3 * 10 ** (power / 10))
    assert detector.read_power(curve, 1e-3 * 10 ** 0.05) == pytest.approx(0.5, abs=0.01)


def test_reading_off_the_curve_fails():
    curve = linear_curve()
    with pytest.raises(DetectorError, match="off the curve"):
        detector.read_power(curve, 0.5 * curve.reading_v[0])
    with pytest.raises(DetectorError, match="off the curve"):
        detector.read_power(curve, [curve.reading_v[3], 1.01 * curve.reading_v[-1]])


def write_curve_file(path, rows, header="port_dbm,det_ref_v"):
    path.write_text("# test curve\n" + header + "\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_curve_file_reads_back(tmp_path):
    path = write_curve_file(tmp_path / "curve.csv", ["0.0,0.05", "1.0,0.06", "2.0,0.07"])
    curve = detector.read_curve(path)
    assert list(curve.power_dbm) == [0.0, 1.0, 2.0]
    assert list(curve.reading_v) == [0.05, 0.06, 0.07]


@pytest.mark.parametrize("rows, header, message", [
    (["0.0,0.05", "1.0,zero", "2.0,0.07"], "port_dbm,det_ref_v", "not a number"),
    (["0.0,0.05", "1.0", "2.0,0.07"], "port_dbm,det_ref_v", "fields"),
    (["0.0,0.05", "1.0,0.06", "2.0,0.07"], "power,reading", "no column"),
    (["0.0,0.05", "1.0,0.06"], "port_dbm,det_ref_v", "three or more"),
    (["0.0,0.05", "1.0,nan", "2.0,0.07"], "port_dbm,det_ref_v", "NaN"),
])
def test_garbled_curve_fails(tmp_path, rows, header, message):
    path = write_curve_file(tmp_path / "curve.csv", rows, header)
    with pytest.raises(DetectorError, match=message):
        detector.read_curve(path)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(DetectorError, match="cannot read"):
        detector.read_curve(tmp_path / "none.csv")


@pytest.mark.parametrize("rows", [
    ["0.0,0.05", "1.0,0.06", "1.0,0.07"],
    ["0.0,0.05", "1.0,0.06", "2.0,0.055"],
    ["0.0,0.05", "2.0,0.06", "1.0,0.07"],
])
def test_curve_that_does_not_rise_fails(tmp_path, rows):
    path = write_curve_file(tmp_path / "curve.csv", rows)
    with pytest.raises(DetectorError, match="not strictly rising"):
        detector.read_curve(path)


def run_folder(root, corner="typ", head="* pa_detector"):
    folder = root / "spec" / "range" / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* The cells of bench range\n{head}\n.subckt pa_detector\n")
    write_curve_file(folder / detector.RANGE_CSV, ["-4.0,-4.2,0.02", "0.0,-0.2,0.05", "4.0,3.8,0.09"],
                     "level_dbm,port_dbm,det_ref_v")
    return root


def test_curve_command_writes_the_typ_run_with_its_source(tmp_path):
    out = tmp_path / "curve.csv"
    assert detector.main(["curve", str(run_folder(tmp_path / "run")), str(out)]) == 0
    text = out.read_text()
    assert "make detector_curve SCHEMATIC=1" in text and ", schematic." in text
    curve = detector.read_curve(out)
    assert list(curve.power_dbm) == [-4.2, -0.2, 3.8]


def test_curve_from_an_extracted_run_says_so(tmp_path):
    out = tmp_path / "curve.csv"
    detector.write_curve(run_folder(tmp_path / "run", head="* pa_detector, extracted by Magic"), out)
    assert ", extracted layout." in out.read_text()


def test_curve_from_another_corner_fails(tmp_path):
    with pytest.raises(DetectorError, match="typ corner only"):
        detector.write_curve(run_folder(tmp_path / "run", corner="slow_hot"), tmp_path / "curve.csv")


def test_committed_curve_is_readable():
    curve = detector.read_curve(detector.CURVE)
    assert curve.power_dbm[0] <= 0 and curve.power_dbm[-1] >= 14
