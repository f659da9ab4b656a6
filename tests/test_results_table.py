import pytest

from ricker_tx import results_table

LIMITS = """
[[corner]]
name = "typ"

[[corner]]
name = "fast_cold"

[[spec]]
name = "gain"
figure = "function.gain_db"
min = 13
unit = "dB"

[[spec]]
name = "peak"
figure = "compress.vc_peak_v"
max = 1.6
unit = "V"
"""


def write(tmp_path, rows):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    return values, limits


@pytest.mark.parametrize("order", [1, -1])
def test_worst_value_in_both_orders(tmp_path, order):
    rows = ["gain,typ,20.5,dB,schematic", "gain,typ vdd=1.32,17.25,dB,schematic",
            "peak,typ,1.2,V,schematic", "peak,typ vdd=1.32,1.45,V,schematic"]
    values, limits = write(tmp_path, rows[::order])
    text, netlists = results_table.table(values, limits)
    assert "| gain | at least 13 dB | 17.2 |" in text
    assert "| peak | at most 1.6 V | 1.45 |" in text
    assert netlists == ["schematic"]


def test_samples_get_their_own_column(tmp_path):
    values, limits = write(tmp_path, ["gain,typ sample 1,15,dB,schematic",
                                      "gain,typ sample 2,14,dB,schematic"])
    text, _ = results_table.table(values, limits)
    assert text.splitlines()[2].endswith("| 14 |")


def test_missing_and_empty_inputs_fail(tmp_path):
    values, limits = write(tmp_path, [])
    with pytest.raises(ValueError):
        results_table.table(values, limits)
    assert results_table.main([str(tmp_path / "absent.csv"), str(limits)]) == 1


FIGURES = ["vc_drv_peak_v", "vc_drv_trough_v", "network_loss_db", "array_fundamental_ma",
           "array_dc_ma", "bias_sag_mv"]


def write_compress(tmp_path, corner, values, extra=""):
    folder = tmp_path / "compress" / corner
    folder.mkdir(parents=True)
    lines = [f"{name} = {value}" for name, value in zip(FIGURES, values)]
    (folder / "command.log").write_text("compress: input P1dB -11 dBm\n" + "\n".join(lines) + "\n" + extra)


def test_compress_figures_by_corner(tmp_path):
    write_compress(tmp_path, "typ", [1.3, 0.97, 0.8, 33.2, 28.6, 2.5])
    write_compress(tmp_path, "fast_cold_vdd_1.32", [1.51, 1.0, 0.73, 51.1, 44.5, 1.0])
    figures = results_table.compress_figures(tmp_path / "compress")
    assert figures["typ"]["vc_drv_peak_v"] == 1.3
    assert figures["fast_cold_vdd_1.32"]["array_dc_ma"] == 44.5
    text = results_table.compress_table(tmp_path / "compress", ["typ", "fast_cold"])
    assert text.splitlines()[0] == "| Figure at P1dB | typ | fast_cold at 1.32 |"
    assert "| driver collector crest (V) | 1.3 | 1.51 |" in text
    text = results_table.compress_table(tmp_path / "compress", ["fast_cold", "typ"])
    assert text.splitlines()[0] == "| Figure at P1dB | fast_cold at 1.32 | typ |"


def test_compress_log_without_a_figure_fails(tmp_path):
    write_compress(tmp_path, "typ", [1.3, 0.97, 0.8, 33.2, 28.6])
    with pytest.raises(ValueError, match="bias_sag_mv"):
        results_table.compress_figures(tmp_path / "compress")


def test_no_compress_run_fails(tmp_path):
    (tmp_path / "compress").mkdir()
    with pytest.raises(ValueError):
        results_table.compress_figures(tmp_path / "compress")


# OWN ROWS OF THE CONFIGURATION

OWN = """
include = "limits.toml"

[[spec]]
name = "pd_current"
figure = "powerdown.vcc_current_ua"
max = 10
unit = "uA"
"""


def test_own_rows_follow_the_locked_ones(tmp_path):
    values, limits = write(tmp_path, ["gain,typ,20.5,dB,schematic", "pd_current,typ,0.8,uA,schematic"])
    config = tmp_path / "config.toml"
    config.write_text(OWN)
    text, _ = results_table.table(values, limits, config)
    lines = text.splitlines()
    assert lines[2].startswith("| gain |") and lines[4].startswith("| pd_current | at most 10 uA | 0.8 |")


def test_own_row_with_a_locked_name_fails(tmp_path):
    values, limits = write(tmp_path, ["gain,typ,20.5,dB,schematic"])
    config = tmp_path / "config.toml"
    config.write_text(OWN.replace('"pd_current"', '"gain"'))
    with pytest.raises(ValueError, match="gain"):
        results_table.table(values, limits, config)


# CORNERS

def test_configuration_corner_follows_the_locked_ones(tmp_path):
    values, limits = write(tmp_path, ["gain,capacitors_slow,30.7,dB,schematic", "gain,typ,23.0,dB,schematic"])
    config = tmp_path / "config.toml"
    config.write_text(OWN + '\n[[corner]]\nname = "capacitors_slow"\n')
    assert list(results_table.corners(limits, config)) == ["typ", "fast_cold", "capacitors_slow"]
    text, _ = results_table.table(values, limits, config)
    assert text.splitlines()[0] == "| Row | Limit | typ | fast_cold | capacitors_slow | typ, 8 samples |"
    assert "| gain | at least 13 dB | 23 |  | 30.7 |  |" in text


def test_corner_named_twice_or_none_fails(tmp_path):
    _, limits = write(tmp_path, [])
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "typ"\n')
    with pytest.raises(ValueError, match="typ is already named"):
        results_table.corners(limits, config)
    bare = tmp_path / "bare.toml"
    bare.write_text(OWN)
    with pytest.raises(ValueError, match="names no corner"):
        results_table.corners(bare)
