"""Sweep of every load at one corner: the grid and the confirming step."""

import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ricker_tx import compress, fft, rawfile
from ricker_tx.compress import CompressionError
from ricker_tx.loadpull.choice import (CONFIRM_WITHIN_DB, PEAK_CORNER, PEAK_VDD, _grids,
                                       interpolate, proposals)
from ricker_tx.loadpull.drive import (LADDER_HOLD, LADDER_LEVELS, LADDER_STOP_DB,
                                      MAX_LONG_LEVELS, REFERENCE_HOLDS, REFERENCE_LEVELS,
                                      hold_after, p1db, plan_next)
from ricker_tx.loadpull.errors import LoadPullError
from ricker_tx.loadpull.loads import FREQUENCY, REFERENCE_OHM, _ohm, amplitude, grid, impedance
from ricker_tx.loadpull.netlist import CORE, TOP, circuits_hash, core_wiring
from ricker_tx.loadpull.session import POINT_CONTROL, Bench, Session, setup
from ricker_tx.loadpull.tables import TABLES, _figure, write_table
from ricker_tx.loadpull.tuner import Feed, feeds


LOAD_TOLERANCE = 0.01                # the fundamental load in the transient, against the aim
WORKERS = 2


def _fundamentals(plot, level, guard):
    time = plot.scale
    if guard:
        voltage = compress.settled_fundamental(time, plot["v(arr)"], level, name="v(arr)")
        current = compress.settled_fundamental(time, plot["i(vprobearr)"], level,
                                               name="i(vprobearr)")
    else:
        window = dict(frequency=FREQUENCY, periods=compress.PERIODS, end=level.end)
        voltage = fft.harmonic(time, plot["v(arr)"], **window)
        current = fft.harmonic(time, plot["i(vprobearr)"], **window)
    power = 0.5 * (voltage * np.conj(current)).real
    if power <= 0:
        raise LoadPullError(f"no power leaves the array at {level.pin_dbm:.2f} dBm")
    return float(compress.dbm(power))


def _load(plot, level, order=1):
    """Load at the array side of the wiring over the level's last window."""
    window = dict(frequency=FREQUENCY, periods=compress.PERIODS, end=level.end, order=order)
    voltage = fft.harmonic(plot.scale, plot["v(arr)"], **window)
    current = fft.harmonic(plot.scale, plot["i(vprobearr)"], **window)
    return complex(voltage / current)


def _window_figures(plot, level):
    time = plot.scale
    window = dict(frequency=FREQUENCY, periods=compress.PERIODS, end=level.end)
    return {
        "peak": fft.peak(time, plot["v(arr)"], **window),
        "vc_dc": fft.average(time, plot["v(arr)"], **window),
        "supply": -fft.average(time, plot["i(vsupply)"], **window),
        "drop": fft.average(time, plot["v(vcc)"] - plot["v(xtuner.xfeed.cold)"], **window),
    }


@dataclass
class Point:
    feed: Feed
    index: int
    gamma: complex
    status: str = "ok"
    figures: dict = field(default_factory=dict)
    cpu: float = 0.0
    levels: int = 0


class Offsets:
    """Learned shifts from an estimate of the 1 dB drive to the settled one, by kind."""

    def __init__(self):
        self.values = {}
        self.lock = threading.Lock()

    def add(self, kind, value):
        with self.lock:
            self.values.setdefault(kind, []).append(value)

    def current(self, kind):
        with self.lock:
            values = self.values.get(kind)
            return float(np.median(values)) if values else 0.0


def sweep_point(bench, feed, state, index, gamma, offsets, hints=None):
    """One transient of one load, level by level to its own 1 dB point.

    The reference levels come first. Without a hint (the settled 1 dB drive of the same load
    at the first feed), a ladder of short levels estimates the 1 dB drive. The first long level
    sits at the estimate moved by the median shift learned so far for its kind, and later ones
    go up or down until two of them bracket the 1 dB point.
    """
    point = Point(feed, index, gamma)
    name = f"{feed.label}/p{index:02d}"
    target = impedance(gamma)
    session = None
    try:
        if index in state["unreachable"]:
            raise LoadPullError(state["unreachable"][index])
        session = Session(bench, name, bench.point_deck(
            state["parts"], state["iref"], state["tuners"][index], state["match"],
            amplitude(REFERENCE_LEVELS[0]), POINT_CONTROL))

        # REFERENCE LEVELS
        reference_pin, reference_pout = [], []
        for pin, hold in zip(REFERENCE_LEVELS, REFERENCE_HOLDS):
            plot, level = session.level(pin, hold)
            reference_pin.append(pin)
            reference_pout.append(_fundamentals(plot, level, guard=True))
        presented = _load(plot, level)
        if abs(presented - target) > LOAD_TOLERANCE * abs(target):
            raise LoadPullError(f"the transient presents {_ohm(presented)} ohm, not "
                                f"{_ohm(target)} ohm")
        gains = np.array(reference_pout) - np.array(reference_pin)
        gain_ss, _ = compress.small_signal_gain(np.array(reference_pin), gains,
                                                REFERENCE_LEVELS)

        # ESTIMATE
        hint = hints.get(index) if hints is not None else None
        if hint is None:
            kind = "search"
            pins, pouts = list(reference_pin), list(reference_pout)
            for pin in LADDER_LEVELS:
                plot, level = session.level(pin, LADDER_HOLD)
                pins.append(pin)
                pouts.append(_fundamentals(plot, level, guard=False))
                if gain_ss - (pouts[-1] - pin) >= LADDER_STOP_DB:
                    break
            pins = np.array(pins)
            estimate, _ = compress.crossing(pins, np.array(pouts) - pins,
                                            references=REFERENCE_LEVELS)
        else:
            kind = "hint"
            estimate = hint

        # LONG LEVELS
        long_pin, long_pout = [], []
        figures = {key: [] for key in ("peak", "vc_dc", "supply", "drop")}
        pin = estimate + offsets.current((feed.label, kind))
        previous = None
        result = None
        while len(long_pin) < MAX_LONG_LEVELS:
            plot, level = session.level(pin, hold_after(previous, pin))
            long_pin.append(pin)
            long_pout.append(_fundamentals(plot, level, guard=True))
            for key, value in _window_figures(plot, level).items():
                figures[key].append(value)
            previous = pin
            drops = [gain_ss - (pout - pin_) for pin_, pout in zip(long_pin, long_pout)]
            pin = plan_next(long_pin, drops)
            if pin is None:
                values = {key: [np.nan] * len(reference_pin) + series
                          for key, series in figures.items()}
                result = p1db(reference_pin + long_pin, reference_pout + long_pout, values)
                break
        if result is None:
            raise LoadPullError(f"{MAX_LONG_LEVELS} long levels did not bracket the 1 dB "
                                f"point (drops {', '.join(f'{d:.2f}' for d in drops)} dB)")
        offsets.add((feed.label, kind), result["pin_1db"] - estimate)
        if hints is not None and hint is None:
            hints.setdefault(index, result["pin_1db"])
        result["load"] = presented
        result["load_2f0"] = _load(plot, level, order=2)
        result["estimate"] = estimate
        result["trace"] = " ".join(f"{pin_:.2f}:{drop:.3f}" for pin_, drop in zip(long_pin, drops))
        point.figures = result
        point.levels = len(long_pin)
    except (LoadPullError, CompressionError, fft.WindowError, rawfile.RawFileError,
            OSError) as error:
        point.status = f"failed: {error}".replace(",", ";")
    finally:
        if session is not None:
            point.cpu += session.close()
    return point


def row_of(point, state):
    figures = point.figures
    load = impedance(point.gamma)
    row = {"feed": point.feed.label, "feed_ohm": state["feed_ohm"], "index": point.index,
           "gamma_re": point.gamma.real, "gamma_im": point.gamma.imag,
           "r_ohm": load.real, "x_ohm": load.imag, "status": point.status,
           "long_levels": point.levels, "cpu_s": point.cpu}
    if point.status == "ok":
        row.update({"gain_ss_db": figures["gain_ss"],
                    "reference_diff_db": figures["reference_diff"],
                    "pin_1db_dbm": figures["pin_1db"], "p1db_dbm": figures["pout_1db"],
                    "peak_v": figures["peak"], "vc_dc_v": figures["vc_dc"],
                    "supply_ma": figures["supply"] * 1e3, "feed_drop_v": figures["drop"],
                    "bracket_db": figures["width"],
                    "r_tran_ohm": figures["load"].real, "x_tran_ohm": figures["load"].imag,
                    "r_2f0_ohm": figures["load_2f0"].real,
                    "x_2f0_ohm": figures["load_2f0"].imag})
    return row


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoadPullError("missing environment: " + ", ".join(missing))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise LoadPullError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']}") from None
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"], vdd)


def run_corner(args):
    try:
        folder, header, netlist, corner, vdd = _environment()
    except LoadPullError as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 2

    confirm = args.step == "confirm"
    start_cpu = _child_cpu()
    try:
        top_text, core_text = TOP.read_text(), CORE.read_text()
        circuits = circuits_hash(Path(netlist).read_text(), top_text, core_text)
        wiring = core_wiring(top_text, core_text)
        supply = ""
        if corner == PEAK_CORNER and abs(vdd - PEAK_VDD) > 1e-9:
            supply = f".param vdd={PEAK_VDD}"
            print(f"loadpull: {corner} runs at {PEAK_VDD} V, not the corner's {vdd} V",
                  file=sys.stderr)
            vdd = PEAK_VDD
        bench = Bench(folder, header, netlist, wiring, supply)
        chosen_feeds = feeds(args.feed)
        offsets = Offsets()
        if confirm:
            # One point a feed: the interpolated choice, its 1 dB drive interpolated from
            # this corner's grid as the hint.
            tables = _grids()
            if corner not in tables:
                raise LoadPullError(f"no grid table of {corner} to confirm against")
            if tables[corner][0]["circuits"] != circuits:
                raise LoadPullError("the grid tables were made from other circuits; run the "
                                    "grids again")
            own = tables[corner][1]
            found = proposals(tables)
            if found:
                best = max(proposal[1] for proposal in found.values())
                found = {label: proposal for label, proposal in found.items()
                         if proposal[1] >= best - CONFIRM_WITHIN_DB}
            chosen_feeds = [feed for feed in chosen_feeds if feed.label in found]
            if not chosen_feeds:
                raise LoadPullError("no feed has an interpolated choice to confirm")
            loads = {feed.label: [found[feed.label][0]] for feed in chosen_feeds}
            hints = {}
            for feed in chosen_feeds:
                keys = sorted(key for key in own if key[0] == feed.label)
                hints[feed.label] = {0: interpolate(
                    [complex(own[key]["gamma_re"], own[key]["gamma_im"]) for key in keys],
                    [_figure(own[key], "pin_1db_dbm") for key in keys], found[feed.label][0])}
            tasks = [(feed, 0) for feed in chosen_feeds]
        else:
            # A new grid makes any earlier confirmation of this corner stale.
            (TABLES / f"{corner}_confirm.csv").unlink(missing_ok=True)
            gammas = grid()
            loads = {feed.label: gammas for feed in chosen_feeds}
            shared = {}
            hints = {feed.label: shared for feed in chosen_feeds}
            indices = range(len(gammas)) if not args.points else args.points
            tasks = [(feed, index) for feed in chosen_feeds for index in indices]

        states = {}
        for feed in chosen_feeds:
            states[feed.label] = setup(bench, feed, loads[feed.label])
            state = states[feed.label]
            print(f"loadpull: {corner} {feed.label}: feed {state['feed_ohm']:.2f} ohm, "
                  f"reference {state['iref'] * 1e3:.3f} mA from pa_bias, idle "
                  f"{state['idle_a'] * 1e3:.2f} mA at {state['vc_idle_v']:.3f} V, base "
                  f"{_ohm(state['base'])} ohm", file=sys.stderr)
            for index, reason in state["unreachable"].items():
                print(f"loadpull: {corner} {feed.label} p{index:02d}: {reason}", file=sys.stderr)
        state = states[chosen_feeds[0].label]
        print(f"loadpull: {corner}: pa_match_out presents {_ohm(state['match_f0'])} ohm at "
              f"the array, {_ohm(state['match_2f0'])} at 2f0 and {_ohm(state['match_3f0'])} "
              f"at 3f0, which the tuner keeps at every point; wiring {_ohm(state['wire_f0'])} "
              f"ohm at f0", file=sys.stderr)

        def work(task):
            feed, index = task
            point = sweep_point(bench, feed, states[feed.label], index,
                                loads[feed.label][index], offsets, hints[feed.label])
            load = impedance(point.gamma)
            what = "choice" if confirm else f"p{index:02d}"
            if point.status == "ok":
                print(f"loadpull: {corner} {feed.label} {what} {load.real:5.2f}"
                      f"{load.imag:+6.2f}j ohm: P1dB {point.figures['pout_1db']:6.2f} dBm, "
                      f"peak {point.figures['peak']:.3f} V, {point.cpu:.0f} s; estimate "
                      f"{point.figures['estimate']:.2f} dBm, long levels (dBm:drop dB) "
                      f"{point.figures['trace']}", file=sys.stderr)
            else:
                print(f"loadpull: {corner} {feed.label} {what} {load.real:5.2f}"
                      f"{load.imag:+6.2f}j ohm: {point.status}", file=sys.stderr)
            return point

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            points = list(pool.map(work, tasks))

        cpu = _child_cpu() - start_cpu
        rows = [row_of(point, states[point.feed.label]) for point in points]
        meta = {"corner": corner, "vdd": f"{vdd:g}",
                "temp": os.environ.get("SIGNOFF_TEMP", ""),
                "process": os.environ.get("SIGNOFF_PROCESS", ""),
                "reference_ohm": f"{REFERENCE_OHM:g}",
                "points": 1 if confirm else len(tasks) // len(chosen_feeds),
                "cpu_s": f"{cpu:.1f}", "circuits": circuits}
        table = TABLES / (f"{corner}_confirm.csv" if confirm else f"{corner}.csv")
        write_table(table, meta, rows)
    except (LoadPullError, CompressionError, rawfile.RawFileError, fft.WindowError,
            OSError) as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 1

    failed = [point for point in points if point.status != "ok"]
    print(f"loadpull: wrote {table}, {len(points) - len(failed)} points measured, "
          f"{len(failed)} failed", file=sys.stderr)
    figures = {"points": len(points), "failed_points": len(failed)}
    for feed in chosen_feeds:
        good = [point for point in points if point.feed == feed and point.status == "ok"]
        if not good:
            continue
        best = max(good, key=lambda point: point.figures["pout_1db"])
        short = feed.label.replace("rppd_", "r")
        figures[f"{short}_feed_ohm"] = states[feed.label]["feed_ohm"]
        figures[f"{short}_idle_ma"] = states[feed.label]["idle_a"] * 1e3
        figures[f"{short}_p1db_max_dbm"] = best.figures["pout_1db"]
        figures[f"{short}_peak_min_v"] = min(point.figures["peak"] for point in good)
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
