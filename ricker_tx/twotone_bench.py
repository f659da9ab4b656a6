"""Two tones through the transistors, against the model's OIP3 at the same drive."""

import sys

import numpy as np

from ricker_tx import compress, compress_bench, fft, model, model_bench, modulation
from ricker_tx.compress import FREQUENCY
from ricker_tx.compress_bench import BenchError

SPACING = modulation.TWO_TONE_SPACING
TONES = (FREQUENCY - SPACING / 2, FREQUENCY + SPACING / 2)
PRODUCTS = (FREQUENCY - 3 * SPACING / 2, FREQUENCY + 3 * SPACING / 2)
# Every tone and product has a whole number of periods in 2/spacing.
WINDOW = 2 / SPACING
# Two thermal time constants after the ramp, then the two windows that are compared.
SETTLE = 2 * compress.TAU
SETTLE_DB = 0.05
PRODUCT_SETTLE_DB = 0.5
SAVED = ["v(rfout)"]
CARRIER = f"(sin(2*pi*{TONES[0]:.6e}*time) + sin(2*pi*{TONES[1]:.6e}*time))"


def products(time, output, end):
    """Output powers (dBm) of the two tones and the two third-order products over one window."""
    powers = []
    for frequency in (*TONES, *PRODUCTS):
        periods = int(round(frequency * WINDOW))
        amplitude = fft.harmonic(time, output, frequency, periods, end=end)
        powers.append(float(compress.load_power_dbm(amplitude)))
    return powers


def measure(time, output, stop):
    last = products(time, output, stop)
    before = products(time, output, stop - WINDOW)
    for name, now, then, limit in zip(("lower tone", "upper tone", "lower product", "upper product"),
                                      last, before, (SETTLE_DB, SETTLE_DB, PRODUCT_SETTLE_DB, PRODUCT_SETTLE_DB)):
        if abs(now - then) > limit:
            raise BenchError(f"the {name} moves {now - then:+.3f} dB between its last two windows "
                             f"(at most {limit:g} dB)")
    tone = 10 * np.log10((10 ** (last[0] / 10) + 10 ** (last[1] / 10)) / 2)
    return modulation.intercept(tone, last[2], last[3])


def run(circuits, divisor):
    folder, header, netlist = compress_bench._environment()
    vdd = model_bench.supply()
    sweeps, cpu = model_bench.transistor_sweeps(folder, header, netlist, circuits, vdd, divisor)
    figures, parameters, _ = model_bench.judge(sweeps, vdd)

    tone_dbm = figures["pin_p1db_dbm"] - model_bench.TWO_TONE_BACKOFF_DB
    emf = float(compress.emf_peak(tone_dbm))
    stop = compress.RAMP + SETTLE + 2 * WINDOW
    envelope = [(0.0, 0.0), (compress.RAMP, emf), (stop, emf)]
    text = compress_bench.deck(header, netlist, circuits, envelope, stop, 1 / FREQUENCY / divisor, "twotone.raw",
                               SAVED, title="twotone: two equal tones 250 MHz apart at 61.5 GHz", carrier=CARRIER)
    plot, seconds = compress_bench.simulate(folder, "twotone", text, stop)
    print(f"twotone: ran {stop * 1e9:.1f} ns in {plot.scale.size} points and {seconds:.1f} s of CPU, "
          f"{cpu + seconds:.1f} s in all", file=sys.stderr)
    transistors = measure(plot.scale, plot["v(rfout)"], stop)
    return {
        "tone_input_dbm": tone_dbm,
        "tone_output_dbm": transistors.tone_dbm,
        "im3_lower_dbm": transistors.lower_im3_dbm,
        "im3_upper_dbm": transistors.upper_im3_dbm,
        "oip3_transistors_dbm": transistors.oip3_dbm,
        "oip3_model_dbm": figures["oip3_dbm"],
        "oip3_error_db": figures["oip3_dbm"] - transistors.oip3_dbm,
        "op1db_transistors_dbm": figures["op1db_transistors_dbm"],
    }


def main(argv=None):
    return compress_bench.command("twotone_bench", "OIP3 of the transistors from two tones, against the model's.",
                                  run, (model.FitError, modulation.ModulationError), argv)


if __name__ == "__main__":
    sys.exit(main())
