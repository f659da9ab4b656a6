"""Two-port S-parameters of the amplifier from two AC runs."""

import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from ricker_tx import rawfile
from ricker_tx.stability import mu_min

Z0 = 50.0
CENTER = 61.5e9
BAND = (58e9, 65e9)
WIDE = (1e9, 130e9)
GRID_TOLERANCE = 1e3  # Hz, ngspice accumulates the lin sweep step in floating point
CORNER_NAME = re.compile(r"^[A-Za-z0-9_.+-]+$")


class SParameterError(Exception):
    pass


# READING

def _port_voltages(path):
    try:
        plots = rawfile.read(path)
    except rawfile.RawFileError as error:
        raise SParameterError(str(error)) from error
    plot = plots[-1]
    if not plot.complex:
        raise SParameterError(f"{path}: plot '{plot.name}' is not an AC sweep")
    if plot.variables[0].lower() != "frequency":
        raise SParameterError(f"{path}: scale is '{plot.variables[0]}', not frequency")
    frequency = plot.scale
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise SParameterError(f"{path}: frequencies do not rise")
    try:
        return frequency, plot["v(p1)"], plot["v(p2)"]
    except KeyError as error:
        raise SParameterError(f"{path}: {error.args[0]}") from error


def from_voltages(frequency, run1, run2):
    """Network from the port voltages of the two runs, each a pair (v(p1), v(p2)).

    Run k drives port k with a 1 V EMF behind Z0 and ends the other port in Z0.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for column, (v1, v2) in enumerate((run1, run2)):
        incident = (np.asarray(v1), np.asarray(v2))
        for row in range(2):
            s[:, row, column] = 2 * incident[row] - (1 if row == column else 0)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


def load(directory):
    directory = Path(directory)
    frequency1, v11, v21 = _port_voltages(directory / "sp1.raw")
    frequency2, v12, v22 = _port_voltages(directory / "sp2.raw")
    if frequency1.shape != frequency2.shape or np.any(np.abs(frequency1 - frequency2) > GRID_TOLERANCE):
        raise SParameterError("sp1.raw and sp2.raw hold different frequency grids")
    return from_voltages(frequency1, (v11, v21), (v12, v22))


# FIGURES

def _db(values):
    return 20 * np.log10(np.abs(values))


def _span(frequency, low, high, name):
    if frequency[0] > low + GRID_TOLERANCE or frequency[-1] < high - GRID_TOLERANCE:
        raise SParameterError(f"the sweep ({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz) "
                              f"does not cover the {name} ({low / 1e9:g} to {high / 1e9:g} GHz)")
    for edge in (low, high):
        if np.min(np.abs(frequency - edge)) > GRID_TOLERANCE:
            raise SParameterError(f"the {name} edge {edge / 1e9:g} GHz is not on the frequency grid")
    return (frequency >= low - GRID_TOLERANCE) & (frequency <= high + GRID_TOLERANCE)


def figures(network):
    frequency = network.f
    s = network.s
    center = np.argmin(np.abs(frequency - CENTER))
    if abs(frequency[center] - CENTER) > GRID_TOLERANCE:
        raise SParameterError(f"{CENTER / 1e9:g} GHz is not on the frequency grid")
    band = _span(frequency, *BAND, "band")
    wide = _span(frequency, *WIDE, "wide range")

    wide_network = network[wide]
    return {
        "s21_center_db": float(_db(s[center, 1, 0])),
        "s21_band_min_db": float(np.min(_db(s[band, 1, 0]))),
        "s11_band_max_db": float(np.max(_db(s[band, 0, 0]))),
        "s22_band_max_db": float(np.max(_db(s[band, 1, 1]))),
        "s11_max_wide_db": float(np.max(_db(s[wide, 0, 0]))),
        "s22_max_wide_db": float(np.max(_db(s[wide, 1, 1]))),
        "mu_min": mu_min(wide_network)[0],
    }


# TOUCHSTONE

def touchstone_name(corner):
    if not corner or not CORNER_NAME.match(corner):
        raise SParameterError(f"corner name '{corner}' cannot name a Touchstone file")
    return f"ricker_tx_{corner}.s2p"


def write_touchstone(network, directory, corner):
    """Write the two-port as ricker_tx_<corner>.s2p in the folder and return its path."""
    path = Path(directory) / touchstone_name(corner)
    network = network.copy()
    network.name = path.stem
    network.comments = f"ricker_tx two-port at corner {corner}, 50 ohm ports, from sp1.raw and sp2.raw"
    text = network.write_touchstone(return_string=True)

    # Written beside and renamed, so that a failed write never leaves a short file
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path


# COMMAND

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 2:
        print("sparams: give at most the run folder and the corner", file=sys.stderr)
        return 2
    if argv:
        directory = argv[0]
        corner = argv[1] if len(argv) > 1 else None
    else:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            print("sparams: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            print("sparams: SIGNOFF_CORNER is not set, so the Touchstone file cannot be named",
                  file=sys.stderr)
            return 2
    try:
        network = load(directory)
        results = figures(network)
        if corner is not None:
            path = write_touchstone(network, directory, corner)
    except SParameterError as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"sparams: cannot write the Touchstone file: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    if corner is None:
        print("sparams: no corner given, so no Touchstone file was written", file=sys.stderr)
    else:
        print(f"sparams: wrote {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
