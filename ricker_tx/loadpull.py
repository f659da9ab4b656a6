"""Transient load pull of the output stage at 61.5 GHz."""

import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

from ricker_tx import fft, rawfile

FREQUENCY = 61.5e9
OMEGA = 2 * np.pi * FREQUENCY
REFERENCE_OHM = 5.0                  # loads are taken on the array side of the wiring
GRID_STEP = 0.15
GRID_RADIUS = 0.6
NOMINAL_LOAD = complex(3.5, 0.0)     # sets the input match and the compression check
DRIVE_DBM = 0.0                      # available power, near the stage's input P1dB
SMALL_DRIVE_DBM = -20.0
POWER_VDD = 1.2
PEAK_VDD = 1.32
PEAK_LIMIT_V = 1.6
STOP = 11e-9                         # two thermal time constants of an Nx = 4 unit
SAVE_FROM = 10.4e-9
PERIODS = 16
SETTLED_DB = 0.05
WORKERS = 2
BRANCH_L = 1e-9
HARMONIC_L = 0.5e-9
SOURCE_OHM = 50.0

TEMPLATE = Path(__file__).resolve().parent.parent / "benches" / "loadpull.sp"
PLOT = Path("doc/loadpull.png")


class LoadPullError(Exception):
    pass


def impedance(gamma):
    return REFERENCE_OHM * (1 + gamma) / (1 - gamma)


def reflection(load):
    return (load - REFERENCE_OHM) / (load + REFERENCE_OHM)


def grid():
    axis = np.arange(-4, 5) * GRID_STEP
    points = [complex(re, im) for im in axis for re in axis]
    return [gamma for gamma in points if abs(gamma) <= GRID_RADIUS + 1e-9]


def wiring_line(netlist):
    """The output stage's collector wiring, the one instance between arr_c and c."""
    inside = False
    lines = []
    for line in netlist.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "pa_output"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and [w.lower() for w in words[1:3]] == ["arr_c", "c"]:
            lines.append(" ".join(words))
    if len(lines) != 1:
        raise LoadPullError(f"pa_output has {len(lines)} instances from arr_c to c, not one")
    return lines[0]


def load_branch(target, fixed_admittance):
    """Resistance and capacitance of the series R, 1 nH, C branch that completes the load."""
    admittance = 1 / target - fixed_admittance
    if admittance.real <= 0:
        raise LoadPullError(f"load {target:.3g} ohm needs a negative resistance")
    branch = 1 / admittance
    reactance = OMEGA * BRANCH_L - branch.imag
    if reactance <= 0:
        raise LoadPullError(f"load {target:.3g} ohm is out of the branch's range")
    return branch.real, 1 / (OMEGA * reactance)


def input_match(input_impedance):
    """Series L at the base and shunt C at the 50 ohm side, matched to the conjugate."""
    resistance = input_impedance.real
    if not 0 < resistance < SOURCE_OHM:
        raise LoadPullError(f"base impedance {input_impedance:.3g} ohm cannot be L-matched")
    quality = np.sqrt(SOURCE_OHM / resistance - 1)
    series = quality * resistance - input_impedance.imag
    if series <= 0:
        raise LoadPullError(f"base impedance {input_impedance:.3g} ohm needs a series capacitor")
    return series / OMEGA, quality / (SOURCE_OHM * OMEGA)


def amplitude(power_dbm):
    """Open-circuit peak voltage of a 50 ohm source with this available power."""
    return np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (power_dbm / 10))


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.template = Template(TEMPLATE.read_text())
        text = self.netlist.read_text()
        self.wiring = wiring_line(text)

    def run(self, name, vdd, load_r, load_c, input_l, input_c, drive_dbm, stop, start):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.glob("*.raw"):
            stale.unlink()
        supply = f".param vdd={vdd}" if vdd != POWER_VDD else ""
        deck = self.template.substitute(
            header=self.header, netlist=self.netlist, supply=supply,
            wiring=self.wiring,
            amplitude=f"{amplitude(drive_dbm):.6g}", input_l=f"{input_l:.6g}",
            input_c=f"{input_c:.6g}", load_r=f"{load_r:.6g}", load_c=f"{load_c:.6g}",
            stop=f"{stop:.6g}", start=f"{start:.6g}", harmonic_l=f"{HARMONIC_L:.6g}",
            second_c=f"{1 / ((2 * OMEGA) ** 2 * HARMONIC_L):.6g}",
            third_c=f"{1 / ((3 * OMEGA) ** 2 * HARMONIC_L):.6g}")
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "-o", "run.log", "deck.sp"], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise LoadPullError(f"{name}: ngspice exited with {result.returncode}, see {folder}/run.log")
        log = (folder / "run.log").read_text(errors="replace")
        for line in log.splitlines():
            lowered = line.lower()
            if "error" in lowered or "timestep too small" in lowered or "singular" in lowered:
                raise LoadPullError(f"{name}: {line.strip()}")
        plots = {}
        for kind in ("op", "ac", "tran"):
            path = folder / f"{kind}.raw"
            if kind == "tran" and stop < STOP:
                continue
            plots[kind] = rawfile.read(path)[-1]
        return plots


def idle_and_tuner(bench):
    """Idle point, the tuner's fixed admittance and the wiring, with the load branch open."""
    plots = bench.run("fixed", POWER_VDD, 1e9, 1e-18, 1e-6, 1e-18, -100.0, 1e-12, 0)
    array_side = plots["ac"]["v(checkarray)"]
    collector_side = plots["ac"]["v(check)"]
    tuner = Tuner(1 / collector_side[0], array_side[0] - collector_side[0])
    return plots["op"], tuner, array_side[2], array_side[4]


class Tuner:
    def __init__(self, fixed_admittance, wiring):
        self.fixed_admittance = fixed_admittance
        self.wiring = wiring

    def branch(self, array_load):
        """Load branch that gives this fundamental load at the array's side of the wiring."""
        return load_branch(array_load - self.wiring, self.fixed_admittance)


def base_impedance(bench, tuner):
    plots = bench.run("base", POWER_VDD, *tuner.branch(NOMINAL_LOAD), 1e-6, 1e-18, -100.0,
                      1e-12, 0)
    measured = plots["ac"]["v(b)"][0]
    source_side = 1j * OMEGA * 1e-6 + 1 / (1j * OMEGA * 1e-18)
    return 1 / (1 / measured - 1 / source_side)


def measure(plots, target, name):
    check = plots["ac"]["v(checkarray)"][0]
    if abs(check - target) > 0.005 * abs(target):
        raise LoadPullError(f"{name}: tuner gives {check:.4g} ohm, not {target:.4g} ohm")
    tran = plots["tran"]
    time = tran.scale
    powers = []
    for end in (time[-1], time[-1] - PERIODS / FREQUENCY):
        voltage = fft.harmonic(time, tran["v(c)"], FREQUENCY, PERIODS, end=end)
        current = fft.harmonic(time, tran["i(vprobe)"], FREQUENCY, PERIODS, end=end)
        powers.append(0.5 * (voltage * np.conj(current)).real)
    if min(powers) <= 0:
        raise LoadPullError(f"{name}: no power reaches the load")
    dbm = [10 * np.log10(power / 1e-3) for power in powers]
    if abs(dbm[0] - dbm[1]) > SETTLED_DB:
        raise LoadPullError(f"{name}: not settled, last two windows differ by "
                            f"{abs(dbm[0] - dbm[1]):.3f} dB")
    peak = fft.peak(time, tran["v(xout.arr_c)"], FREQUENCY, PERIODS)
    start = time[-1] - PERIODS / FREQUENCY
    window = time >= start
    drop = np.mean(tran["v(ib)"][window] - tran["v(b)"][window])
    supply = -np.mean(tran["i(vsupply)"][window])
    return {"pout_dbm": dbm[0], "peak_v": peak, "drop_v": drop, "supply_a": supply}


def simulate(bench, tasks):
    def work(task):
        name, vdd, target, branch, match, drive = task
        plots = bench.run(name, vdd, *branch, *match, drive, STOP, SAVE_FROM)
        return measure(plots, target, name)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(work, tasks))


def choose(gammas, powers, peaks):
    """Interpolated load of most power whose peak stays within the limit."""
    from scipy.interpolate import griddata

    axis = np.linspace(-GRID_RADIUS, GRID_RADIUS, 261)
    real, imag = np.meshgrid(axis, axis)
    points = np.column_stack([np.real(gammas), np.imag(gammas)])
    power = griddata(points, powers, (real, imag), method="linear")
    peak = griddata(points, peaks, (real, imag), method="linear")
    allowed = np.isfinite(power) & np.isfinite(peak) & (peak <= PEAK_LIMIT_V)
    if not allowed.any():
        raise LoadPullError("no load keeps the collector peak within the limit")
    index = np.nanargmax(np.where(allowed, power, np.nan))
    return complex(real.flat[index], imag.flat[index])


def plot(gammas, powers, peaks, chosen, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.tri as tri

    triangles = tri.Triangulation(np.real(gammas), np.imag(gammas))
    figure, axes = plt.subplots(figsize=(5.5, 5.5), dpi=90)
    circle = np.exp(1j * np.linspace(0, 2 * np.pi, 200))
    axes.plot(circle.real, circle.imag, color="0.6", linewidth=0.8)
    for resistance in (2, 5, 10, 20, 50):
        z = resistance + 1j * np.tan(np.linspace(-1.55, 1.55, 200)) * 100
        g = reflection(z)
        axes.plot(g.real, g.imag, color="0.85", linewidth=0.6)
    power_lines = axes.tricontour(triangles, powers, levels=10, cmap="viridis", linewidths=1.0)
    axes.clabel(power_lines, fmt="%.1f", fontsize=7)
    peak_lines = axes.tricontour(triangles, peaks, levels=np.arange(1.40, 1.86, 0.05),
                                 colors="tab:red", linestyles="dashed", linewidths=0.8)
    axes.clabel(peak_lines, fmt="%.2f V", fontsize=7)
    axes.tricontour(triangles, peaks, levels=[PEAK_LIMIT_V], colors="tab:red", linewidths=2.0)
    axes.plot(np.real(gammas), np.imag(gammas), ".", color="0.4", markersize=3)
    axes.plot(chosen.real, chosen.imag, "*", color="black", markersize=12)
    axes.set_xlim(-0.8, 0.8)
    axes.set_ylim(-0.8, 0.8)
    axes.set_aspect("equal")
    axes.set_xlabel(f"Re Γ ({REFERENCE_OHM:g} Ω)")
    axes.set_ylabel(f"Im Γ ({REFERENCE_OHM:g} Ω)")
    axes.set_title(f"Pout (dBm) at {POWER_VDD} V, collector peak (V, dashed) at {PEAK_VDD} V",
                   fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"loadpull: {missing} is not set", file=sys.stderr)
        return 2

    try:
        bench = Bench(folder, header, netlist)

        # FIXED TUNER AND INPUT MATCH
        idle, tuner, second, third = idle_and_tuner(bench)
        idle_current = -idle["i(vprobe)"][0]
        match = input_match(base_impedance(bench, tuner))

        # COMPRESSION AT THE NOMINAL LOAD
        nominal = tuner.branch(NOMINAL_LOAD)
        small, large = simulate(bench, [
            ("nominal_small", POWER_VDD, NOMINAL_LOAD, nominal, match, SMALL_DRIVE_DBM),
            ("nominal_large", POWER_VDD, NOMINAL_LOAD, nominal, match, DRIVE_DBM)])
        compression = (small["pout_dbm"] - SMALL_DRIVE_DBM) - (large["pout_dbm"] - DRIVE_DBM)

        # GRID
        gammas = grid()
        tasks = []
        for index, gamma in enumerate(gammas):
            target = impedance(gamma)
            branch = tuner.branch(target)
            tasks.append((f"p{index:02d}_power", POWER_VDD, target, branch, match, DRIVE_DBM))
            tasks.append((f"p{index:02d}_peak", PEAK_VDD, target, branch, match, DRIVE_DBM))
        results = simulate(bench, tasks)
        powers = np.array([result["pout_dbm"] for result in results[0::2]])
        peaks = np.array([result["peak_v"] for result in results[1::2]])

        # CONFIRMATION OF THE CHOICE
        proposal = choose(np.array(gammas), powers, peaks)
        target = impedance(proposal)
        branch = tuner.branch(target)
        confirm_power, confirm_peak = simulate(bench, [
            ("chosen_power", POWER_VDD, target, branch, match, DRIVE_DBM),
            ("chosen_peak", PEAK_VDD, target, branch, match, DRIVE_DBM)])

        candidates = [(power, peak, gamma, result)
                      for power, peak, gamma, result
                      in zip(powers, peaks, gammas, results[0::2]) if peak <= PEAK_LIMIT_V]
        if confirm_peak["peak_v"] <= PEAK_LIMIT_V:
            candidates.append((confirm_power["pout_dbm"], confirm_peak["peak_v"], proposal,
                               confirm_power))
        if not candidates:
            raise LoadPullError("no simulated load keeps the collector peak within the limit")
        power, peak, chosen, chosen_result = max(candidates, key=lambda item: item[0])
        load = impedance(chosen)

        plot(np.array(gammas), powers, peaks, chosen, PLOT)
        with open(folder / "loadpull.csv", "w") as table:
            table.write("gamma_re,gamma_im,r_ohm,x_ohm,pout_dbm_1v2,peak_v_1v32\n")
            for gamma, power_dbm, peak_v in zip(gammas, powers, peaks):
                z = impedance(gamma)
                table.write(f"{gamma.real:.3f},{gamma.imag:.3f},{z.real:.3f},{z.imag:.3f},"
                            f"{power_dbm:.3f},{peak_v:.4f}\n")
    except (LoadPullError, rawfile.RawFileError, fft.WindowError, OSError) as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    idle_drop = idle["v(ib)"][0] - idle["v(b)"][0]
    figures = {
        "idle_ma": idle_current * 1e3,
        "array_side_r_2f0_ohm": second.real,
        "array_side_x_2f0_ohm": second.imag,
        "array_side_r_3f0_ohm": third.real,
        "array_side_x_3f0_ohm": third.imag,
        "input_l_ph": match[0] * 1e12,
        "input_c_ff": match[1] * 1e15,
        "drive_dbm": DRIVE_DBM,
        "gain_small_db": small["pout_dbm"] - SMALL_DRIVE_DBM,
        "compression_db": compression,
        "points": len(gammas),
        "chosen_gamma_re": chosen.real,
        "chosen_gamma_im": chosen.imag,
        "chosen_r_ohm": load.real,
        "chosen_x_ohm": load.imag,
        "chosen_pout_dbm": power,
        "chosen_peak_v": peak,
        "chosen_supply_ma": chosen_result["supply_a"] * 1e3,
        "chosen_rb_rise_mv": (chosen_result["drop_v"] - idle_drop) * 1e3,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
