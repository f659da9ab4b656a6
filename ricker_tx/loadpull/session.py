"""ngspice decks and sessions, and the setup of each feed."""

import os
import re
import subprocess
import threading
from pathlib import Path
from string import Template

from ricker_tx import compress, rawfile
from ricker_tx.loadpull.errors import LoadPullError
from ricker_tx.loadpull.loads import FREQUENCY, OMEGA, amplitude, impedance
from ricker_tx.loadpull.netlist import wiring_element
from ricker_tx.loadpull.tuner import (BRANCH_L, BYPASS_L, BYPASS_W, CHOKE_L, DAMP_OHM,
                                      MIRROR_IREF, NOMINAL_LOAD, OTHER_REFERENCES_V,
                                      input_match, solve_tuner, tuner_impedance, tuner_text)


ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "loadpull.sp"
NETWORK_TEMPLATE = ROOT / "benches" / "loadpull_network.sp"
PARTS_TEMPLATE = ROOT / "benches" / "loadpull_parts.sp"

TRAN_STOP = 400e-9                   # the transient's end, never reached
DIVISOR = 64                         # largest step as a fraction of the period


# A singular matrix that gmin stepping gets past is only a warning, so it is left out; a run
# that really fails says one of these, and its raw file ends early or is missing.
ERROR_PATTERN = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted"
                           r"|cannot find|unknown subckt|could not find", re.IGNORECASE)


# SIMULATION

def _wait_cpu(process):
    """Wait for a child and return its exit code and CPU seconds."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def _tmax():
    return 1 / FREQUENCY / DIVISOR


TRAN_SAVE = "v(arr) i(vprobearr) i(vsupply) v(vcc) v(xtuner.xfeed.cold)"
ISOLATED = (1e-6, 1e-18)  # input match that leaves the base to the AC current source


class Bench:
    def __init__(self, folder, header, netlist, wiring, supply=""):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.point = Template(TEMPLATE.read_text())
        self.network = Template(NETWORK_TEMPLATE.read_text())
        self.parts = Template(PARTS_TEMPLATE.read_text())
        self.wiring = wiring
        self.supply = supply
        self.cpu = 0.0
        self.lock = threading.Lock()

    def parts_file(self, feed):
        path = (self.folder / feed.label / "parts.sp").resolve()
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.parts.substitute(
            wire_c=wiring_element(self.wiring["c"], "arr", "c"),
            wire_b=wiring_element(self.wiring["b"], "match", "core"),
            wire_vss=wiring_element(self.wiring["vss"], "core", "vss"),
            feed=feed.element(), bypass_w=f"{BYPASS_W:.6g}", bypass_l=f"{BYPASS_L:.6g}",
            choke_l=f"{CHOKE_L:.6g}", damp_r=f"{DAMP_OHM:.6g}",
            branch1_l=f"{BRANCH_L[1]:.6g}", branch2_l=f"{BRANCH_L[2]:.6g}",
            branch3_l=f"{BRANCH_L[3]:.6g}"))
        return path

    def point_deck(self, parts, iref, tuner, match, emf, analyses):
        return self.point.substitute(
            header=self.header, netlist=self.netlist, supply=self.supply, parts=parts,
            amplitude=f"{emf:.9g}", input_l=f"{match[0]:.6g}", input_c=f"{match[1]:.6g}",
            iref=f"{iref:.6g}", tuner=tuner_text(tuner), analyses=analyses)

    def network_deck(self, parts, body, analyses):
        return self.network.substitute(header=self.header, netlist=self.netlist,
                                       supply=self.supply, parts=parts, body=body,
                                       analyses=analyses)

    def run(self, name, text, raws, keep=False):
        """Run one deck in its own folder; returns the last plot of each raw and the CPU time."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.glob("*.raw"):
            stale.unlink()
        (folder / "deck.sp").write_text(text)
        with open(folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                       stdin=subprocess.DEVNULL, stdout=log,
                                       stderr=subprocess.STDOUT)
            code, seconds = _wait_cpu(process)
        with self.lock:
            self.cpu += seconds
        if code != 0:
            raise LoadPullError(f"{name}: ngspice exited with {code}, see {folder}/run.log")
        for line in (folder / "run.log").read_text(errors="replace").splitlines():
            if ERROR_PATTERN.search(line):
                raise LoadPullError(f"{name}: ngspice reported '{line.strip()}', "
                                    f"see {folder}/run.log")
        plots = {}
        try:
            for raw in raws:
                plots[raw] = rawfile.read(folder / f"{raw}.raw")[-1]
        finally:
            if not keep:
                for path in folder.glob("*.raw"):
                    path.unlink()
        return plots, seconds


class Session:
    """One ngspice process in pipe mode whose transient runs on level by level.

    Each level sets the drive's EMF with alter, runs the transient to the level's end with
    stop and resume, and writes the saved vectors so far for measurement.
    """

    def __init__(self, bench, name, text):
        self.bench = bench
        self.name = name
        self.folder = bench.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        for stale in self.folder.glob("*.raw"):
            stale.unlink()
        (self.folder / "deck.sp").write_text(text)
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        errors="replace")
        self.count = 0
        self.running = False
        self.time = 0.0

    def _send(self, commands):
        self.count += 1
        marker = f"loadpull_batch_{self.count}_done"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise LoadPullError(f"{self.name}: ngspice has ended, see {self.folder}/run.log")
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            if ERROR_PATTERN.search(line):
                raise LoadPullError(f"{self.name}: ngspice reported '{line.strip()}', see "
                                    f"{self.folder}/run.log")
        else:
            raise LoadPullError(f"{self.name}: ngspice ended early, see {self.folder}/run.log")

    def level(self, pin_dbm, hold):
        """Hold the drive at pin_dbm for hold seconds; returns the plot so far and the level."""
        start = self.time
        end = start + hold
        commands = [] if not self.running else [
            "delete all", f"alter venvset dc = {amplitude(pin_dbm):.9g}"]
        commands.append(f"stop when time > {end:.9e}")
        if self.running:
            commands.append("resume")
        else:
            tmax = _tmax()
            commands.append(f"tran {tmax:.6e} {TRAN_STOP:.6e} 0 {tmax:.6e}")
            self.running = True
        commands.append("write tran.raw")
        self._send(commands)
        try:
            plot = rawfile.read(self.folder / "tran.raw")[-1]
        except rawfile.RawFileError as error:
            raise LoadPullError(f"{self.name}: {error}") from error
        if plot.scale[-1] < end * (1 - 1e-9):
            raise LoadPullError(f"{self.name}: the transient stopped at {plot.scale[-1]:.4g} s, "
                                f"before {end:.4g} s")
        self.time = float(plot.scale[-1])
        return plot, compress.Level(float(pin_dbm), start, end)

    def close(self):
        """End ngspice; returns its CPU seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        for line in self.process.stdout:
            self.log.write(line)
        _, seconds = _wait_cpu(self.process)
        self.log.close()
        for path in self.folder.glob("*.raw"):
            path.unlink()
        with self.bench.lock:
            self.bench.cpu += seconds
        return seconds


POINT_CONTROL = "\n".join(["set num_threads=1", "set filetype=binary", "set noaskquit",
                           f"save {TRAN_SAVE}"])


HARMONICS = "ac lin 3 61.5e9 184.5e9"


def networks(bench, feed, parts):
    """Feed, wiring and output match at f0, 2f0 and 3f0, each from its own AC source."""
    body = "\n".join([
        "* feed alone, from the collector node",
        "ifeed 0 feedc dc 0 ac 1",
        "xfeed feedc vccfeed 0 loadpull_feed",
        "xsupplyfeed vccfeed 0 loadpull_supply",
        "* collector wiring alone, match side grounded",
        "iwire 0 wirea dc 0 ac 1",
        "xwire wirea 0 loadpull_wire_c",
        "* output match from its collector node, and from the array side of the wiring",
        "imatchc 0 matchc dc 0 ac 1",
        "xmatchc matchc matchcrf vccmatchc 0 pa_match_out",
        "rportc matchcrf 0 50",
        "xsupplymatchc vccmatchc 0 loadpull_supply",
        "imatcha 0 matcha dc 0 ac 1",
        "xwirematcha matcha matchac loadpull_wire_c",
        "xmatcha matchac matcharf vccmatcha 0 pa_match_out",
        "rporta matcharf 0 50",
        "xsupplymatcha vccmatcha 0 loadpull_supply"])
    analyses = "\n".join([HARMONICS, "write ac.raw v(feedc) v(wirea) v(matchc) v(matcha)"])
    plots, _ = bench.run(f"{feed.label}/networks", bench.network_deck(parts, body, analyses),
                         ["ac"])
    ac = plots["ac"]
    return {name: {k: complex(ac[f"v({name})"][k - 1]) for k in (1, 2, 3)}
            for name in ("feedc", "wirea", "matchc", "matcha")}


def _feed_admittance(nets):
    return {k: 1 / nets["feedc"][k] for k in (1, 2, 3)}


def tuner_for(load, nets):
    """Branch values that give this fundamental load at the array side and the match's own
    admittance at 2f0 and 3f0 at the collector node, in the transient at the bench's step."""
    targets = {1: 1 / (load - nets["wirea"][1]), 2: 1 / nets["matchc"][2],
               3: 1 / nets["matchc"][3]}
    return solve_tuner(targets, _feed_admittance(nets), step=_tmax())


def check_tuners(bench, feed, parts, tuners, nets, tolerance=0.002):
    """AC of every tuner behind a copy of the wiring, against the same tuner computed here.

    The AC has no integrator, so it is compared with the branches' plain values. That the
    transient then presents the wanted load is checked at each point's reference level.
    """
    lines = []
    names = []
    for key, values in tuners.items():
        lines += [f"icheck{key} 0 checka{key} dc 0 ac 1",
                  f"xwirecheck{key} checka{key} checkc{key} loadpull_wire_c",
                  f"xtunercheck{key} checkc{key} vcccheck{key} 0 loadpull_tuner "
                  f"{tuner_text(values)}",
                  f"xsupplycheck{key} vcccheck{key} 0 loadpull_supply"]
        names.append(f"v(checka{key})")
    analyses = "\n".join([HARMONICS, "write ac.raw " + " ".join(names)])
    plots, _ = bench.run(f"{feed.label}/tuners", bench.network_deck(parts, "\n".join(lines),
                                                                    analyses), ["ac"])
    ac = plots["ac"]
    feed_admittance = _feed_admittance(nets)
    for key, values in tuners.items():
        measured = ac[f"v(checka{key})"]
        for k in (1, 2, 3):
            wanted = nets["wirea"][k] + tuner_impedance(values, feed_admittance, k)
            if abs(measured[k - 1] - wanted) > tolerance * abs(wanted):
                raise LoadPullError(f"tuner {key} gives {measured[k - 1]:.4g} ohm at {k}f0 "
                                    f"in AC, not {wanted:.4g} ohm")


def mirror_current(bench, feed, parts):
    """The output reference's current from pa_bias at this corner."""
    body = "\n".join([
        "* pa_bias feeding the output stage's reference, as in the amplifier",
        "xsupplybias vcc 0 loadpull_supply",
        f"iref iref 0 dc {MIRROR_IREF:g}",
        "rref iref 0 1meg",
        "ven enable 0 1.2",
        "ren enable en 1k",
        "xbias iref en ibpre ibdrv ibout vcc 0 pa_bias",
        f"vpre ibpre 0 dc {OTHER_REFERENCES_V:g}",
        f"vdrv ibdrv 0 dc {OTHER_REFERENCES_V:g}",
        "vmeas ibout ib dc 0",
        "xout b c ib 0 pa_output",
        "xfeed c vcc 0 loadpull_feed"])
    plots, _ = bench.run(f"{feed.label}/mirror", bench.network_deck(
        parts, body, "op\nwrite op.raw i(vmeas) v(ib)"), ["op"])
    current = float(plots["op"]["i(vmeas)"][0])
    if not 0 < current < 0.1:
        raise LoadPullError(f"pa_bias gives the output reference {current * 1e3:.3g} mA")
    return current


def setup(bench, feed, gammas):
    """Networks, tuners, reference current, idle point and input match for one feed."""
    parts = bench.parts_file(feed)
    nets = networks(bench, feed, parts)
    iref = mirror_current(bench, feed, parts)
    loads = {"nominal": NOMINAL_LOAD}
    loads.update({index: impedance(gamma) for index, gamma in enumerate(gammas)})
    tuners = {}
    unreachable = {}
    for key, load in loads.items():
        try:
            tuners[key] = tuner_for(load, nets)
        except LoadPullError as error:
            if key == "nominal":
                raise
            unreachable[key] = str(error)
    check_tuners(bench, feed, parts, tuners, nets)

    analyses = "\n".join([
        "op", "write op.raw " + TRAN_SAVE.replace("v(arr)", "v(arr) v(b) v(ib)"),
        "ac lin 1 61.5e9 61.5e9", "write ac.raw v(bmatch)"])
    plots, _ = bench.run(f"{feed.label}/idle", bench.point_deck(
        parts, iref, tuners["nominal"], ISOLATED, 0.0, analyses), ["op", "ac"])
    op = plots["op"]
    measured = plots["ac"]["v(bmatch)"][0]
    source_side = 1j * OMEGA * ISOLATED[0] + 1 / (1j * OMEGA * ISOLATED[1])
    base = 1 / (1 / measured - 1 / source_side)
    idle = -op["i(vprobearr)"][0]
    drop = op["v(vcc)"][0] - op["v(xtuner.xfeed.cold)"][0]
    return {
        "parts": parts, "tuners": tuners, "unreachable": unreachable, "iref": iref,
        "match": input_match(base), "base": base, "idle_a": idle,
        "vc_idle_v": op["v(arr)"][0],
        "feed_ohm": drop / idle if feed.length is not None else 0.0,
        "match_f0": nets["matcha"][1], "match_2f0": nets["matcha"][2],
        "match_3f0": nets["matcha"][3], "wire_f0": nets["wirea"][1],
    }
