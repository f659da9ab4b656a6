"""Transient gain of the carrier at a small drive."""

import os
import sys
from pathlib import Path

import numpy as np

from ricker_tx import fft, rawfile
from ricker_tx.compress import FREQUENCY, R0, PERIODS, SETTLE_DB


class FunctionError(Exception):
    pass


def gain_db(time, output, emf_peak, frequency=FREQUENCY):
    """Transducer gain from the available source power to the load, with the settling check."""
    last = fft.harmonic(time, output, frequency, PERIODS)
    before = fft.harmonic(time, output, frequency, PERIODS, end=time[-1] - PERIODS / frequency)
    if abs(before) == 0 or abs(last) == 0:
        raise FunctionError("no carrier at the output")
    drift = abs(20 * np.log10(abs(last) / abs(before)))
    if drift > SETTLE_DB:
        raise FunctionError(f"output not settled, the last two windows differ by {drift:.3f} dB")
    available = emf_peak**2 / (8 * R0)
    delivered = abs(last) ** 2 / (2 * R0)
    return 10 * np.log10(delivered / available)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    try:
        plot = rawfile.last_plot(folder / "function.raw")
        time = plot.scale
        emf = plot["v(env)"][-1]
        if emf <= 0:
            raise FunctionError("the drive envelope is zero at the end of the run")
        print(f"gain_db = {gain_db(time, plot['v(rfout)'], emf):.3f}")
    except (rawfile.RawFileError, fft.WindowError, FunctionError, KeyError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
