import pytest

from ricker_tx import rfcmim
from ricker_tx.rfcmim import SubstitutionError

MATCH = """.subckt pa_match_12 c b vcc vss
xcbig damp vss cap_cmim w=51.6u l=51.6u        ; 4 pF
xcblock c mid cap_cmim w=7.60u l=7.60u         ; 88 fF DC block
xcshunt mid vss cap_cmim w=2.97u l=2.97u       ; 14 fF
xlseries mid b ind_q15 l=43.5p
.ends pa_match_12
"""


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("x")}


def test_listed_capacitors_become_rfcmim_on_vss():
    text, notes = rfcmim.substitute(MATCH, "pa_match_12", ["xcblock", "xcshunt"])
    lines = lines_of(text)
    assert lines["xcblock"].split()[:6] == ["xcblock", "c", "mid", "vss", "cap_rfcmim", "w=7.60u"]
    assert lines["xcblock"].endswith("; 88 fF DC block")
    assert lines["xcbig"] == MATCH.splitlines()[1]
    assert lines["xlseries"] == MATCH.splitlines()[4]


def test_narrow_capacitor_gets_a_narrower_feed_and_a_note():
    text, notes = rfcmim.substitute(MATCH, "pa_match_12", ["xcshunt"])
    assert "wfeed=1.77u" in lines_of(text)["xcshunt"].split()
    assert any("feed narrowed" in note for note in notes)
    assert any("outside" in note for note in notes)
    assert "wfeed" not in lines_of(rfcmim.substitute(MATCH, "pa_match_12", ["xcblock"])[0])["xcblock"]


def test_pattern_matches_whole_names():
    text, _ = rfcmim.substitute(MATCH, "pa_match_12", [r"xc(block|shunt)"])
    assert "cap_rfcmim" in lines_of(text)["xcshunt"]
    with pytest.raises(SubstitutionError, match="xcb"):
        rfcmim.substitute(MATCH, "pa_match_12", ["xcb"])


def test_renamed_capacitor_fails():
    with pytest.raises(SubstitutionError, match="xcseries"):
        rfcmim.substitute(MATCH, "pa_match_12", ["xcblock", "xcseries"])


def test_cell_without_vss_port_fails():
    with pytest.raises(SubstitutionError, match="vss"):
        rfcmim.substitute(MATCH.replace(" vss\n", " sub\n", 1), "pa_match_12", ["xcblock"])


def test_write_copies_every_circuit(tmp_path):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    for cell in rfcmim.RF_CAPACITORS:
        body = "\n".join(f"{name} a vss cap_cmim w=10u l=10u"
                         for name in ("xcshunt", "xcblock", "xtrapc", "xca1", "xcb1"))
        (circuits / f"{cell}.spice").write_text(f".subckt {cell} a vss\n{body}\n.ends {cell}\n")
    (circuits / "pa_bias.spice").write_text(".subckt pa_bias a vss\nxcgate a vss cap_cmim w=20u l=20u\n.ends pa_bias\n")
    rfcmim.write(circuits, tmp_path / "out")
    assert (tmp_path / "out" / "pa_bias.spice").read_text() == (circuits / "pa_bias.spice").read_text()
    output = lines_of((tmp_path / "out" / "pa_output.spice").read_text())
    assert "cap_rfcmim" in output["xca1"] and "cap_rfcmim" in output["xcb1"]
    assert "cap_rfcmim" not in output["xcshunt"]
    (circuits / "pa_match_23.spice").unlink()
    with pytest.raises(SubstitutionError, match="pa_match_23"):
        rfcmim.write(circuits, tmp_path / "again")


def run_folder(path, values):
    (path / "spec").mkdir(parents=True)
    rows = [f"{row},typ,{value},dB,schematic" for row, value in values.items()]
    (path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    return path


def test_difference_is_rfcmim_minus_plain(tmp_path):
    plain = run_folder(tmp_path / "plain", dict(zip(rfcmim.ROWS, [20, 17, -9.5, -9.0, 19.8])))
    other = run_folder(tmp_path / "rf", dict(zip(rfcmim.ROWS, [14.5, 11, -11, -8.0, 14.3])))
    table = rfcmim.compare(plain, other).splitlines()
    assert "| s21_center | 20.00 | 14.50 | -5.50 |" in table
    assert "| s22_band | -9.00 | -8.00 | +1.00 |" in table


def test_missing_run_fails(tmp_path):
    plain = run_folder(tmp_path / "plain", dict(zip(rfcmim.ROWS, [20, 17, -9.5, -9.0, 19.8])))
    assert rfcmim.main(["compare", str(plain), str(tmp_path / "absent")]) == 1
    short = run_folder(tmp_path / "short", {"s21_center": 14.0})
    with pytest.raises(SubstitutionError, match="s21_band"):
        rfcmim.compare(plain, short)
