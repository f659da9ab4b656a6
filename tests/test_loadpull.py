import math

import numpy as np
import pytest

from ricker_tx import loadpull
from ricker_tx.compress import CompressionError, NoCompressionError
from ricker_tx.loadpull import BracketError, LoadPullError

REFERENCES = list(loadpull.REFERENCE_LEVELS)


# CHOICE

CANDIDATES = [
    ("hot", 7.10, 1.62),     # most power, peak over the limit
    ("chosen", 6.40, 1.53),  # most power within the limit
    ("edge", 6.20, 1.55),    # at the limit, less power
    ("low", 4.80, 1.31),
    ("failed", float("nan"), 1.20),
]


@pytest.mark.parametrize("rows", [CANDIDATES, CANDIDATES[::-1]])
def test_choice_takes_most_power_within_the_peak_limit(rows):
    assert loadpull.choose(rows)[0] == "chosen"


@pytest.mark.parametrize("rows", [
    [("a", 5.0, 1.40), ("b", 6.0, 1.55)],
    [("b", 6.0, 1.55), ("a", 5.0, 1.40)],
])
def test_a_peak_at_the_limit_is_allowed(rows):
    assert loadpull.choose(rows)[0] == "b"


def test_no_load_within_the_limit_fails():
    with pytest.raises(LoadPullError):
        loadpull.choose([("a", 6.0, 1.56), ("b", 5.0, float("nan"))])


# 1 dB POINT

def settled(gain_at, bracket):
    pin = REFERENCES + list(bracket)
    return pin, [p + gain_at(p) for p in pin]


def test_p1db_between_the_bracket_levels():
    # gain 10 dB, falling linearly by 0.2 dB a dB from -5 dBm on
    def gain(pin):
        return 10.0 - max(0.0, pin + 5.0) * 0.2

    pin, pout = settled(gain, [-0.4, 0.6])
    result = loadpull.p1db(pin, pout, {"peak": [np.nan, np.nan, 1.40, 1.50]})
    assert result["pin_1db"] == pytest.approx(0.0, abs=1e-6)
    assert result["pout_1db"] == pytest.approx(9.0, abs=1e-6)
    assert result["gain_ss"] == pytest.approx(10.0)
    assert result["peak"] == pytest.approx(1.44, abs=1e-6)
    assert result["width"] == pytest.approx(1.0)


def test_levels_from_several_runs_in_any_order():
    def gain(pin):
        return 10.0 - max(0.0, pin + 5.0) * 0.2

    pin, pout = settled(gain, [0.3, -0.6, 1.3])
    result = loadpull.p1db(pin, pout)
    assert result["pin_1db"] == pytest.approx(0.0, abs=1e-6)
    assert result["width"] == pytest.approx(0.9)


def test_reference_levels_that_disagree_fail_the_point():
    def gain(pin):
        flat = 10.0 + (0.03 if pin < -50 else 0.0)
        return flat - max(0.0, pin + 5.0) * 0.2

    pin, pout = settled(gain, [-0.4, 0.6])
    with pytest.raises(CompressionError):
        loadpull.p1db(pin, pout)


def test_reference_levels_that_agree_within_the_limit_pass():
    def gain(pin):
        flat = 10.0 + (0.015 if pin < -50 else 0.0)
        return flat - max(0.0, pin + 5.0) * 0.2

    pin, pout = settled(gain, [-0.4, 0.6])
    assert loadpull.p1db(pin, pout)["reference_diff"] == pytest.approx(-0.015)


def test_bracket_short_of_compression():
    pin, pout = settled(lambda p: 10.0 - max(0.0, p + 5.0) * 0.2, [-3.0, -2.0])
    with pytest.raises(NoCompressionError):
        loadpull.p1db(pin, pout)


def test_bracket_wider_than_1db_is_refined():
    pin, pout = settled(lambda p: 10.0 - max(0.0, p + 5.0) * 0.2, [-1.0, 1.5])
    with pytest.raises(BracketError):
        loadpull.p1db(pin, pout)


def test_bracket_whose_lowest_level_is_already_compressed():
    pin, pout = settled(lambda p: 10.0 - max(0.0, p + 5.0) * 0.2, [1.0, 2.0])
    with pytest.raises(BracketError):
        loadpull.p1db(pin, pout)


def test_next_long_level_goes_up_when_short_and_down_when_past():
    up = loadpull.plan_next([-3.0, -2.0], [0.4, 0.6])
    assert -2.0 + 0.25 <= up <= -2.0 + 2.0
    down = loadpull.plan_next([1.0, 2.0], [1.2, 1.4])
    assert 1.0 - 2.0 <= down <= 1.0 - 0.25
    assert loadpull.plan_next([0.5], [1.3]) < 0.5


def test_a_flat_drop_takes_a_longer_step():
    # the settled drop at fast_cold rises only about 0.09 dB a dB
    step = loadpull.plan_next([-3.0, -2.0], [0.76, 0.85]) + 2.0
    assert step > 1.5


def test_bracket_within_1db_ends_the_levels():
    assert loadpull.plan_next([-1.0, 0.0], [0.8, 1.1]) is None
    assert loadpull.plan_next([0.0, -1.0, 2.0], [1.1, 0.8, 1.6]) is None


def test_wide_bracket_is_split_into_parts_within_1db():
    middle = loadpull.plan_next([-1.5, 0.0], [0.5, 1.5])
    assert middle == pytest.approx(-0.75)
    assert loadpull.plan_next([-1.5, middle, 0.0], [0.5, 0.9, 1.5]) is None


def test_later_long_levels_are_held_shorter():
    assert loadpull.hold_after(None, 0.0) == pytest.approx(5 * 5.2e-9)
    assert loadpull.hold_after(0.0, 1.0) == pytest.approx(2 * 5.2e-9)
    assert loadpull.hold_after(0.0, -2.0) == pytest.approx(3 * 5.2e-9)


# TUNER

FEED = {1: 1 / complex(20, 380), 2: 1 / complex(30, 760), 3: 1 / complex(40, 1100)}


@pytest.mark.parametrize("step", [None, 1 / loadpull.FREQUENCY / 64])
@pytest.mark.parametrize("load", [complex(4, 0), complex(8, 3), complex(16, -5)])
def test_tuner_presents_the_three_targets(load, step):
    targets = {1: 1 / load, 2: 1 / complex(2, -9), 3: 1 / complex(1.5, 6)}
    values = loadpull.solve_tuner(targets, FEED, step)
    for k in (1, 2, 3):
        assert loadpull.tuner_impedance(values, FEED, k, step) == pytest.approx(
            1 / targets[k], rel=1e-9)
        assert values[k][0] > 0 and values[k][1] > 0


def test_integrator_makes_elements_look_larger():
    step = 1 / loadpull.FREQUENCY / 64
    assert loadpull.dispersion(1, step) == pytest.approx(1 + (math.pi / 64) ** 2 / 3, rel=1e-4)
    assert loadpull.dispersion(3, step) > loadpull.dispersion(2, step) > 1


def test_tuner_refuses_a_load_with_negative_resistance():
    targets = {1: 1 / complex(-1, 0), 2: 1 / complex(2, -9), 3: 1 / complex(1.5, 6)}
    with pytest.raises(LoadPullError):
        loadpull.solve_tuner(targets, FEED)


# GRID

def test_grid_covers_4_to_16_ohm():
    gammas = loadpull.grid()
    assert len(gammas) == 19
    loads = [loadpull.impedance(gamma) for gamma in gammas]
    assert min(load.real for load in loads) == pytest.approx(4.0)
    assert max(load.real for load in loads) == pytest.approx(16.0)
    assert max(abs(load.imag) for load in loads) < 7
    assert gammas[0] == 0


# CORE WIRING

CORE = ".subckt pa_core drv_b drv_c out_b out_c ib_drv ib_out vss\n.ends pa_core\n"
TOP = """.subckt ricker_tx rfin rfout vcc iref vss
xmatch_23 drv_c out_b vcc vss pa_match_23
xcore core_drv_b core_drv_c core_out_b core_out_c ib_drv ib_out core_vss pa_core
xmatch_out out_c rfout vcc vss pa_match_out
xwire_out_b out_b core_out_b ind_q15 l=5p        ; base
{collector}
xwire_vss core_vss vss ind_q15 l=2p
.ends ricker_tx
"""


def test_wiring_is_taken_by_name_with_its_orientation():
    wiring = loadpull.core_wiring(TOP.format(collector="xwire_out_c core_out_c out_c ind_q15 l=18p"),
                                  CORE)
    assert loadpull.wiring_element(wiring["c"], "arr", "c") == "xw arr c ind_q15 l=18p"
    turned = loadpull.core_wiring(TOP.format(collector="xwire_out_c out_c core_out_c ind_q15 l=18p"),
                                  CORE)
    assert loadpull.wiring_element(turned["c"], "arr", "c") == "xw c arr ind_q15 l=18p"
    assert loadpull.wiring_element(wiring["b"], "match", "core") == "xw match core ind_q15 l=5p"
    assert loadpull.wiring_element(wiring["vss"], "core", "vss") == "xw core vss ind_q15 l=2p"


def test_ground_wiring_may_be_absent_or_a_plain_element():
    top = TOP.format(collector="xwire_out_c core_out_c out_c ind_q15 l=18p")
    short = top.replace("ib_out core_vss pa_core", "ib_out vss pa_core").replace(
        "xwire_vss core_vss vss ind_q15 l=2p\n", "")
    assert loadpull.wiring_element(loadpull.core_wiring(short, CORE)["vss"], "core", "vss") \
        == "vw core vss dc 0"
    plain = top.replace("xwire_vss core_vss vss ind_q15 l=2p", "lvias vss core_vss 2p")
    assert loadpull.wiring_element(loadpull.core_wiring(plain, CORE)["vss"], "core", "vss") \
        == "lw vss core 2p"


def test_ground_wiring_is_the_arrays_where_the_driver_has_its_own():
    core = CORE.replace("ib_out vss\n", "ib_out vss drv_vss\n")
    top = TOP.format(collector="xwire_out_c core_out_c out_c ind_q15 l=18p").replace(
        "core_vss pa_core", "core_vss core_drv_vss pa_core").replace(
        "xwire_vss core_vss vss ind_q15 l=2p\n",
        "xwire_vss core_vss vss ind_q15 l=2p\nxwire_drv_vss core_drv_vss vss ind_q15 l=0.4p\n")
    wiring = loadpull.core_wiring(top, core)
    assert loadpull.wiring_element(wiring["vss"], "core", "vss") == "xw core vss ind_q15 l=2p"


def test_project_circuits_give_the_core_wiring():
    root = loadpull.ROOT
    wiring = loadpull.core_wiring((root / loadpull.TOP).read_text(), (root / loadpull.CORE).read_text())
    assert set(wiring) == {"c", "b", "vss"}
    assert wiring["vss"] is not None


@pytest.mark.parametrize("collector", [
    "",                                                       # missing
    "xwire_out_c core_out_c out_c ind_q15 l=18p\nxwire_out_c core_out_c out_c ind_q15 l=9p",
    "xwire_out_c core_out_c rfout ind_q15 l=18p",             # wrong net
])
def test_collector_wiring_not_found_once_fails_loudly(collector):
    with pytest.raises(LoadPullError, match="xwire_out_c"):
        loadpull.core_wiring(TOP.format(collector=collector), CORE)


def test_two_elements_between_the_base_nets_fail():
    top = TOP.format(collector="xwire_out_c core_out_c out_c ind_q15 l=18p").replace(
        "; base", "\nxwire_out_b2 out_b core_out_b ind_q15 l=5p")
    with pytest.raises(LoadPullError, match="2 elements"):
        loadpull.core_wiring(top, CORE)


# TABLES

META = {"corner": "slow_hot", "vdd": "1.08", "points": 2, "cpu_s": "812.5", "circuits": "0123456789ab"}


def table_rows():
    rows = []
    for index in range(2):
        gamma = loadpull.grid()[index]
        load = loadpull.impedance(gamma)
        rows.append({"feed": "rppd_8", "feed_ohm": 8.8, "index": index, "gamma_re": gamma.real,
                     "gamma_im": gamma.imag, "r_ohm": load.real, "x_ohm": load.imag,
                     "status": "ok", "gain_ss_db": 8.4, "p1db_dbm": 5.9 + index,
                     "peak_v": 1.1, "long_levels": 2, "cpu_s": 30.0})
    return rows


def test_table_round_trip(tmp_path):
    path = tmp_path / "slow_hot.csv"
    loadpull.write_table(path, META, table_rows())
    meta, rows = loadpull.read_table(path)
    assert meta["cpu_s"] == pytest.approx(812.5)
    assert [row["p1db_dbm"] for row in rows] == pytest.approx([5.9, 6.9])
    assert rows[1]["index"] == 1


@pytest.mark.parametrize("garble", [
    lambda lines: lines[1:],                                          # no meta data
    lambda lines: [lines[0], lines[1].replace("peak_v", "peak")] + lines[2:],
    lambda lines: lines[:2] + [lines[2].replace(",ok,", ",ok,x,")] + lines[3:],
    lambda lines: lines[:2] + [lines[2].replace("5.9", "five")] + lines[3:],
    lambda lines: lines[:3],                                          # a point missing
    lambda lines: lines + [lines[2]],                                 # a point twice
    lambda lines: [lines[0].replace("cpu_s=812.5", "cpu_s=")] + lines[1:],
    lambda lines: [lines[0].replace("circuits=0123456789ab", "")] + lines[1:],
    lambda lines: lines[:2] + [lines[2].replace("5.9", "nan")] + lines[3:],
])
def test_garbled_table_fails(tmp_path, garble):
    path = tmp_path / "slow_hot.csv"
    loadpull.write_table(path, META, table_rows())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(LoadPullError):
        loadpull.read_table(path)


# INTERPOLATED CHOICE

def test_interpolated_choice_lies_on_the_peak_contour():
    gammas = loadpull.grid()
    # power rises with Re gamma and falls with |Im gamma|; the peak rises with Re gamma
    powers = [5 + 10 * g.real - 2 * abs(g.imag) for g in gammas]
    peaks = [1.45 + 0.5 * g.real for g in gammas]
    gamma, power, peak = loadpull.propose(gammas, powers, peaks, limit=1.50)
    assert gamma.real == pytest.approx(0.1, abs=0.003)
    assert gamma.imag == pytest.approx(0.0, abs=0.003)
    assert peak <= 1.50
    assert power == pytest.approx(6.0, abs=0.03)


def test_interpolated_choice_when_no_place_is_under_the_limit():
    gammas = loadpull.grid()
    assert loadpull.propose(gammas, [5.0] * len(gammas), [1.6] * len(gammas)) is None


def test_interpolation_outside_the_points_fails():
    gammas = loadpull.grid()
    values = [g.real for g in gammas]
    assert loadpull.interpolate(gammas, values, complex(0.1, 0.05)) == pytest.approx(0.1)
    with pytest.raises(LoadPullError):
        loadpull.interpolate(gammas, values, complex(0.6, 0))


def test_circuits_hash_ignores_comments_but_not_values():
    text = "* The cells of bench loadpull\n.subckt a x y\nr1 x y 5 ; note\n.ends a\n"
    same = "* The cells of bench loadpull_confirm\n.subckt a x y\nr1  x y 5\n.ends a\n"
    other = text.replace("r1 x y 5", "r1 x y 6")
    assert loadpull.circuits_hash(text) == loadpull.circuits_hash(same)
    assert loadpull.circuits_hash(text) != loadpull.circuits_hash(other)
