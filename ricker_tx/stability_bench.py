"""Whole-amplifier stability: mu from the two-port and the interstage Nyquist count."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ricker_tx import probes, rawfile, sparams, stability

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "ricker_tx.spice"

# net, instance on its output side
PROBES = [
    ("pre_b", "xpredriver"),
    ("pre_c", "xmatch_12"),
    ("drv_b", "xwire_drv_b"),
    ("drv_c", "xmatch_23"),
    ("out_b", "xwire_out_b"),
    ("out_c", "xmatch_out"),
]
LOSS_FORMS = {0: "parallel", 1: "series"}
# The driver's input loop has a narrow feature near 119 GHz at fast_cold in the series-loss
# form, where G turns half a turn within 0.15 % of frequency, so the probes need a fine sweep.
PROBE_SWEEP = "ac dec 12800 0.1e9 300e9"

HARNESS = """
* SUPPLY AND BIAS
vsup sup 0 {vdd}
lbond sup bond 0.5n
rbond bond vcc 0.2
iref iref 0 dc 100u
rref iref 0 1meg
* ENABLE
ven enable 0 1.2
ren enable en 1k
"""


class BenchError(Exception):
    pass


def probed_top(text):
    """Copy of the top level with a zero-volt probe and an injection source on each probe net."""
    try:
        return probes.probed(text, PROBES, lambda net: [f"iinject_{net} 0 {net} dc 0 ac 0"])
    except probes.ProbeError as error:
        raise BenchError(str(error)) from error


def with_loss_form(netlist, loss):
    """The listed cells with ind_q15 set to one loss form."""
    pattern = re.compile(r"^(\.subckt\s+ind_q15\b.*?\bloss\s*=\s*)\S+", re.IGNORECASE | re.MULTILINE)
    text, count = pattern.subn(lambda match: match.group(1) + str(loss), netlist)
    if count < 1:
        raise BenchError("ind_q15 with a loss parameter not found in the netlist")
    return text


def deck(header, netlist, top, loss):
    control = ["set num_threads=1",
               "ac lin 259 1e9 130e9", "write sp1.raw v(p1) v(p2)",
               "alter vport1 ac=0", "alter vport2 ac=1",
               "ac lin 259 1e9 130e9", "write sp2.raw v(p1) v(p2)",
               "alter vport2 ac=0"]
    previous = None
    for net, _ in PROBES:
        if previous:
            control.append(f"alter i.xdut.iinject_{previous} ac=0")
        control += [f"alter i.xdut.iinject_{net} ac=1",
                    PROBE_SWEEP,
                    f"write probe_{net}.raw v(xdut.{net}) v.xdut.vprobe_{net}#branch"]
        previous = net
    return "\n".join([
        f"ricker-tx stability, {LOSS_FORMS[loss]} inductor loss",
        f".include {header}", netlist, top, HARNESS,
        "* PORTS",
        "vport1 emf1 0 dc 0 ac 1", "rport1 emf1 p1 50",
        "vport2 emf2 0 dc 0 ac 0", "rport2 emf2 p2 50",
        "xdut p1 p2 vcc iref en 0 det ref ricker_tx",
        "* DETECTOR OUTPUTS",
        "cadc_det det 0 1p", "radc_det det 0 1meg", "cadc_ref ref 0 1p", "radc_ref ref 0 1meg",
        ".control", *control, ".endc", ".end", ""])


def run(folder, header, netlist):
    top = probed_top(TOP.read_text())
    worst_mu = None
    curves = []
    for loss, form in LOSS_FORMS.items():
        work = folder / form
        work.mkdir(parents=True, exist_ok=True)
        (work / "stability.sp").write_text(deck(header, with_loss_form(netlist, loss), top, loss))
        result = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=work,
                                capture_output=True, text=True)
        (work / "ngspice.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr,
                                                re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"ngspice failed for the {form} loss form, see {work / 'ngspice.log'}")

        network = sparams.load(work)
        value, frequency = stability.mu_min(network, low=1e9, high=130e9)
        print(f"{form}: mu_min {value:.3f} at {frequency / 1e9:g} GHz", file=sys.stderr)
        if worst_mu is None or value < worst_mu[0]:
            worst_mu = (value, frequency, form)

        for net, _ in PROBES:
            plot = rawfile.last_plot(work / f"probe_{net}.raw")
            z_left, z_right = stability.probe_impedances(plot[f"v(xdut.{net})"],
                                                         plot[f"i(v.xdut.vprobe_{net})"])
            gain = stability.loop_gain(z_left, z_right)
            count = stability.winding(plot.scale, gain)
            print(f"{form}: {net} winding {count}", file=sys.stderr)
            curves.append((plot.scale, gain))
    return worst_mu, stability.encirclements(curves)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        (value, frequency, form), count = run(folder, header, netlist)
    except (KeyError, OSError, BenchError, rawfile.RawFileError,
            stability.StabilityError, sparams.SParameterError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print(f"mu_min = {value:.4f}")
    print(f"mu_min_frequency_ghz = {frequency / 1e9:.2f}")
    print(f"encirclements = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
