"""Detector benches of the whole amplifier: supply current, settling and the tap's loading."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from ricker_tx import compress, compress_bench, detector, fft, probes
from ricker_tx.compress import FREQUENCY, CompressionError
from ricker_tx.compress_bench import BenchError

TOP = Path("circuits") / "ricker_tx.spice"
DETECTOR = "xdetector"
# The tap and its feed, which the loading bench takes out of a copy of the top level
TAP_INSTANCES = ("xdetector", "xwire_det", "xcwire_det")
SUPPLY_PROBES = (("vcc", DETECTOR), ("en", DETECTOR))

# REFERENCE WITHOUT THE DETECTOR
# pa_match_out as it was tuned for the same load with no tap on the port. The loading bench
# compares against the amplifier without the detector, not against the tapped network with
# the tap taken off, which is detuned and would charge the retune to the detector.
MATCH = "pa_match_out"
UNTAPPED_MATCH = {"xlseries": "l=49p", "xcshunt": "w=8.21u l=8.21u", "xcblock": "w=18.65u l=18.65u"}
SUPPLY_CURRENTS = ("i(v.xdut.vprobe_vcc)", "i(v.xdut.vprobe_en)")

QUIET_STOP = 20e-9
QUIET_WINDOW = 5e-9
QUIET_STEP = 10e-12

# SETTLING PLAN
# The drive steps 10 dB down from the corner's input P1dB and back. The first level also
# carries the amplifier's own thermal settling, so it is held longest.
STEP_DB = 10.0
FIRST_HOLD = 15e-9
STEP_HOLD = 20e-9
SETTLE_LIMIT_DB = 0.5
FINAL_WINDOW = 1e-9
# The final value counts only where the trace has flattened: its two halves of the final window
# must agree within a tenth of the limit.
DRIFT_FRACTION = 0.1
SAMPLE = 0.1e-9
SETTLE_SAVED = ["v(rfout)", "v(det)", "v(ref)"]


# TOP-LEVEL COPIES

def untapped(text, instances=TAP_INSTANCES):
    """The top level with the detector, its tap and its feed taken out."""
    kept, removed = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in instances:
            removed.add(words[0].lower())
            continue
        kept.append(line)
    missing = sorted(set(instances) - removed)
    if missing:
        raise BenchError(f"the top level has no {', '.join(missing)}")
    return "\n".join(kept) + "\n"


def untapped_match(text, values=UNTAPPED_MATCH, cell=MATCH):
    """The netlist with the elements of one subcircuit given other sizes."""
    lines, inside, changed = text.splitlines(), False, set()
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword in values:
            if keyword in changed:
                raise BenchError(f"{cell} holds {keyword} twice")
            body = line.split(";")[0].split()
            sized = [word for word in body if "=" not in word]
            lines[number] = " ".join(sized + values[keyword].split())
            changed.add(keyword)
    missing = sorted(set(values) - changed)
    if missing:
        raise BenchError(f"the netlist's {cell} has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def top_file(circuits):
    tops = [path for path in circuits
            if re.search(r"^\.subckt\s+ricker_tx\b", path.read_text(), re.IGNORECASE | re.MULTILINE)]
    if len(tops) != 1:
        raise BenchError(f"{len(tops)} of the circuit files define ricker_tx, not one")
    return tops[0]


def _top_copy(folder, name, text, circuits):
    copy = folder / name
    copy.write_text(text)
    top = top_file(circuits)
    return [copy if path == top else path for path in circuits]


# MEASUREMENT, PURE

def settling_time(time, power_dbm, start, end, limit_db=SETTLE_LIMIT_DB, final_window=FINAL_WINDOW):
    """Time from start until power_dbm stays within limit_db of its mean over the last final_window.

    Returns the time and the final value. A trace that is still outside the limit in the final
    window, or still moving there, has not settled, which is an error.
    """
    time, power_dbm = np.asarray(time, dtype=float), np.asarray(power_dbm, dtype=float)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"no samples between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    final_samples = inside & (time >= end - final_window)
    early = final_samples & (time < end - final_window / 2)
    late = final_samples & (time >= end - final_window / 2)
    final = float(np.mean(power_dbm[final_samples]))
    drift = float(np.mean(power_dbm[late]) - np.mean(power_dbm[early]))
    outside = inside & (np.abs(power_dbm - final) > limit_db)
    if np.any(outside & final_samples) or abs(drift) > DRIFT_FRACTION * limit_db:
        raise BenchError(f"the reading is not settled within {limit_db:g} dB by {end * 1e9:.2f} ns "
                         f"(it moves {drift:+.3f} dB over the last {final_window * 0.5e9:g} ns)")
    if not np.any(outside):
        return 0.0, final
    last = int(np.flatnonzero(outside)[-1])
    return float(time[last + 1] - start), final


def sliding_average(time, signal, width):
    """Mean of the signal over the width before each of an even grid of times."""
    grid = np.arange(time[0] + width, time[-1], SAMPLE)
    if grid.size == 0:
        raise BenchError("the run is shorter than one averaging window")
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))])
    area = np.interp(grid, time, cumulative) - np.interp(grid - width, time, cumulative)
    return grid, area / width


# BENCHES

def current(folder, header, netlist, circuits, divisor):
    top = probes.probed(top_file(circuits).read_text(), SUPPLY_PROBES)
    circuits = _top_copy(folder, "ricker_tx_probed.spice", top, circuits)
    saved = ["v(det)", "v(ref)", *SUPPLY_CURRENTS]
    text = compress_bench.deck(header, netlist, circuits, [(0.0, 0.0), (QUIET_STOP, 0.0)], QUIET_STOP,
                               QUIET_STEP, "quiet.raw", saved, title="detector: supply current with no drive")
    plot, seconds = compress_bench.simulate(folder, "quiet", text, QUIET_STOP)
    window = plot.scale >= QUIET_STOP - QUIET_WINDOW
    supply = sum(np.mean(plot[name][window]) for name in SUPPLY_CURRENTS)
    offset = np.mean(plot["v(det)"][window] - plot["v(ref)"][window])
    print(f"detector: quiet run took {seconds:.1f} s of CPU", file=sys.stderr)
    return {"det_current_ua": 1e6 * supply, "det_offset_mv": 1e3 * offset}


def settling(folder, header, netlist, circuits, divisor):
    tmax = 1 / FREQUENCY / divisor
    search_steps = [(pin, compress_bench.SEARCH_HOLD)
                    for pin in compress.grid_levels(compress_bench.SEARCH_TOP_DBM)]
    corners, levels = compress.staircase(search_steps)
    stop = levels[-1].end
    plot, search_seconds = compress_bench.simulate(
        folder, "search", compress_bench.deck(header, netlist, circuits, corners, stop, tmax, "search.raw",
                                              ["v(rfout)"]), stop)
    search = compress_bench.measure(plot, levels, guard=False, full=False)
    high, _ = compress.crossing(search.pin_dbm, search.pout_dbm - search.pin_dbm)

    steps = [(high, FIRST_HOLD), (high - STEP_DB, STEP_HOLD), (high, STEP_HOLD)]
    corners, levels = compress.staircase(steps)
    stop = levels[-1].end
    plot, step_seconds = compress_bench.simulate(
        folder, "step", compress_bench.deck(header, netlist, circuits, corners, stop, tmax, "step.raw",
                                            SETTLE_SAVED, title="detector: 10 dB drive steps"), stop)
    curve = detector.read_curve(detector.CURVE)
    period = 1 / FREQUENCY
    grid, reading = sliding_average(plot.scale, plot["v(det)"] - plot["v(ref)"], compress.PERIODS * period)
    # The first level charges the detector from its idle reading, which lies under the curve.
    judged = grid >= levels[1].start
    grid, reading = grid[judged], reading[judged]
    power = np.array([detector.read_power(curve, value) for value in reading])
    output = np.array([compress.load_power_dbm(fft.harmonic(plot.scale, plot["v(rfout)"], FREQUENCY,
                                                            compress.PERIODS, end=when))
                       for when in grid])

    figures = {}
    for name, level in (("down", levels[1]), ("up", levels[2])):
        read_time, read_final = settling_time(grid, power, level.start, level.end)
        out_time, out_final = settling_time(grid, output, level.start, level.end)
        figures[f"det_settle_{name}_ns"] = 1e9 * read_time
        figures[f"pout_settle_{name}_ns"] = 1e9 * out_time
        figures[f"det_final_{name}_error_db"] = read_final - out_final
    figures["det_settling_ns"] = max(figures["det_settle_down_ns"], figures["det_settle_up_ns"])
    print(f"detector: steps between {high:.2f} and {high - STEP_DB:.2f} dBm, "
          f"{search_seconds + step_seconds:.1f} s of ngspice CPU", file=sys.stderr)
    return figures


def loading(folder, header, netlist, circuits, divisor):
    bare = _top_copy(folder, "ricker_tx_untapped.spice", untapped(top_file(circuits).read_text()), circuits)
    cells = folder / "cells_untapped.spice"
    cells.write_text(untapped_match(Path(netlist).read_text()))
    tapped = compress_bench.run(circuits, divisor, work="tapped")["op1db_dbm"]
    without = compress_bench.run(bare, divisor, work="untapped", tapped=False, netlist=cells)["op1db_dbm"]
    return {"op1db_tapped_dbm": tapped, "op1db_untapped_dbm": without,
            "det_loading_db": abs(tapped - without)}


BENCHES = {"current": current, "settling": settling, "loading": loading}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ricker_tx.detector_bench",
                                     description="Detector benches of the whole amplifier.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--circuit", action="append", type=Path,
                        help="circuit file to include in place of ricker_tx (repeatable)")
    parser.add_argument("--divisor", type=int, default=64, help="largest step as a fraction of the period")
    args = parser.parse_args(argv)
    circuits = [path.resolve() for path in args.circuit] if args.circuit else [Path.cwd() / TOP]
    try:
        folder, header, netlist = compress_bench._environment()
        for path in circuits:
            if not path.is_file():
                raise BenchError(f"{path}: no such circuit file")
        figures = BENCHES[args.bench](folder, header, netlist, circuits, args.divisor)
    except (BenchError, CompressionError, detector.DetectorError, fft.WindowError, probes.ProbeError,
            KeyError, OSError) as error:
        print(f"detector {args.bench}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
