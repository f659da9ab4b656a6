"""Output power detector: the block bench's level plan and figures, and the nominal curve."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from ricker_tx import compress, rawfile
from ricker_tx.compress import FREQUENCY

# LEVEL PLAN
# One quiet level, then the port powers. The detector's input pulls the port about 0.2 dB under
# each level, so a top level at 14.5 dBm keeps 14 dBm inside the measured span.
LEVELS_DBM = (-10.0, -8.0, -6.0, -4.0, -2.0) + tuple(float(power) for power in range(0, 15)) + (14.5,)
RANGE_DBM = (0.0, 14.0)
HOLD = 8e-9  # s, about 2.8 emitter time constants with the ADC's 1 pF
RAMP = 100e-12
STEP = 0.5e-12
# The windows hold whole carrier periods, so that the ripple on det averages out.
WINDOW_PERIODS = 61
PORT_TOLERANCE_DB = 0.5
SETTLE_RELATIVE = 0.01
SETTLE_FLOOR = 20e-6  # V, for the quiet level where det - ref is only the offset
CURRENT_SETTLE = 0.01

DECK = Path("benches/det_range.sp")
RAW = "det_range.raw"
RANGE_CSV = "range.csv"
CURVE = Path(__file__).resolve().parent / "detector_curve.csv"
CURVE_TARGET = "detector_curve"
CURVE_FOLDER = "build/signoff/pa_detector_curve"

DET, REF, PORT, ENVELOPE, SUPPLY = "v(det)", "v(ref)", "v(rf)", "v(env)", "i(vsup)"


class DetectorError(Exception):
    pass


@dataclass
class Level:
    power_dbm: float | None  # None for the quiet level
    start: float
    end: float

    @property
    def emf(self):
        return 0.0 if self.power_dbm is None else emf_peak(self.power_dbm)


def emf_peak(power_dbm):
    """EMF behind 50 ohm that puts the port voltage of power_dbm across the 50 ohm load."""
    return float(compress.emf_peak(power_dbm))


def port_peak(power_dbm):
    """Peak voltage of port power power_dbm into 50 ohm."""
    return emf_peak(power_dbm) / 2


def port_dbm(amplitude):
    return float(compress.load_power_dbm(amplitude))


def plan():
    levels = [Level(None, 0.0, HOLD)]
    for power in LEVELS_DBM:
        start = levels[-1].end
        levels.append(Level(power, start, start + RAMP + HOLD))
    return levels


def pwl_corners(levels):
    corners = [(0.0, 0.0), (levels[0].end, 0.0)]
    for level in levels[1:]:
        corners.append((level.start + RAMP, level.emf))
        corners.append((level.end, level.emf))
    return corners


# DECK

DECK_HEAD = """pa_detector at 61.5 GHz, driven as from the antenna port
.include circuits/pa_detector.spice

* SUPPLY
vsup sup 0 {vdd}
lbond sup bond 0.5n
rbond bond vcc 0.2

* ENABLE
* held high by the control's 1.2 V level through its 1 kohm
ven enable 0 1.2
ren enable en 1k

* DRIVE
* The EMF is twice the port voltage of each level, so the port sees 25 ohm as it does with the
* amplifier's network behind it. The levels come from ricker_tx.detector, which writes this deck.
venv env 0 pwl("""

DECK_TAIL = """bdrive src 0 v = v(env) * sin(2*pi*61.5e9*time)
rsrc src rf 50
rload rf 0 50

* ADC INPUTS
cdet det 0 1p
radc_det det 0 1meg
cref ref 0 1p
radc_ref ref 0 1meg

xdut rf det ref en vcc 0 pa_detector

.control
set num_threads=1
set filetype=binary
save v(det) v(ref) v(rf) v(env) vsup#branch
tran {step} {stop} 0 {step}
write det_range.raw v(det) v(ref) v(rf) v(env) i(vsup)
.endc
.end
"""


def deck_text():
    levels = plan()
    lines = [DECK_HEAD]
    lines += [f"+ {time:.6e} {value:.6e}" for time, value in pwl_corners(levels)]
    lines.append("+ )")
    text = "\n".join(lines) + "\n"
    return text + DECK_TAIL.replace("{step}", f"{STEP:.6e}").replace("{stop}", f"{levels[-1].end:.6e}")


# MEASUREMENT

def window_mean(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise DetectorError(f"too few points from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def fundamental(time, values, start, end, harmonics=3):
    """Peak amplitude of the carrier, fitted to the samples of the window with its harmonics.

    A fit to the samples themselves is used in place of a resampled FFT, because linear
    resampling of 32 points a period reads the amplitude about 0.02 dB low.
    """
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 4 * harmonics + 2:
        raise DetectorError(f"too few points from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    phase = 2 * np.pi * FREQUENCY * time[inside]
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), values[inside], rcond=None)[0]
    return float(np.hypot(solution[1], solution[2]))


def _name(level):
    return "the quiet level" if level.power_dbm is None else f"the {level.power_dbm:g} dBm level"


def settled_mean(time, values, level, relative, floor, what):
    """Mean over the level's last window, failing if it moved from the window before."""
    window = WINDOW_PERIODS / FREQUENCY
    last = window_mean(time, values, level.end - window, level.end)
    before = window_mean(time, values, level.end - 2 * window, level.end - window)
    if abs(last - before) > max(relative * abs(last), floor):
        raise DetectorError(f"{what} has not settled at {_name(level)} "
                            f"({before * 1e3:.4f} then {last * 1e3:.4f} m)")
    return last


def measure(time, det, ref, port, envelope, supply, levels=None):
    """Port power and det - ref at each driven level, and the supply current at the quiet one."""
    levels = plan() if levels is None else levels
    if time[-1] < levels[-1].end * (1 - 1e-9):
        raise DetectorError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the plan's "
                            f"{levels[-1].end * 1e9:.3f} ns")
    window = WINDOW_PERIODS / FREQUENCY
    reading = det - ref
    current = settled_mean(time, -supply, levels[0], CURRENT_SETTLE, 0.0, "the supply current")
    if current <= 0:
        raise DetectorError("no supply current flows with en high")

    rows = []
    for level in levels:
        drive = window_mean(time, envelope, level.end - window, level.end)
        if abs(drive - level.emf) > 1e-6 * max(level.emf, 1.0):
            raise DetectorError(f"the drive at {_name(level)} is {drive:.6g} V, the plan's is "
                                f"{level.emf:.6g} V, so the deck does not follow the plan")
        value = settled_mean(time, reading, level, SETTLE_RELATIVE, SETTLE_FLOOR, "det - ref")
        if level.power_dbm is None:
            continue
        amplitude = fundamental(time, port, level.end - window, level.end)
        if amplitude <= 0:
            raise DetectorError(f"no carrier at the port at {_name(level)}")
        measured = port_dbm(amplitude)
        if abs(measured - level.power_dbm) > PORT_TOLERANCE_DB:
            raise DetectorError(f"the port reads {measured:.3f} dBm at {_name(level)}, "
                                f"more than {PORT_TOLERANCE_DB} dB off")
        rows.append((level.power_dbm, measured, value))
    return rows, current


def figures(rows, current):
    """The bench's figures from the rows (level dBm, port dBm, det - ref V)."""
    level = np.array([row[0] for row in rows])
    port = np.array([row[1] for row in rows])
    reading = np.array([row[2] for row in rows])
    low, high = RANGE_DBM
    if np.any(np.diff(port) <= 0):
        raise DetectorError("the port power does not rise from level to level")
    if port[0] > low or port[-1] < high:
        raise DetectorError(f"the port power spans {port[0]:.2f} to {port[-1]:.2f} dBm, "
                            f"short of {low:g} to {high:g} dBm")
    inside = np.flatnonzero((level >= low - 1e-9) & (level <= high + 1e-9))
    steps = np.diff(reading[inside])
    return {"det_0dbm_mv": reading_at(low, port, reading) * 1e3,
            "det_step_min_mv": float(np.min(steps)) * 1e3,
            "det_14dbm_mv": reading_at(high, port, reading) * 1e3,
            "det_current_ua": current * 1e6}


def reading_at(power_dbm, port, reading):
    """Reading at a port power between two levels, interpolated in its logarithm where it can be."""
    index = int(np.clip(np.searchsorted(port, power_dbm), 1, port.size - 1))
    pair = slice(index - 1, index + 1)
    if np.all(reading[pair] > 0):
        return float(np.exp(np.interp(power_dbm, port[pair], np.log(reading[pair]))))
    return float(np.interp(power_dbm, port[pair], reading[pair]))


def write_range(path, rows):
    lines = [f"# pa_detector block bench, written by ricker_tx.detector range from {RAW}",
             "level_dbm,port_dbm,det_ref_v"]
    lines += [f"{level:.2f},{port:.5f},{value:.8e}" for level, port, value in rows]
    partial = Path(str(path) + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)


def run_range(folder):
    folder = Path(folder)
    try:
        plot = rawfile.last_plot(folder / RAW)
        vectors = [plot.scale] + [plot[name] for name in (DET, REF, PORT, ENVELOPE, SUPPLY)]
    except (rawfile.RawFileError, KeyError) as error:
        raise DetectorError(str(error)) from error
    rows, current = measure(*vectors)
    values = figures(rows, current)
    try:
        write_range(folder / RANGE_CSV, rows)
    except OSError as error:
        raise DetectorError(f"cannot write {folder / RANGE_CSV}: {error}") from error
    return values


# NOMINAL CURVE

@dataclass(frozen=True)
class Curve:
    power_dbm: np.ndarray
    reading_v: np.ndarray


def _numbers(path, table):
    """Rows of floats of a comma table after its comment lines and its header."""
    rows = []
    header = None
    for number, line in enumerate(table.splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if header is None:
            header = [name.strip() for name in text.split(",")]
            continue
        fields = text.split(",")
        if len(fields) != len(header):
            raise DetectorError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise DetectorError(f"{path}:{number}: not a number in '{text[:60]}'") from error
    if header is None:
        raise DetectorError(f"{path}: no header line")
    return header, np.array(rows, dtype=float).reshape(-1, len(header))


def read_table(path, columns):
    path = Path(path)
    try:
        table = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DetectorError(f"cannot read {path}: {error}") from error
    header, data = _numbers(path, table)
    missing = [name for name in columns if name not in header]
    if missing:
        raise DetectorError(f"{path}: no column {', '.join(missing)} in '{','.join(header)}'")
    return [data[:, header.index(name)] for name in columns]


def make_curve(power_dbm, reading_v, source="curve"):
    power = np.asarray(power_dbm, dtype=float)
    reading = np.asarray(reading_v, dtype=float)
    if power.ndim != 1 or power.shape != reading.shape or power.size < 3:
        raise DetectorError(f"{source}: a curve needs three or more points of power and reading")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(reading))):
        raise DetectorError(f"{source}: the curve holds NaN or infinity")
    if np.any(reading <= 0):
        raise DetectorError(f"{source}: a reading at or under zero has no place on the curve")
    if np.any(np.diff(power) <= 0) or np.any(np.diff(reading) <= 0):
        raise DetectorError(f"{source}: the curve is not strictly rising")
    power.setflags(write=False)
    reading.setflags(write=False)
    return Curve(power, reading)


def read_curve(path=CURVE):
    """The nominal curve (port power in dBm, det - ref in V) from its committed file."""
    power, reading = read_table(path, ["port_dbm", "det_ref_v"])
    return make_curve(power, reading, str(path))


def read_power(curve, reading_v):
    """Port power in dBm that a reading of det - ref stands for.

    Power is interpolated against the logarithm of the reading, where both the square law at
    low levels and the linear law at high levels are nearly straight. Readings off either end
    of the curve fail.
    """
    reading = np.asarray(reading_v, dtype=float)
    low, high = curve.reading_v[0], curve.reading_v[-1]
    if not np.all(np.isfinite(reading)):
        raise DetectorError("the reading is NaN or infinite")
    if np.any(reading < low) or np.any(reading > high):
        raise DetectorError(f"a reading of {np.min(reading) * 1e3:.4g} to {np.max(reading) * 1e3:.4g} mV "
                            f"lies off the curve ({low * 1e3:.4g} to {high * 1e3:.4g} mV)")
    power = PchipInterpolator(np.log(curve.reading_v), curve.power_dbm)(np.log(reading))
    return float(power) if power.ndim == 0 else power


def _run_kind(folder):
    """Corner and netlist kind of the one range run in a signoff sim folder."""
    found = sorted(Path(folder).rglob(RANGE_CSV))
    if len(found) != 1:
        raise DetectorError(f"{folder}: {len(found)} {RANGE_CSV} files, one typ run is expected")
    source = found[0]
    if source.parent.name != "typ":
        raise DetectorError(f"{source}: the nominal curve comes from the typ corner only")
    # signoff heads each cell of cells.spice with its name, and adds how it was extracted.
    try:
        heads = [line.strip() for line in (source.parent / "cells.spice").read_text().splitlines()
                 if line.startswith("* pa_detector")]
    except OSError as error:
        raise DetectorError(f"cannot tell how pa_detector was simulated: {error}") from error
    if heads == ["* pa_detector"]:
        return source, "schematic"
    if len(heads) == 1 and "extracted" in heads[0]:
        return source, "extracted layout"
    raise DetectorError(f"{source.parent / 'cells.spice'}: cannot tell how pa_detector was simulated")


def write_curve(folder, out):
    source, kind = _run_kind(folder)
    power, reading = read_table(source, ["port_dbm", "det_ref_v"])
    curve = make_curve(power, reading, str(source))
    schematic = kind == "schematic"
    lines = ["# Nominal curve of pa_detector at typ, port power against det - ref. Generated, not edited.",
             f"# Made by `make {CURVE_TARGET}{' SCHEMATIC=1' if schematic else ''}`, which runs "
             f"`signoff sim signoff/pa_detector.toml range --corner typ --samples 0"
             f"{' --schematic' if schematic else ''} --out {CURVE_FOLDER}`",
             f"# and then `python3 -m ricker_tx.detector curve {CURVE_FOLDER} ricker_tx/detector_curve.csv`.",
             f"# From {source}, {kind}.",
             "port_dbm,det_ref_v"]
    lines += [f"{p:.4f},{r:.6e}" for p, r in zip(curve.power_dbm, curve.reading_v)]
    out = Path(out)
    partial = Path(str(out) + ".partial")
    try:
        partial.write_text("\n".join(lines) + "\n")
        os.replace(partial, out)
    except OSError as error:
        raise DetectorError(f"cannot write {out}: {error}") from error
    return curve, source, kind


# COMMAND

USAGE = ("detector: give 'range [FOLDER]', 'curve RUN_FOLDER OUT_CSV' or 'deck [PATH]'")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(USAGE, file=sys.stderr)
        return 2
    command, rest = argv[0], argv[1:]
    try:
        if command == "range" and len(rest) <= 1:
            folder = Path(rest[0] if rest else os.environ.get("SIGNOFF_DIR", ""))
            if not str(folder) or not folder.is_dir():
                raise DetectorError(f"no run folder '{folder}'")
            for name, value in run_range(folder).items():
                print(f"{name} = {value:.5g}")
        elif command == "curve" and len(rest) == 2:
            curve, source, kind = write_curve(*rest)
            print(f"detector: {curve.power_dbm.size} points from {source} ({kind}) into {rest[1]}")
        elif command == "deck" and len(rest) <= 1:
            Path(rest[0] if rest else DECK).write_text(deck_text())
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except DetectorError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
