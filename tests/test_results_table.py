import pytest

from ricker_tx import results_table

LIMITS = """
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
