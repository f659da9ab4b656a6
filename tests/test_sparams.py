import numpy as np
import pytest
import skrf

from raw_writer import write
from ricker_tx import sparams

FREQUENCY = 1e9 + 0.5e9 * np.arange(259)
Z0 = 50.0


# CASES

def pi_pad(attenuation_db, z0=Z0):
    """Y-matrix of a matched resistive pi pad."""
    k = 10 ** (attenuation_db / 20)
    shunt = z0 * (k + 1) / (k - 1)
    series = z0 * (k * k - 1) / (2 * k)
    g_shunt, g_series = 1 / shunt, 1 / series
    y = np.array([[g_shunt + g_series, -g_series], [-g_series, g_shunt + g_series]], dtype=complex)
    return np.broadcast_to(y, (FREQUENCY.size, 2, 2)).copy()


def lopsided(frequency=FREQUENCY):
    """Y-matrix of an asymmetric RC network: 100 ohm shunt at port 1, 30 ohm series, 300 ohm || 20 fF at port 2."""
    y = np.empty((frequency.size, 2, 2), dtype=complex)
    g1, g12 = 1 / 100, 1 / 30
    g2 = 1 / 300 + 2j * np.pi * frequency * 20e-15
    y[:, 0, 0] = g1 + g12
    y[:, 0, 1] = y[:, 1, 0] = -g12
    y[:, 1, 1] = g2 + g12
    return y


def two_runs(y, z0=Z0):
    """Port voltages of the two runs, each a 1 V EMF behind z0 at one port and z0 at the other."""
    runs = []
    for port in range(2):
        matrix = y + np.eye(2) / z0
        drive = np.zeros(2, dtype=complex)
        drive[port] = 1 / z0
        voltages = np.linalg.solve(matrix, np.broadcast_to(drive, (y.shape[0], 2))[..., None])[..., 0]
        runs.append((voltages[:, 0], voltages[:, 1]))
    return runs


def write_runs(folder, runs, frequency=FREQUENCY):
    for number, (v1, v2) in enumerate(runs, start=1):
        write(folder / f"sp{number}.raw", ["frequency", "v(p1)", "v(p2)"], [frequency, v1, v2],
              complex_values=True)


def figures_from_main(folder, capsys):
    assert sparams.main([str(folder)]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    values = {}
    for line in lines:
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


# NETWORKS

def test_pad_gives_its_attenuation():
    network = sparams.from_voltages(FREQUENCY, *two_runs(pi_pad(6.0)))
    assert np.allclose(20 * np.log10(abs(network.s[:, 1, 0])), -6.0, atol=1e-9)
    assert np.allclose(20 * np.log10(abs(network.s[:, 0, 1])), -6.0, atol=1e-9)
    assert np.all(abs(network.s[:, 0, 0]) < 1e-9)
    assert np.all(abs(network.s[:, 1, 1]) < 1e-9)
    assert network.z0[0, 0] == Z0


def test_lopsided_network_matches_y_to_s():
    network = sparams.from_voltages(FREQUENCY, *two_runs(lopsided()))
    expected = skrf.network.y2s(lopsided(), z0=Z0)
    assert np.allclose(network.s, expected, atol=1e-12)
    assert not np.allclose(network.s[:, 0, 0], network.s[:, 1, 1], atol=0.05)


def test_swapping_ports_swaps_s11_and_s22():
    y = lopsided()
    swapped = y[:, ::-1, ::-1]
    straight = sparams.from_voltages(FREQUENCY, *two_runs(y))
    turned = sparams.from_voltages(FREQUENCY, *two_runs(swapped))
    assert np.allclose(turned.s[:, 0, 0], straight.s[:, 1, 1])
    assert np.allclose(turned.s[:, 1, 1], straight.s[:, 0, 0])
    assert np.allclose(turned.s[:, 1, 0], straight.s[:, 0, 1])


# FIGURES FROM RAW FILES

def test_main_prints_pad_figures(tmp_path, capsys):
    write_runs(tmp_path, two_runs(pi_pad(6.0)))
    values = figures_from_main(tmp_path, capsys)
    assert set(values) == {"s21_center_db", "s21_band_min_db", "s11_band_max_db", "s22_band_max_db",
                           "s11_max_wide_db", "s22_max_wide_db", "mu_min"}
    assert values["s21_center_db"] == pytest.approx(-6.0, abs=1e-3)
    assert values["s21_band_min_db"] == pytest.approx(-6.0, abs=1e-3)
    assert values["s11_band_max_db"] < -60
    assert values["s22_band_max_db"] < -60
    assert values["mu_min"] == pytest.approx(10 ** 0.6, rel=1e-3)


def bump(frequency, center, height, width=1e9):
    return height * np.exp(-((frequency - center) / width) ** 2)


def synthetic(s11, s22, s21):
    """Port voltages that carry the given S-parameters, with S12 = 0."""
    return [((s11 + 1) / 2, s21 / 2), (np.zeros_like(s22), (s22 + 1) / 2)]


@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_band_figures_pick_the_worst_point_in_either_order(tmp_path, capsys, first, second):
    s11 = 0.01 + bump(FREQUENCY, 59e9, first) + bump(FREQUENCY, 64e9, second) + bump(FREQUENCY, 90e9, 0.6)
    s22 = 0.01 + bump(FREQUENCY, 59e9, second) + bump(FREQUENCY, 64e9, first) + bump(FREQUENCY, 20e9, 0.7)
    s21 = 8.0 - bump(FREQUENCY, 58.5e9, 8 * first) - bump(FREQUENCY, 64.5e9, 8 * second) \
        - bump(FREQUENCY, 70e9, 7.5)
    write_runs(tmp_path, synthetic(s11, s22, s21))
    values = figures_from_main(tmp_path, capsys)
    worst = max(first, second)
    assert values["s11_band_max_db"] == pytest.approx(20 * np.log10(0.01 + worst), abs=0.02)
    assert values["s22_band_max_db"] == pytest.approx(20 * np.log10(0.01 + worst), abs=0.02)
    assert values["s11_max_wide_db"] == pytest.approx(20 * np.log10(0.61), abs=0.02)
    assert values["s22_max_wide_db"] == pytest.approx(20 * np.log10(0.71), abs=0.02)
    assert values["s21_band_min_db"] == pytest.approx(20 * np.log10(8 - 8 * worst), abs=0.05)
    assert values["s21_center_db"] == pytest.approx(20 * np.log10(8.0), abs=0.01)


# BAD INPUT

def test_missing_run_fails(tmp_path, capsys):
    write_runs(tmp_path, two_runs(pi_pad(6.0)))
    (tmp_path / "sp2.raw").unlink()
    assert sparams.main([str(tmp_path)]) != 0
    assert "sp2.raw" in capsys.readouterr().err


def test_truncated_raw_fails(tmp_path):
    write_runs(tmp_path, two_runs(pi_pad(6.0)))
    path = tmp_path / "sp1.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(sparams.SParameterError, match="truncated"):
        sparams.load(tmp_path)
    assert sparams.main([str(tmp_path)]) != 0


def test_garbled_raw_fails(tmp_path):
    write_runs(tmp_path, two_runs(pi_pad(6.0)))
    path = tmp_path / "sp2.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points: 259", b"No. Pts 259"))
    with pytest.raises(sparams.SParameterError):
        sparams.load(tmp_path)
    assert sparams.main([str(tmp_path)]) != 0


def test_nan_in_raw_fails(tmp_path):
    v1, v2 = two_runs(pi_pad(6.0))[0]
    v2 = v2.copy()
    v2[17] = np.nan
    write_runs(tmp_path, [(v1, v2), two_runs(pi_pad(6.0))[1]])
    assert sparams.main([str(tmp_path)]) != 0


def test_missing_node_fails(tmp_path):
    runs = two_runs(pi_pad(6.0))
    write_runs(tmp_path, runs)
    write(tmp_path / "sp2.raw", ["frequency", "v(p1)", "v(out)"], [FREQUENCY, *runs[1]], complex_values=True)
    with pytest.raises(sparams.SParameterError, match="v\\(p2\\)"):
        sparams.load(tmp_path)


def test_transient_instead_of_ac_fails(tmp_path):
    runs = two_runs(pi_pad(6.0))
    write_runs(tmp_path, runs)
    write(tmp_path / "sp1.raw", ["time", "v(p1)", "v(p2)"], [FREQUENCY * 1e-20, runs[0][0].real, runs[0][1].real])
    with pytest.raises(sparams.SParameterError, match="not an AC sweep"):
        sparams.load(tmp_path)


@pytest.mark.parametrize("frequency", [
    1.25e9 + 0.5e9 * np.arange(259),  # grid misses 61.5 GHz and the band edges
    1e9 + 0.5e9 * np.arange(119),  # stops at 60 GHz
    1e9 + 0.5e9 * np.arange(200),  # stops short of 130 GHz
], ids=["off_grid", "short_of_band", "short_of_wide_range"])
def test_grid_without_the_band_fails(tmp_path, capsys, frequency):
    y = np.broadcast_to(pi_pad(6.0)[0], (frequency.size, 2, 2))
    write_runs(tmp_path, two_runs(y), frequency)
    assert sparams.main([str(tmp_path)]) != 0
    assert "GHz" in capsys.readouterr().err


def test_runs_on_different_grids_fail(tmp_path):
    runs = two_runs(pi_pad(6.0))
    write_runs(tmp_path, runs)
    write(tmp_path / "sp2.raw", ["frequency", "v(p1)", "v(p2)"], [FREQUENCY + 0.25e9, *runs[1]],
          complex_values=True)
    with pytest.raises(sparams.SParameterError, match="different frequency grids"):
        sparams.load(tmp_path)


def test_no_folder_given_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sparams.main([]) != 0


# TOUCHSTONE

def test_touchstone_reads_back_the_same_network(tmp_path, capsys):
    y = lopsided()
    write_runs(tmp_path, two_runs(y))
    assert sparams.main([str(tmp_path), "slow_hot"]) == 0
    printed = capsys.readouterr().out
    path = tmp_path / "ricker_tx_slow_hot.s2p"
    network = skrf.Network(str(path))
    assert np.allclose(network.f, FREQUENCY, rtol=0, atol=1e-3)
    assert np.allclose(network.s, skrf.network.y2s(y, z0=Z0), rtol=0, atol=1e-12)
    assert np.all(network.z0 == Z0)
    assert printed.splitlines()[0].startswith("s21_center_db = ")
    assert not list(tmp_path.glob("*.partial"))


def test_post_step_takes_the_corner_from_the_environment(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, two_runs(pi_pad(6.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_cold")
    assert sparams.main([]) == 0
    network = skrf.Network(str(tmp_path / "ricker_tx_fast_cold.s2p"))
    assert np.allclose(20 * np.log10(abs(network.s[:, 1, 0])), -6.0, atol=1e-9)


def test_post_step_without_a_corner_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, two_runs(pi_pad(6.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert sparams.main([]) != 0
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.s2p"))


def test_folder_alone_prints_the_figures_and_writes_no_file(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, two_runs(pi_pad(6.0)))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    values = figures_from_main(tmp_path, capsys)
    assert values["s21_center_db"] == pytest.approx(-6.0, abs=1e-3)
    assert not list(tmp_path.glob("*.s2p"))


@pytest.mark.parametrize("corner", ["", "../typ", "typ corner"])
def test_bad_corner_name_fails(tmp_path, corner):
    write_runs(tmp_path, two_runs(pi_pad(6.0)))
    assert sparams.main([str(tmp_path), corner]) != 0
    assert not list(tmp_path.glob("*.s2p"))
