"""Power-down figures of the amplifier from the raw files of its enable benches."""

import os
import sys
from pathlib import Path

import numpy as np

from ricker_tx import rawfile, sparams

SUPPLY = "i(vsup)"
ENABLE = "v(enable)"
COLLECTOR = "v(xdut.core_out_c)"
ENABLE_THRESHOLD = 0.6  # V, half the control's 1.2 V level
WAKE_BAND = 0.02  # relative to the final idle current
SHUT_LIMIT = 10e-6  # A
FINAL_WINDOW = 100e-9  # s, end of the on-phase that gives the final idle current
FINAL_SETTLE = 2e-3  # relative, between the last two final windows
OFF_WINDOW = 50e-9  # s, end of a run that must stay under the shut-down limit
PD_WINDOW = 50e-9  # s
PD_SETTLE = 0.01  # relative, or PD_FLOOR, between the last two windows
PD_FLOOR = 10e-9  # A
MODE_WINDOW = 10e-9  # s, end of the driven on-phase
MODE_TAIL = 5e-9  # s, least driven time after en falls
MODE_SETTLE = 0.01  # relative
CARRIER = 61.5e9  # Hz
CSV_STEP = 0.5e-9  # s, grid of the undriven current table


class PowerDownError(Exception):
    pass


# EDGES AND WINDOWS

def edges(time, enable):
    """Times at which the enable source crosses half its level, as (rising, falling) lists."""
    high = enable > ENABLE_THRESHOLD
    rising, falling = [], []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        v0, v1 = enable[index], enable[index + 1]
        crossing = time[index] + (ENABLE_THRESHOLD - v0) / (v1 - v0) * (time[index + 1] - time[index])
        (rising if high[index + 1] else falling).append(float(crossing))
    return rising, falling


def one_cycle(time, enable):
    """The single rising edge and the falling edge after it."""
    rising, falling = edges(time, enable)
    if len(rising) != 1 or len(falling) != 1:
        raise PowerDownError(f"en rises {len(rising)} and falls {len(falling)} times, once each is expected")
    if falling[0] <= rising[0]:
        raise PowerDownError("en falls before it rises")
    return rising[0], falling[0]


def window_mean(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise PowerDownError(f"too few points from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settled(time, values, end, window, relative, floor=0.0):
    """Mean of the window ending at end, failing if it moved from the window before."""
    last = window_mean(time, values, end - window, end)
    before = window_mean(time, values, end - 2 * window, end - window)
    if abs(last - before) > max(relative * abs(last), floor):
        raise PowerDownError(f"the supply current still moves before {end * 1e9:.1f} ns "
                             f"({before * 1e3:.5g} then {last * 1e3:.5g} mA)")
    return last


def last_outside(time, inside, start, end):
    """Time after which every sample from start to end is inside, interpolated to the next sample."""
    span = (time >= start) & (time <= end)
    outside = np.flatnonzero(span & ~inside)
    if outside.size == 0:
        return None
    index = outside[-1]
    return float(time[min(index + 1, time.size - 1)])


# FIGURES

def wake_figures(time, current, enable):
    """Wake-up and shut-down times of one enable cycle without drive, from the supply current."""
    rise, fall = one_cycle(time, enable)
    if fall - rise < 3 * FINAL_WINDOW:
        raise PowerDownError(f"the on-phase lasts {(fall - rise) * 1e9:.0f} ns, too short for its final value")
    if time[-1] - fall < 2 * OFF_WINDOW:
        raise PowerDownError(f"the run ends {(time[-1] - fall) * 1e9:.0f} ns after en falls, too soon to judge")

    final = settled(time, current, fall, FINAL_WINDOW, FINAL_SETTLE)
    if final <= 0:
        raise PowerDownError("no idle supply current flows with en high")
    before = window_mean(time, current, max(time[0], rise - OFF_WINDOW), rise)
    if abs(before) > 0.1 * final:
        raise PowerDownError(f"{before * 1e3:.3g} mA already flows before en rises")

    band = np.abs(current - final) <= WAKE_BAND * final
    settle = last_outside(time, band, rise, fall)
    if settle is None or settle > fall - FINAL_WINDOW:
        raise PowerDownError("the idle current does not stay within its band before the final window")

    quiet = np.abs(current) < SHUT_LIMIT
    off = last_outside(time, quiet, fall, time[-1])
    if off is None:
        raise PowerDownError("the supply current is already under the limit as en falls")
    if off > time[-1] - OFF_WINDOW:
        raise PowerDownError("the supply current does not stay under the limit before the run ends")
    return {"wake_up_ns": (settle - rise) * 1e9, "shut_down_ns": (off - fall) * 1e9,
            "idle_ma": final * 1e3}


def pd_figures(time, current, enable):
    if np.any(enable > ENABLE_THRESHOLD):
        raise PowerDownError("en is high during the power-down run")
    end = float(time[-1])
    return {"pd_current_ua": settled(time, current, end, PD_WINDOW, PD_SETTLE, PD_FLOOR) * 1e6}


def period_means(time, values, period=1 / CARRIER):
    """Mean of each whole carrier period, at the period's centre."""
    starts = np.arange(time[0], time[-1] - period, period)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    at_start = np.interp(starts, time, integral)
    at_end = np.interp(starts + period, time, integral)
    return starts + period / 2, (at_end - at_start) / period


def mode_figures(time, current, enable, collector):
    """Highest output collector voltage over a driven enable cycle."""
    rise, fall = one_cycle(time, enable)
    if time[-1] - fall < MODE_TAIL:
        raise PowerDownError(f"the run ends {(time[-1] - fall) * 1e9:.1f} ns after en falls, too soon")
    centres, means = period_means(time, current)
    settled(centres, means, fall, MODE_WINDOW, MODE_SETTLE)
    if abs(means[-1]) >= SHUT_LIMIT:
        raise PowerDownError(f"the amplifier still draws {means[-1] * 1e3:.3g} mA when the run ends")
    peak = int(np.argmax(collector))
    return {"mode_peak_v": float(collector[peak]), "mode_peak_at_ns": float(time[peak] - rise) * 1e9,
            "mode_on_peak_v": float(np.max(collector[(time >= rise) & (time <= fall)]))}


# TABLES

def write_current(path, source, time, current):
    lines = [f"# ricker_tx supply current, written by ricker_tx.power_down from {source}",
             "time_ns,supply_ma"]
    lines += [f"{t * 1e9:.4f},{i * 1e3:.6g}" for t, i in zip(time, current)]
    partial = Path(str(path) + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)


def band_max_s21_db(network):
    try:
        band = sparams._span(network.f, *sparams.BAND, "band")
    except sparams.SParameterError as error:
        raise PowerDownError(str(error)) from error
    return float(np.max(sparams._db(network.s[band, 1, 0])))


# COMMAND

def _plot(folder, name, names):
    try:
        plot = rawfile.last_plot(folder / name)
        return [plot.scale] + [plot[variable] for variable in names]
    except (rawfile.RawFileError, KeyError) as error:
        raise PowerDownError(str(error)) from error


def run(kind, folder):
    if kind == "wake":
        time, supply, enable = _plot(folder, "wake.raw", [SUPPLY, ENABLE])
        values = wake_figures(time, -supply, enable)
        grid = np.arange(time[0], time[-1], CSV_STEP)
        write_current(folder / "wake_current.csv", "wake.raw", grid, np.interp(grid, time, -supply))
        return values
    if kind == "pd":
        time, supply, enable = _plot(folder, "pd.raw", [SUPPLY, ENABLE])
        return pd_figures(time, -supply, enable)
    if kind == "mode":
        time, supply, enable, collector = _plot(folder, "mode.raw", [SUPPLY, ENABLE, COLLECTOR])
        values = mode_figures(time, -supply, enable, collector)
        centres, means = period_means(time, -supply)
        write_current(folder / "mode_current.csv", "mode.raw, one carrier period a row", centres, means)
        return values
    if kind == "isolation":
        try:
            network = sparams.load(folder)
        except sparams.SParameterError as error:
            raise PowerDownError(str(error)) from error
        return {"s21_off_max_db": band_max_s21_db(network)}
    raise PowerDownError(f"unknown run '{kind}', give wake, pd, mode or isolation")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or len(argv) > 2:
        print("power_down: give the run (wake, pd, mode or isolation) and optionally its folder",
              file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"power_down: no run folder '{folder}'", file=sys.stderr)
        return 2
    try:
        values = run(argv[0], folder)
    except PowerDownError as error:
        print(f"power_down: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"power_down: cannot write the current table: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
