"""Compress bench: staircase drive sweeps of the whole amplifier in ngspice."""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ricker_tx import compress, detector, fft, probes, rawfile
from ricker_tx.compress import (FREQUENCY, LONG_HOLD, SHORT_HOLD, CompressionError,
                                NoCompressionError, R0)

HARNESS = """\
* supply through bond wire and pad
vsup sup 0 {vdd}
lbond sup bond 0.5n
rbond bond vcc 0.2
* bias reference current, 1 Mohm source impedance
iref iref 0 dc 100u
rref iref 0 1meg
* enable held high through the control's 1 kohm
ven enable 0 1.2
ren enable en 1k
* 50 ohm source and load
rsrc src rfin 50
rload rfout 0 50
xdut rfin rfout vcc iref en 0 det ref ricker_tx
* DETECTOR OUTPUTS
* Each into an ADC input
cadc_det det 0 1p
radc_det det 0 1meg
cadc_ref ref 0 1p
radc_ref ref 0 1meg
"""

# The default reltol of 1e-3 lets the rectified bias current drift and moves the gain near
# compression by most of a dB, so the runs use 1e-4, which agrees with 1e-5 to 0.02 dB.
RELTOL = 1e-4
# The operating point goes straight to gmin stepping. Its first direct Newton attempt fails on
# this circuit at every corner, and with the extracted detector at slow_hot that failed
# attempt also prints a singular-matrix warning, which the benches refuse.
OPTIONS = f"reltol={RELTOL:g} noopiter"
# The search stops past the input P1dB of the corner that compresses last (slow_hot at
# 1.32 V, about -8 dBm with the core's ground carried). Driven further, the kit's HBT stalled
# ngspice's step control at fast_cold (-5 dBm, 13 dB past P1dB there in an earlier cut).
SEARCH_TOP_DBM = -6.0
SEARCH_HOLD = 1e-9
BRACKET_HALF_DB = 0.5
RECENTRED_HALF_DB = 0.25
FINAL_RUNS = 3
# The output collector is read on the array side of its wiring inductance, where the
# whole waveform, harmonics included, stands across the devices.
COLLECTOR = "v(xdut.core_out_c)"
# A probe in a copy of the top level, between the array and its collector wiring, gives the
# array's current and so the power that the output network receives.
ARRAY_PROBE = ("core_out_c", "xwire_out_c")
ARRAY_CURRENT = "i(v.xdut.vprobe_core_out_c)"
ARRAY_BASE = "v(xdut.core_out_b)"
SAVED = ["v(rfout)", "v(rfin)", "v(src)", "v(sup)", "i(vsup)",
         COLLECTOR, "v(xdut.core_drv_c)", "v(xdut.core_drv_b)", ARRAY_CURRENT, ARRAY_BASE, "v(det)", "v(ref)"]
# The detector is read from 0 dBm at the port to the corner's P1dB.
DETECTOR_FLOOR_DBM = 0.0
ERROR_PATTERN = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|singular matrix"
                           r"|cannot find|unknown subckt|could not find", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


@dataclass
class Sweep:
    levels: list
    pin_dbm: np.ndarray
    pout_dbm: np.ndarray
    extra: dict = field(default_factory=dict)


# DECK

def deck(header, netlist, circuits, levels_pwl, stop, tmax, raw_name, saved, harness=HARNESS,
         title="compress: staircase drive sweep at 61.5 GHz", carrier="sin(2*pi*61.5e9*time)"):
    lines = [f"* {title}",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in circuits]
    lines += ["", harness.rstrip(), "", "* RF DRIVE"]
    lines.append("venv env 0 pwl(")
    lines += [f"+ {time:.6e} {value:.6e}" for time, value in levels_pwl]
    lines.append("+ )")
    lines.append(f"bdrive src 0 v = v(env) * {carrier}")
    saves = [re.sub(r"^i\((v\..*)\)$", r"\1#branch", name) for name in saved]
    lines += ["", f".options {OPTIONS}", "", ".control", "set num_threads=1", "set filetype=binary",
              "save " + " ".join(saves),
              f"tran {tmax:.6e} {stop:.6e} 0 {tmax:.6e}",
              f"write {raw_name}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, text, stop):
    """Run one deck, returning the raw plot and the CPU seconds it took."""
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    if raw_path.exists():
        raw_path.unlink()

    before = _child_cpu()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    seconds = _child_cpu() - before

    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck_path}, see {log_path}")
    found = ERROR_PATTERN.search(log_text)
    if found:
        line = log_text[found.start():].splitlines()[0].strip()
        raise BenchError(f"ngspice reported '{line}' in {log_path}")
    try:
        plot = rawfile.read(raw_path)[-1]
    except rawfile.RawFileError as error:
        raise BenchError(str(error)) from error
    if plot.scale[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{raw_path} ends at {plot.scale[-1]:.4g} s, before {stop:.4g} s")
    return plot, seconds


# MEASUREMENT

def measure(plot, levels, guard=True, full=True):
    time = plot.scale
    output = plot["v(rfout)"]
    pin = np.array([level.pin_dbm for level in levels])
    pout = []
    extra = {key: [] for key in ("vc_peak", "vc_drv_peak", "vc_drv_trough", "drv_b", "drv_c", "pdc",
                                 "pin_delivered", "array_power", "array_fundamental", "array_dc",
                                 "array_base_dc", "detector")}
    if full:
        supply = plot["v(sup)"] * -plot["i(vsup)"]
        drive = plot["v(rfin)"] * (plot["v(src)"] - plot["v(rfin)"]) / R0
    for level in levels:
        if guard:
            amplitude = compress.settled_fundamental(time, output, level, name="v(rfout)")
        else:
            amplitude = fft.harmonic(time, output, FREQUENCY, compress.PERIODS, end=level.end)
        pout.append(compress.load_power_dbm(amplitude))
        if not full:
            continue

        window = dict(frequency=FREQUENCY, periods=compress.PERIODS, end=level.end)
        extra["vc_peak"].append(fft.peak(time, plot[COLLECTOR], **window))
        extra["vc_drv_peak"].append(fft.peak(time, plot["v(xdut.core_drv_c)"], **window))
        extra["vc_drv_trough"].append(fft.trough(time, plot["v(xdut.core_drv_c)"], **window))
        collector = fft.harmonic(time, plot[COLLECTOR], **window)
        current = fft.harmonic(time, plot[ARRAY_CURRENT], **window)
        extra["array_power"].append(0.5 * (collector * np.conj(current)).real)
        extra["array_fundamental"].append(abs(current))
        extra["array_dc"].append(-fft.average(time, plot[ARRAY_CURRENT], **window))
        extra["array_base_dc"].append(fft.average(time, plot[ARRAY_BASE], **window))
        extra["drv_b"].append(abs(fft.harmonic(time, plot["v(xdut.core_drv_b)"], **window)))
        extra["drv_c"].append(abs(fft.harmonic(time, plot["v(xdut.core_drv_c)"], **window)))
        extra["pdc"].append(fft.average(time, supply, **window))
        extra["pin_delivered"].append(fft.average(time, drive, **window))
        extra["detector"].append(fft.average(time, plot["v(det)"] - plot["v(ref)"], **window))
    return Sweep(levels, pin, np.array(pout), {key: np.array(value) for key, value in extra.items()})


# SWEEP PLANS

def final_steps(estimate, half=BRACKET_HALF_DB, grid=True):
    """Levels of a final run: the 2 dB grid under the bracket, then the two long-held bracket levels."""
    lower = estimate - half
    if lower < compress.GRID_START_DBM + 0.5:
        raise BenchError(f"input P1dB near {estimate:.2f} dBm is too close to the "
                         f"{compress.GRID_START_DBM:g} dBm start of the grid")
    if grid:
        levels = [pin for pin in compress.grid_levels(lower) if pin < lower - 0.25]
    else:
        levels = list(compress.REFERENCE_LEVELS_DBM)
    return [(pin, SHORT_HOLD) for pin in levels] + [(lower, LONG_HOLD), (estimate + half, LONG_HOLD)]


def next_estimate(sweep):
    """Where to centre the next bracket after a final run that missed it."""
    gain = sweep.pout_dbm - sweep.pin_dbm
    try:
        pin, _ = compress.crossing(sweep.pin_dbm, gain)
        return pin
    except NoCompressionError:
        drop = gain[0] - gain
        slope = (drop[-1] - drop[-2]) / (sweep.pin_dbm[-1] - sweep.pin_dbm[-2])
        step = (compress.COMPRESSION_DB - drop[-1]) / slope if slope > 0 else 2.0
        return float(sweep.pin_dbm[-1] + np.clip(step, 0.3, 2.0))


def write_table(path, sweep):
    columns = ["pin_dbm", "pout_dbm", "gain_db", "vc_peak_v", "vc_drv_peak_v", "vc_drv_trough_v",
               "array_mw", "array_dc_ma", "pdc_mw", "pin_delivered_mw", "detector_mv"]
    rows = [",".join(columns)]
    for k, level in enumerate(sweep.levels):
        rows.append(",".join(f"{value:.5g}" for value in (
            level.pin_dbm, sweep.pout_dbm[k], sweep.pout_dbm[k] - level.pin_dbm,
            sweep.extra["vc_peak"][k], sweep.extra["vc_drv_peak"][k], sweep.extra["vc_drv_trough"][k],
            sweep.extra["array_power"][k] * 1e3, sweep.extra["array_dc"][k] * 1e3,
            sweep.extra["pdc"][k] * 1e3, sweep.extra["pin_delivered"][k] * 1e3,
            sweep.extra["detector"][k] * 1e3)))
    path.write_text("\n".join(rows) + "\n")


# COMMAND

def detector_error(pin_dbm, pout_dbm, readings, pin_p1db, curve, floor_dbm=None):
    """Worst error in dB of the output power read through the nominal curve, over the levels
    from floor_dbm at the port up to the input P1dB, the level where it falls and the count."""
    floor_dbm = DETECTOR_FLOOR_DBM if floor_dbm is None else floor_dbm
    pin_dbm, pout_dbm, readings = (np.asarray(values, dtype=float) for values in (pin_dbm, pout_dbm, readings))
    judged = np.flatnonzero((pout_dbm >= floor_dbm) & (pin_dbm <= pin_p1db + 1e-9))
    if judged.size == 0:
        raise BenchError(f"no level lies between {floor_dbm:g} dBm at the port and the input P1dB "
                         f"of {pin_p1db:.2f} dBm, so the detector is not judged")
    errors = np.array([detector.read_power(curve, readings[k]) - pout_dbm[k] for k in judged])
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), float(pout_dbm[judged[worst]]), int(judged.size)


def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist


def probed_circuits(folder, circuits):
    """The circuit files with the top level replaced by a copy that carries the array probe."""
    tops = [path for path in circuits
            if re.search(r"^\.subckt\s+ricker_tx\b", path.read_text(), re.IGNORECASE | re.MULTILINE)]
    if len(tops) != 1:
        raise BenchError(f"{len(tops)} of the circuit files define ricker_tx, not one")
    copy = folder / "ricker_tx_probed.spice"
    try:
        copy.write_text(probes.probed(tops[0].read_text(), [ARRAY_PROBE]))
    except probes.ProbeError as error:
        raise BenchError(f"{tops[0]}: {error}") from error
    return [copy if path == tops[0] else path for path in circuits]


def run(circuits, divisor, work=None, tapped=True, netlist=None):
    folder, header, cells = _environment()
    netlist = netlist or cells
    if work:
        folder = folder / work
        folder.mkdir(parents=True, exist_ok=True)
    for path in circuits:
        if not path.is_file():
            raise BenchError(f"{path}: no such circuit file")
    circuits = probed_circuits(folder, circuits)
    tmax = 1 / FREQUENCY / divisor
    cpu = 0.0

    def sweep(name, steps, guard, full):
        nonlocal cpu
        corners, levels = compress.staircase(steps)
        stop = levels[-1].end
        saved = SAVED if full else SAVED[:1]
        plot, seconds = simulate(folder, name, deck(header, netlist, circuits, corners, stop, tmax,
                                                    f"{name}.raw", saved), stop)
        cpu += seconds
        print(f"compress: {name} ran {stop * 1e9:.1f} ns in {plot.scale.size} points "
              f"and {seconds:.1f} s of CPU", file=sys.stderr)
        return measure(plot, levels, guard, full)

    # Short holds leave the thermal state behind, so the search only places the bracket.
    search = sweep("search", [(pin, SEARCH_HOLD) for pin in compress.grid_levels(SEARCH_TOP_DBM)],
                   guard=False, full=False)
    estimate, _ = compress.crossing(search.pin_dbm, search.pout_dbm - search.pin_dbm)

    # A final run that misses is repeated with only the reference level under the new bracket,
    # since the grid below it is already known and the long holds settle the bracket on their own.
    steps = final_steps(estimate)
    for attempt in range(1, FINAL_RUNS + 1):
        final = sweep(f"final{attempt}", steps, guard=True, full=True)
        write_table(folder / f"final{attempt}.csv", final)
        last = len(final.levels) - 1
        try:
            pin, pout, gain_ss, bracket = compress.compression_point(final.pin_dbm, final.pout_dbm)
        except NoCompressionError:
            bracket = None
        if bracket == (last - 1, last):
            break
        steps = final_steps(next_estimate(final), RECENTRED_HALF_DB, grid=False)
    else:
        raise BenchError(f"{FINAL_RUNS} final runs did not bracket the 1 dB point with long-held levels")

    def at_p1db(values):
        return compress.at_drive(final.pin_dbm, values, pin, bracket)

    pout_watts = 1e-3 * 10 ** (final.pout_dbm / 10)
    if np.any(final.extra["array_power"] <= 0):
        raise BenchError("the array delivers no power into its collector wiring at some level")
    network_loss = 10 * np.log10(final.extra["array_power"] / pout_watts)
    pae = (pout_watts - final.extra["pin_delivered"]) / final.extra["pdc"]
    margin, reached = compress.driver_margin(final.pin_dbm, final.extra["drv_b"], final.extra["drv_c"], pin)
    if not reached:
        print("compress: the driver's own 1 dB point lies beyond the sweep, so drv_margin_db "
              "is a lower bound", file=sys.stderr)
    if tapped:
        curve = detector.read_curve(detector.CURVE)
        det_error, det_level, det_count = detector_error(final.pin_dbm, final.pout_dbm,
                                                         final.extra["detector"], pin, curve)
        print(f"compress: the detector reads {det_error:+.2f} dB at {det_level:.2f} dBm, the worst of "
              f"{det_count} levels from {DETECTOR_FLOOR_DBM:g} dBm to P1dB", file=sys.stderr)
    print(f"compress: input P1dB {pin:.2f} dBm, bracket {final.pin_dbm[bracket[0]]:.2f} to "
          f"{final.pin_dbm[bracket[1]]:.2f} dBm, {cpu:.1f} s of ngspice CPU in all", file=sys.stderr)
    return {
        "op1db_dbm": pout,
        "vc_peak_v": at_p1db(final.extra["vc_peak"]),
        "pae_pct": 100 * at_p1db(pae),
        "gain_ss_db": gain_ss,
        "vc_drv_peak_v": at_p1db(final.extra["vc_drv_peak"]),
        "vc_drv_trough_v": at_p1db(final.extra["vc_drv_trough"]),
        "network_loss_db": at_p1db(network_loss),
        "array_fundamental_ma": 1e3 * at_p1db(final.extra["array_fundamental"]),
        "array_dc_ma": 1e3 * at_p1db(final.extra["array_dc"]),
        "bias_sag_mv": 1e3 * (final.extra["array_base_dc"][0] - at_p1db(final.extra["array_base_dc"])),
        "drv_margin_db": margin,
    } | ({"det_error_db": abs(det_error)} if tapped else {})


def command(module, description, run, errors, argv=None):
    """Parse a bench's command line, run it and print its figures as name = value."""
    parser = argparse.ArgumentParser(prog=f"python -m ricker_tx.{module}", description=description)
    parser.add_argument("--circuit", action="append", type=Path,
                        help="circuit file to include in place of ricker_tx (repeatable)")
    parser.add_argument("--divisor", type=int, default=64, help="largest step as a fraction of the period")
    args = parser.parse_args(argv)
    circuits = [path.resolve() for path in args.circuit] if args.circuit else [
        Path.cwd() / "circuits" / "ricker_tx.spice"]
    name = module.removesuffix("_bench")
    try:
        figures = run(circuits, args.divisor)
    except (BenchError, CompressionError, detector.DetectorError, fft.WindowError, KeyError, OSError,
            *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv=None):
    return command("compress_bench", "Output P1dB of the amplifier from staircase drive sweeps.", run, (), argv)


if __name__ == "__main__":
    sys.exit(main())
