import numpy as np
import pytest

from raw_writer import write
from ricker_tx import bias, rawfile
from ricker_tx.bias import BiasError

MIRROR = """
.subckt pa_bias iref en ib_pre ib_drv ib_out vcc vss
xmin drain iref supply supply sg13_lv_pmos w=240u l=1.5u ng=24
+ as=48.6p ad=45.6p ps=269.7u pd=249.1u   ; one fifth of an output
xrshift drain iref vss rppd w=0.5u l=2.8u
xmpre ib_pre iref supply supply sg13_lv_pmos w=240u l=1.5u ng=24 m=10
xmdrv ib_drv iref supply supply sg13_lv_pmos w=240u l=1.5u ng=24 m=10
* a comment line
xmout ib_out iref supply supply sg13_lv_pmos w=300u l=1.5u ng=30 m=10
.ends pa_bias
"""
UNITS = {"pre": ("xmpre", 10.0), "drv": ("xmdrv", 10.0), "out": ("xmout", 12.5)}


def device(instance, quantity):
    wrapper = "i" if quantity == "ids" else "v"
    return f"{wrapper}(@n.xdut.xbias.{instance}.nsg13_lv_pmos[{quantity}])"


def idle_raw(path, vref=(0.85, 0.85, 0.86), ids=(0.97e-3, 1.0e-3, 1.3e-3), branch=(-4e-3, -12e-3, -20e-3),
             drift=0.0):
    """A flat 4 ns run, with an optional ramp of drift volts on every reference node."""
    time = np.linspace(0, 4e-9, 201)
    ramp = drift * time / time[-1]
    names, columns = ["time"], [time]
    for stage, value in zip(bias.STAGES, vref):
        names.append(f"v(xdut.ib_{stage})")
        columns.append(value + ramp)
    for (instance, _), current in zip(UNITS.values(), ids):
        for quantity, value in (("ids", current), ("vds", -0.3), ("vdss", -0.15)):
            names.append(device(instance, quantity))
            columns.append(np.full_like(time, value))
    for stage, value in zip(bias.STAGES, branch):
        names.append(bias.COLLECTOR_PROBES[stage])
        columns.append(np.full_like(time, value))
    write(path, names, columns)
    return rawfile.last_plot(path)


# NETLIST

@pytest.mark.parametrize("text, value", [("240u", 240e-6), ("1.5u", 1.5e-6), ("2meg", 2e6), ("10", 10.0),
                                         ("1e-6", 1e-6), ("4.7f", 4.7e-15), ("3m", 3e-3)])
def test_spice_numbers(text, value):
    assert bias.spice_number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        bias.spice_number("w240")


def test_mirror_units_from_geometry():
    assert bias.mirror_units(MIRROR) == {stage: pytest.approx(units) for stage, units in UNITS.items()}


def test_enable_switches_and_probe_are_not_mirror_inputs():
    switched = MIRROR.replace(".ends pa_bias", """xpullup iref enon supply supply sg13_lv_pmos w=8u l=0.13u
xbufp enon enb supply supply sg13_lv_pmos w=2u l=0.13u
xprobe sense iref supply supply sg13_lv_pmos w=60u l=1.5u ng=6
xrsense sense vss vss rppd w=0.5u l=100u
.ends pa_bias""")
    assert bias.mirror_units(switched) == {stage: pytest.approx(units) for stage, units in UNITS.items()}


def test_mirror_without_its_level_shift_fails():
    with pytest.raises(BiasError, match="0 mirror input"):
        bias.mirror_units("\n".join(line for line in MIRROR.splitlines() if not line.startswith("xrshift")))


def test_mirror_with_a_missing_output_fails():
    with pytest.raises(BiasError, match="ib_drv"):
        bias.mirror_units("\n".join(line for line in MIRROR.splitlines() if not line.startswith("xmdrv")))


def test_netlist_without_the_mirror_fails():
    with pytest.raises(BiasError, match="pa_bias"):
        bias.mirror_units(".subckt other a b\n.ends other\n")


# FIGURES

def test_known_bias_figures(tmp_path):
    values = bias.figures(idle_raw(tmp_path / "bias.raw"), UNITS)
    assert values["vref_pre_v"] == pytest.approx(0.85)
    assert values["mirror_pre_error_pct"] == pytest.approx(-3.0)
    assert values["mirror_drv_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["mirror_out_error_pct"] == pytest.approx(4.0)
    assert values["mirror_pre_vsd_v"] == pytest.approx(0.3)
    assert values["mirror_vdsat_max_v"] == pytest.approx(0.15)
    assert [values[f"ic_{stage}_ma"] for stage in bias.STAGES] == pytest.approx([4.0, 12.0, 20.0])


@pytest.mark.parametrize("vref, ids, worst_v, worst_pct", [
    ((0.91, 0.85, 0.86), (0.95e-3, 1.0e-3, 1.26e-3), 0.91, 5.0),
    ((0.85, 0.86, 0.91), (1.0e-3, 1.01e-3, 1.1875e-3), 0.91, 5.0),
])
def test_worst_reference_and_error_in_either_order(tmp_path, vref, ids, worst_v, worst_pct):
    values = bias.figures(idle_raw(tmp_path / "bias.raw", vref=vref, ids=ids), UNITS)
    assert values["vref_max_v"] == pytest.approx(worst_v)
    assert values["mirror_error_max_pct"] == pytest.approx(worst_pct)


def test_unsettled_run_fails(tmp_path):
    with pytest.raises(BiasError, match="still moves"):
        bias.figures(idle_raw(tmp_path / "bias.raw", drift=0.01), UNITS)


def test_reversed_collector_probe_fails(tmp_path):
    with pytest.raises(BiasError, match="negative"):
        bias.figures(idle_raw(tmp_path / "bias.raw", branch=(4e-3, -12e-3, -20e-3)), UNITS)


def test_missing_or_garbled_run_fails(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(MIRROR)
    assert bias.main([str(tmp_path)]) == 1
    (tmp_path / "bias.raw").write_bytes(b"Title: x\nNo. Variables: 3\ngarbage")
    assert bias.main([str(tmp_path)]) == 1
    assert "bias:" in capsys.readouterr().err


def test_main_prints_name_equals_number(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(MIRROR)
    idle_raw(tmp_path / "bias.raw")
    assert bias.main([str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert "mirror_pre_error_pct = -3.0000" in lines
    assert len(lines) == 15
