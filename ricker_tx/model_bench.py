"""Model bench: transistor drive sweeps at three supplies, the model's fit and its figures."""

import json
import os
import sys

import numpy as np

from ricker_tx import compress, compress_bench, fft, model, modulation
from ricker_tx.compress import FREQUENCY
from ricker_tx.compress_bench import BenchError

SUPPLY_FACTORS = (1.0, 0.95, 1.05)
# Below -35 dBm only the two flat reference levels are needed. The top is the compress
# search's, which every corner reaches without stalling ngspice.
LEVELS_DBM = compress.grid_levels(compress_bench.SEARCH_TOP_DBM)
# The sweeps at vdd ± 5% set only the supply slopes, which need no levels far under P1dB.
SUPPLY_LEVELS_DBM = compress.grid_levels(compress_bench.SEARCH_TOP_DBM, start_dbm=-25.0)
HOLD = 3e-9
SAVED = ["v(rfout)", "v(src)"]
BACKOFF_DB = 6.0
TWO_TONE_BACKOFF_DB = 20.0


# TRANSISTOR SWEEP

def measure(plot, levels):
    time = plot.scale
    output = plot["v(rfout)"]
    source = plot["v(src)"]
    out, phase = [], []
    for level in levels:
        fundamental = compress.settled_fundamental(time, output, level, name="v(rfout)")
        drive = fft.harmonic(time, source, FREQUENCY, compress.PERIODS, end=level.end)
        out.append(abs(fundamental))
        phase.append(np.angle(fundamental / drive))
    return np.array(out), np.unwrap(np.array(phase))


def transistor_sweep(folder, header, netlist, circuits, vdd, factor, tmax):
    name = f"sweep_{factor:.2f}".replace(".", "p")
    harness = compress_bench.HARNESS.replace("{vdd}", f"{{vdd*{factor:g}}}")
    plan = LEVELS_DBM if factor == 1.0 else SUPPLY_LEVELS_DBM
    corners, levels = compress.staircase([(pin, HOLD) for pin in plan])
    stop = levels[-1].end
    text = compress_bench.deck(header, netlist, circuits, corners, stop, tmax, f"{name}.raw", SAVED,
                               harness=harness, title=f"model: staircase drive sweep at {factor:g} vdd")
    plot, seconds = compress_bench.simulate(folder, name, text, stop)
    print(f"model: {name} ran {stop * 1e9:.1f} ns in {plot.scale.size} points and {seconds:.1f} s of CPU",
          file=sys.stderr)
    pin = np.array([level.pin_dbm for level in levels])
    out, phase = measure(plot, levels)
    return model.Sweep(vdd * factor, model.amplitude(pin), out, phase), seconds


def write_sweep(path, sweep):
    rows = ["pin_dbm,pout_dbm,gain_db,phase_deg"]
    for a, out, phase in zip(sweep.amplitude_in, sweep.amplitude_out, sweep.phase):
        pin, pout = model.power_dbm(a), model.power_dbm(out)
        rows.append(f"{pin:.4f},{pout:.5f},{pout - pin:.5f},{np.degrees(phase):.4f}")
    path.write_text("\n".join(rows) + "\n")


def write_record(folder, vdd, parameters, figures, sweeps, qam):
    """model.json and constellation.csv for the datasheet."""
    def powers(sweep):
        return {"vdd": sweep.vdd, "pin_dbm": list(model.power_dbm(sweep.amplitude_in)),
                "pout_dbm": list(model.power_dbm(sweep.amplitude_out)), "phase_deg": list(np.degrees(sweep.phase))}

    a = np.geomspace(model.amplitude(LEVELS_DBM[0]), parameters.input_limit_v, 200)
    curve = model.Sweep(vdd, a, model.am_am(parameters, a), model.am_pm(parameters, a))
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "parameters": parameters.as_dict(),
              "figures": figures, "sweeps": [powers(sweep) for sweep in sweeps], "model_curves": powers(curve)}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    rows = ["reference_i,reference_q,received_i,received_q"]
    rows += [f"{r.real:.6f},{r.imag:.6f},{x.real:.6f},{x.imag:.6f}" for r, x in zip(qam.reference, qam.received)]
    (folder / "constellation.csv").write_text("\n".join(rows) + "\n")


# COMMAND

def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError("SIGNOFF_VDD is missing or not a number") from error


def transistor_sweeps(folder, header, netlist, circuits, vdd, divisor):
    """The staircase sweeps at each supply factor, the nominal one first, and their CPU time."""
    sweeps, cpu = [], 0.0
    for factor in SUPPLY_FACTORS:
        sweep, seconds = transistor_sweep(folder, header, netlist, circuits, vdd, factor, 1 / FREQUENCY / divisor)
        write_sweep(folder / f"sweep_{factor:.2f}.csv", sweep)
        sweeps.append(sweep)
        cpu += seconds
        # A nominal sweep without its flat reference or its 1 dB point stops the bench here.
        if factor == 1.0:
            pin = model.power_dbm(sweep.amplitude_in)
            compress.compression_point(pin, model.power_dbm(sweep.amplitude_out))
    return sweeps, cpu


def run(circuits, divisor):
    folder, header, netlist = compress_bench._environment()
    vdd = supply()
    sweeps, cpu = transistor_sweeps(folder, header, netlist, circuits, vdd, divisor)
    figures, parameters, qam = judge(sweeps, vdd)
    print(f"model: {cpu:.1f} s of ngspice CPU in all", file=sys.stderr)
    write_record(folder, vdd, parameters, figures, sweeps, qam)
    figures.update({f"model_{name}": value for name, value in parameters.as_dict().items()})
    return figures


def judge(sweeps, vdd):
    """The transistors' P1dB, the model's fit and its figures."""
    # TRANSISTORS
    nominal = model.nominal_sweep(sweeps, vdd)
    pin = model.power_dbm(nominal.amplitude_in)
    pout = model.power_dbm(nominal.amplitude_out)
    for sweep in sweeps:
        levels = model.power_dbm(sweep.amplitude_in)
        compress.small_signal_gain(levels, model.power_dbm(sweep.amplitude_out) - levels)
    pin_p1db, op1db, gain_ss, _ = compress.compression_point(pin, pout)

    # MODEL
    parameters = model.fit(sweeps, vdd)
    _, op1db_model = model.p1db(parameters)
    fold = model.valid_up_to(parameters)
    worst_am, worst_pm = model.misses(parameters, sweeps)
    amplifier = model.amplifier(parameters)

    # 16-QAM AND TWO TONES
    qam = modulation.evm_db(amplifier, op1db - BACKOFF_DB)
    peak = qam.input_scale * float(np.max(np.abs(modulation.shape(qam.reference))))
    if peak >= fold:
        raise BenchError(f"the 16-QAM peaks reach {model.power_dbm(peak):.2f} dBm at the input, past "
                         f"{model.power_dbm(fold):.2f} dBm where the model's output stops rising")
    tones = modulation.two_tone(amplifier, pin_p1db - TWO_TONE_BACKOFF_DB)

    figures = {
        "evm_db": qam.evm_db,
        "p1db_error_db": abs(op1db_model - op1db),
        "oip3_dbm": tones.oip3_dbm,
        "op1db_transistors_dbm": op1db,
        "op1db_model_dbm": op1db_model,
        "gain_ss_db": gain_ss,
        "pin_p1db_dbm": pin_p1db,
        "evm_input_dbm": qam.input_dbm,
        "evm_peak_input_dbm": float(model.power_dbm(peak)),
        "model_fold_input_dbm": float(model.power_dbm(fold)),
        "fit_top_input_dbm": float(model.power_dbm(model.fit_top(nominal))),
        "am_am_worst_miss_db": worst_am,
        "am_pm_worst_miss_deg": float(np.degrees(worst_pm)),
    }
    return figures, parameters, qam


def main(argv=None):
    return compress_bench.command("model_bench", "Fit the behavioural model to transistor sweeps and judge it.",
                                  run, (model.FitError, modulation.ModulationError), argv)


if __name__ == "__main__":
    sys.exit(main())
