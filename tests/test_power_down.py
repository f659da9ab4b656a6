import numpy as np
import pytest

from raw_writer import write
from ricker_tx import power_down
from ricker_tx.power_down import PowerDownError

RISE, FALL, END = 50e-9, 650e-9, 850e-9
IDLE = 38e-3
WAKE_TAU, SHUT_TAU = 30e-9, 2e-9
LEAK = 1.2e-6


def enable(time, rise=RISE, fall=FALL):
    level = np.where((time >= rise) & (time < fall), 1.2, 0.0)
    return level


def supply(time, wake_tau=WAKE_TAU, shut_tau=SHUT_TAU, rise=RISE, fall=FALL, drift=0.0):
    """Exponential wake-up and shut-down, with an optional linear drift through the on-phase."""
    current = np.full_like(time, LEAK)
    on = (time >= rise) & (time < fall)
    current[on] += IDLE * (1 - np.exp(-(time[on] - rise) / wake_tau)) + drift * (time[on] - rise)
    after = time >= fall
    start = IDLE * (1 - np.exp(-(fall - rise) / wake_tau)) + drift * (fall - rise)
    current[after] += start * np.exp(-(time[after] - fall) / shut_tau)
    return current


def grid(end=END):
    return np.linspace(0, end, 85001)


def wake_raw(folder, current, time=None, level=None):
    time = grid() if time is None else time
    level = enable(time) if level is None else level
    write(folder / "wake.raw", ["time", "v(enable)", "i(vsup)"], [time, level, -current])


# EDGES

def test_edges_at_half_level():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    rising, falling = power_down.edges(time, np.array([0.0, 0.0, 1.2, 1.2, 0.0]))
    assert rising == [pytest.approx(1.5)]
    assert falling == [pytest.approx(3.5)]


def test_fall_before_rise_fails():
    time = grid()
    with pytest.raises(PowerDownError, match="falls before"):
        power_down.one_cycle(time, 1.2 - enable(time))


# WAKE-UP AND SHUT-DOWN

def test_known_wake_and_shut_times():
    time = grid()
    values = power_down.wake_figures(time, supply(time), enable(time))
    assert values["wake_up_ns"] == pytest.approx(WAKE_TAU * np.log(50) * 1e9, abs=0.5)
    assert values["shut_down_ns"] == pytest.approx(SHUT_TAU * np.log(IDLE / (10e-6 - LEAK)) * 1e9, abs=0.2)
    assert values["idle_ma"] == pytest.approx(IDLE * 1e3, rel=1e-3)


def test_slow_wake_is_measured_from_the_rising_edge():
    time = grid()
    values = power_down.wake_figures(time, supply(time, wake_tau=60e-9), enable(time))
    assert values["wake_up_ns"] == pytest.approx(60 * np.log(50), abs=0.5)


def test_current_that_never_settles_fails():
    time = grid()
    with pytest.raises(PowerDownError, match="still moves"):
        power_down.wake_figures(time, supply(time, drift=IDLE / 1e-6), enable(time))


def test_current_that_stays_on_after_en_falls_fails():
    time = grid()
    with pytest.raises(PowerDownError, match="does not stay under"):
        power_down.wake_figures(time, supply(time, shut_tau=1e-6), enable(time))


def test_current_before_en_rises_fails():
    time = grid()
    with pytest.raises(PowerDownError, match="already flows"):
        power_down.wake_figures(time, supply(time) + IDLE, enable(time))


def test_short_on_phase_fails():
    time = grid()
    with pytest.raises(PowerDownError, match="too short"):
        power_down.wake_figures(time, supply(time, fall=200e-9), enable(time, fall=200e-9))


# COMMAND

def test_wake_command_prints_figures_and_writes_the_table(tmp_path, capsys):
    time = grid()
    wake_raw(tmp_path, supply(time))
    assert power_down.main(["wake", str(tmp_path)]) == 0
    assert "wake_up_ns = 117" in capsys.readouterr().out
    table = (tmp_path / "wake_current.csv").read_text().splitlines()
    assert table[0].startswith("# ")
    assert table[1] == "time_ns,supply_ma"
    assert len(table) > 1000


def test_missing_raw_file_fails(tmp_path):
    assert power_down.main(["wake", str(tmp_path)]) == 1


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "wake.raw").write_bytes(b"Title: x\nNo. Variables: two\n")
    assert power_down.main(["wake", str(tmp_path)]) == 1


def test_unknown_run_fails(tmp_path):
    assert power_down.main(["other", str(tmp_path)]) == 1


# POWER-DOWN CURRENT

def test_known_power_down_current(tmp_path, capsys):
    time = np.linspace(0, 300e-9, 301)
    write(tmp_path / "pd.raw", ["time", "v(enable)", "i(vsup)"],
          [time, np.zeros_like(time), np.full_like(time, -2.5e-6)])
    assert power_down.main(["pd", str(tmp_path)]) == 0
    assert "pd_current_ua = 2.5" in capsys.readouterr().out


def test_power_down_current_that_still_falls_fails():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(PowerDownError, match="still moves"):
        power_down.pd_figures(time, 5e-6 * np.exp(-time / 100e-9), np.zeros_like(time))


def test_power_down_run_with_en_high_fails():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(PowerDownError, match="en is high"):
        power_down.pd_figures(time, np.full_like(time, 1e-6), np.full_like(time, 1.2))


# DRIVEN CYCLE

def driven(rise=2e-9, fall=60e-9, end=70e-9, peak_at=20e-9):
    time = np.arange(0, end, 0.25e-12)
    level = enable(time, rise, fall)
    current = np.where(level > 0, 40e-3 * (1 - np.exp(-(time - rise) / 5e-9)), 1e-6)
    collector = 1.32 + 0.1 * np.sin(2 * np.pi * 61.5e9 * time)
    collector[np.argmin(np.abs(time - peak_at))] = 1.58
    return time, current, level, collector


def test_known_mode_peak():
    values = power_down.mode_figures(*driven())
    assert values["mode_peak_v"] == pytest.approx(1.58)
    assert values["mode_peak_at_ns"] == pytest.approx(18.0, abs=0.01)


def test_driven_run_that_ends_at_the_falling_edge_fails():
    with pytest.raises(PowerDownError, match="too soon"):
        power_down.mode_figures(*driven(fall=69e-9))


def test_driven_run_that_ends_before_the_current_stops_fails():
    time, current, level, collector = driven()
    current[time > 60e-9] = 1e-3
    with pytest.raises(PowerDownError, match="still draws"):
        power_down.mode_figures(time, current, level, collector)


def test_period_means_remove_the_carrier():
    time = np.arange(0, 2e-9, 0.25e-12)
    centres, means = power_down.period_means(time, 1e-3 + 5e-3 * np.sin(2 * np.pi * 61.5e9 * time))
    assert np.allclose(means, 1e-3, atol=2e-6)
    assert centres[1] - centres[0] == pytest.approx(1 / 61.5e9)


# ISOLATION

def write_isolation(folder, frequency, s21):
    # a matched two-port: each port sits at half the EMF, the far port at half S21
    write(folder / "sp1.raw", ["frequency", "v(p1)", "v(p2)"],
          [frequency, np.full(15, 0.5 + 0j), s21 / 2 + 0j], complex_values=True)
    write(folder / "sp2.raw", ["frequency", "v(p1)", "v(p2)"],
          [frequency, s21 / 2 + 0j, np.full(15, 0.5 + 0j)], complex_values=True)


def test_known_isolation(tmp_path, capsys):
    write_isolation(tmp_path, np.linspace(58e9, 65e9, 15), 10 ** (np.linspace(-45, -35, 15) / 20))
    assert power_down.main(["isolation", str(tmp_path)]) == 0
    assert "s21_off_max_db = -35" in capsys.readouterr().out


def test_isolation_sweep_short_of_the_band_fails(tmp_path, capsys):
    write_isolation(tmp_path, np.linspace(58e9, 64e9, 15), np.full(15, 0.01))
    assert power_down.main(["isolation", str(tmp_path)]) == 1
    assert "does not cover the band" in capsys.readouterr().err
