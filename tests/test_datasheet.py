import hashlib
import json
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from raw_writer import write
from ricker_tx import datasheet, sparams

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold", "capacitors_slow"]
FREQUENCY = 1e9 + 0.5e9 * np.arange(259)
S21_DB = {"typ": 22.8, "slow_hot": 16.0, "slow_cold": 21.3, "fast_cold": 28.6, "capacitors_slow": 29.1}


# FAKE RUN

def write_sparams(folder, s21_db):
    """Raw files of a two-port with the given S21, S11 = 0.1, S22 = -0.2 and S12 = 0.01."""
    s21 = np.full(FREQUENCY.size, 10 ** (s21_db / 20), dtype=complex)
    s11, s22, s12 = (np.full(FREQUENCY.size, value, dtype=complex) for value in (0.1, -0.2, 0.01))
    write(folder / "sp1.raw", ["frequency", "v(p1)", "v(p2)"], [FREQUENCY, (s11 + 1) / 2, s21 / 2],
          complex_values=True)
    write(folder / "sp2.raw", ["frequency", "v(p1)", "v(p2)"], [FREQUENCY, s12 / 2, (s22 + 1) / 2],
          complex_values=True)


WAKE_CSV = "# supply current\ntime_ns,supply_ma\n0,0.001\n100,40.2\n200,40.3\n"
COMPRESS_CSV = ("pin_dbm,pout_dbm,gain_db,detector_mv\n-55,-32,23,0.01\n-25,-2,23,38\n"
                "-21,2,23,76\n-17,5.5,22.5,140\n")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    spec = folder / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", spec / "values.csv")
    shutil.copy(CASES / "report.json", folder / "report.json")
    for corner in CORNERS:
        model = spec / "model" / corner
        model.mkdir(parents=True)
        shutil.copy(CASES / f"model_{corner}.json", model / "model.json")
        sweep = spec / "sparams" / corner
        sweep.mkdir(parents=True)
        write_sparams(sweep, S21_DB[corner])
        network = sparams.load(sweep)
        assert np.allclose(network.s_db[:, 1, 0], S21_DB[corner])
        sparams.write_touchstone(network, sweep, corner)
        wake = spec / "wake" / corner
        wake.mkdir(parents=True)
        (wake / "wake_current.csv").write_text(WAKE_CSV)
        compress = spec / "compress" / corner
        compress.mkdir(parents=True)
        (compress / "final1.csv").write_text(COMPRESS_CSV.replace("140", "120"))
        (compress / "final2.csv").write_text(COMPRESS_CSV)
    shutil.copy(CASES / "constellation.csv", spec / "model" / "typ" / "constellation.csv")
    return folder


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "doc"
    folder.mkdir()
    for name in datasheet.COMMITTED_PLOTS:
        (folder / name).write_bytes(b"\x89PNG\r\n\x1a\n")
    return folder


def generate(run, out, *extra):
    return datasheet.main([str(run), "--root", str(ROOT), "--out", str(out),
                           "--pending", str(CASES / "pending"), *extra])


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# DATASHEET

def test_datasheet_from_a_fake_run(run, out, capsys):
    assert generate(run, out, "--commit", "1234abc") == 0
    text = (out / "datasheet.md").read_text()
    lines = text.splitlines()
    assert lines[0] == datasheet.GENERATED

    # one value at every corner, worst of the samples, model source
    assert "| s21_center | at least 13 | 22.8 | 16 | 21.3 | 28.6 | 29.1 |  | dB | extracted core and detector, schematic elsewhere |" in lines
    assert "| vc_peak | at most 1.6 | 1.48 | 1.45 | 1.46 | 1.52 | 1.53 |  | V | extracted core and detector, schematic elsewhere |" in lines
    assert "| op1db_mismatch | at least 2 |  |  |  |  |  | 7.1 | dBm | extracted core and detector, schematic elsewhere |" in lines
    assert "| pdc_quiescent | at most 50 | 48.1 |  |  |  |  |  | mW | extracted core and detector, schematic elsewhere |" in lines
    assert "| evm | at most -22 | -31.4 | -29.8 | -30.6 | -33.2 | -32.7 |  | dB | model |" in lines
    assert any(line.startswith("| model_p1db | at most 1 | not measured |") for line in lines)
    assert "typ, 8 samples" in text

    # pending rows, model parameters, run and Touchstone files
    assert "| `ricker_tx:spec:model_p1db` | the model bench ran at two corners only |" in lines
    assert "| `network_loss` | the output network loses 1.52 dB" in text
    assert "| gain (g0) | V/V | 13.8 | 6.3 | 11.6 | 26.9 | 27.4 |" in lines
    assert "| output P1dB, model against transistors | dB | 0.21 | 0.43 | 0.35 | 0.12 | 0.12 |" in lines
    assert "SIGNOFF OPEN" in text and "commit 1234abc" in text
    assert "1 differ or are missing" in text and "`circuits/ricker_tx.spice`" in text
    assert "| slow_cold | `spec/sparams/slow_cold/ricker_tx_slow_cold.s2p` |" in lines
    assert "| `iref` | bias |" in text

    for name in datasheet.PLOTS.values():
        assert f"]({name})" in text
        path = out / name
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < 60_000
    assert not list(out.glob(".datasheet-*"))


def test_inputs_that_match_the_tree_are_said_to(run, out):
    circuit = "circuits/ricker_tx.spice"
    digest = hashlib.sha256((ROOT / circuit).read_bytes()).hexdigest()
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {circuit: digest}}))
    assert generate(run, out) == 0
    text = (out / "datasheet.md").read_text()
    assert "SIGNOFF PASS" in text
    assert "The input file that the run's report lists has the same hash in that tree" in text
    assert "need not be the run's" in text


@pytest.mark.parametrize("order", [1, -1])
def test_nominal_sweep_in_either_order(order):
    sweeps = [{"vdd": 1.2, "pin_dbm": [0]}, {"vdd": 1.14, "pin_dbm": [1]}, {"vdd": 1.26, "pin_dbm": [2]}][::order]
    assert datasheet.nominal_sweep(sweeps, 1.2)["pin_dbm"] == [0]
    assert datasheet.nominal_sweep(sweeps, 1.26)["pin_dbm"] == [2]
    with pytest.raises(datasheet.DatasheetError, match="0 sweeps"):
        datasheet.nominal_sweep(sweeps, 1.32)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_either_order(run, out, order):
    values = run / "spec" / "values.csv"
    header, *rows = values.read_text().splitlines()
    values.write_text("\n".join([header] + rows[::order]) + "\n")
    assert generate(run, out, "--commit", "1234abc") == 0
    assert "| op1db_mismatch | at least 2 |  |  |  |  |  | 7.1 |" in (out / "datasheet.md").read_text()


# BAD INPUT

def assert_fails_and_writes_nothing(run, out, capsys, message):
    (out / "datasheet.md").write_text("previous\n")
    assert generate(run, out, "--commit", "1234abc") != 0
    assert message in capsys.readouterr().err
    assert (out / "datasheet.md").read_text() == "previous\n"
    assert not list(out.glob("datasheet_*.png"))
    assert not list(out.glob(".datasheet-*"))


def test_missing_model_fails(run, out, capsys):
    (run / "spec" / "model" / "slow_cold" / "model.json").unlink()
    assert_fails_and_writes_nothing(run, out, capsys, "slow_cold/model.json")


@pytest.mark.parametrize("line", ["op1db,typ,seven,dBm,schematic", "op1db,typ,7.3", "op1db,nokit,7.3,dBm,schematic",
                                  "op1db,typ,nan,dBm,schematic"])
def test_garbled_values_line_fails(run, out, capsys, line):
    with open(run / "spec" / "values.csv", "a") as values:
        values.write(line + "\n")
    assert_fails_and_writes_nothing(run, out, capsys, "values.csv line 21")


def test_missing_values_fails(run, out, capsys):
    (run / "spec" / "values.csv").unlink()
    assert_fails_and_writes_nothing(run, out, capsys, "values.csv")


def test_missing_run_folder_fails(tmp_path, out, capsys):
    assert_fails_and_writes_nothing(tmp_path / "absent", out, capsys, "no such run folder")


@pytest.mark.parametrize("corner, group, key", [("fast_cold", "figures", "evm_db"),
                                               ("typ", "parameters", "smoothness")])
def test_model_without_a_figure_or_parameter_fails(run, out, capsys, corner, group, key):
    path = run / "spec" / "model" / corner / "model.json"
    model = json.loads(path.read_text())
    del model[group][key]
    path.write_text(json.dumps(model))
    assert_fails_and_writes_nothing(run, out, capsys, key)


def test_model_of_another_corner_fails(run, out, capsys):
    shutil.copy(CASES / "model_typ.json", run / "spec" / "model" / "slow_hot" / "model.json")
    assert_fails_and_writes_nothing(run, out, capsys, "not slow_hot")


def test_missing_touchstone_fails(run, out, capsys):
    (run / "spec" / "sparams" / "typ" / "ricker_tx_typ.s2p").unlink()
    assert_fails_and_writes_nothing(run, out, capsys, "ricker_tx_typ.s2p")


def test_garbled_constellation_fails(run, out, capsys):
    with open(run / "spec" / "model" / "typ" / "constellation.csv", "a") as points:
        points.write("0.1,0.2,0.3\n")
    assert_fails_and_writes_nothing(run, out, capsys, "constellation.csv line 34")


def test_pending_line_without_reason_fails(run, out, tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("model_fault\n")
    (out / "datasheet.md").write_text("previous\n")
    assert datasheet.main([str(run), "--root", str(ROOT), "--out", str(out), "--pending", str(pending),
                           "--commit", "1234abc"]) != 0
    assert "has no reason" in capsys.readouterr().err
    assert (out / "datasheet.md").read_text() == "previous\n"


def test_missing_wake_current_fails(run, out, capsys):
    (run / "spec" / "wake" / "fast_cold" / "wake_current.csv").unlink()
    assert_fails_and_writes_nothing(run, out, capsys, "fast_cold/wake_current.csv")


def test_missing_compress_table_fails(run, out, capsys):
    for path in (run / "spec" / "compress" / "slow_hot").glob("final*.csv"):
        path.unlink()
    assert_fails_and_writes_nothing(run, out, capsys, "slow_hot: no final*.csv")


def test_compress_table_without_detector_column_fails(run, out, capsys):
    path = run / "spec" / "compress" / "typ" / "final2.csv"
    path.write_text(path.read_text().replace("detector_mv", "det"))
    assert_fails_and_writes_nothing(run, out, capsys, "no column detector_mv")


def test_garbled_wake_current_fails(run, out, capsys):
    with open(run / "spec" / "wake" / "typ" / "wake_current.csv", "a") as current:
        current.write("300,4o.1\n")
    assert_fails_and_writes_nothing(run, out, capsys, "wake_current.csv line 6")
