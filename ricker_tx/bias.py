"""Idle bias of the whole amplifier from the end of a transient with no drive."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from ricker_tx import rawfile

REFERENCE = 100e-6  # the bench's reference current
STAGES = ("pre", "drv", "out")
MIRROR_CELL = "pa_bias"
VOLTAGE_SETTLE = 0.5e-3  # V between the last two windows
CURRENT_SETTLE = 2e-3  # relative, between the last two windows

# Each probe inductor has its first terminal on the collector side, so the collector
# current is the negative of its branch current.
COLLECTOR_PROBES = {
    "pre": "i(l.xdut.xmatch_12.xlchoke.lcore)",
    "drv": "i(l.xdut.xwire_drv_c.lcore)",
    "out": "i(l.xdut.xwire_out_c.lcore)",
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class BiasError(Exception):
    pass


# NETLIST

def spice_number(text):
    """A SPICE number such as 240u, 1.5e-6 or 2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit_lines(netlist, name):
    """Instance lines of one subcircuit, continuations joined and comments dropped."""
    joined = []
    for line in netlist.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())

    body, inside = [], False
    for line in joined:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0] == ".ends" and inside:
            return body
        elif inside:
            body.append(line)
    raise BiasError(f"subcircuit {name} not found in the netlist")


def mirror_units(netlist):
    """Input units of each mirror output, as output stage to (instance, units)."""
    devices = []
    lines = subcircuit_lines(netlist, MIRROR_CELL)
    for line in lines:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2 or "pmos" not in positional[-1].lower():
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        try:
            size = spice_number(parameters["w"]) / spice_number(parameters["l"])
        except KeyError as error:
            raise BiasError(f"{words[0]} has no {error.args[0]}") from error
        size *= spice_number(parameters.get("m", "1"))
        devices.append((words[0].lower(), positional[0].lower(), size, positional[1].lower()))

    outputs = {}
    for stage in STAGES:
        driving = [device for device in devices if device[1] == f"ib_{stage}"]
        if len(driving) != 1:
            raise BiasError(f"{len(driving)} mirror devices drive ib_{stage}, one is expected")
        outputs[stage] = driving[0]
    gates = {device[3] for device in outputs.values()}
    if len(gates) != 1:
        raise BiasError(f"the mirror outputs have {len(gates)} gate nets, one is expected")

    # Enable switches, buffers and the wake-up probe are PMOS too. The input is the device on
    # the outputs' gate whose drain is tied back to that gate, directly or through its level shift.
    gate = gates.pop()
    inputs = [device for device in devices if device not in outputs.values() and device[3] == gate
              and (device[1] == gate or _joined(lines, device[0], device[1], gate))]
    if len(inputs) != 1:
        raise BiasError(f"{len(inputs)} mirror input devices found, one is expected")
    unit = inputs[0][2]
    return {stage: (instance, size / unit) for stage, (instance, _, size, _) in outputs.items()}


def _joined(lines, instance, first, second):
    """Whether an element other than instance connects nets first and second."""
    for line in lines:
        words = line.lower().split()
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0] != instance and first in nodes and second in nodes:
            return True
    return False


# RAW FILE

def settled_value(plot, name, relative):
    """Mean of the last quarter of the run, failing if it moved from the quarter before."""
    time = plot.scale
    values = plot[name]
    span = time[-1] - time[0]
    last = values[time >= time[-1] - span / 4]
    before = values[(time >= time[-1] - span / 2) & (time < time[-1] - span / 4)]
    if last.size < 2 or before.size < 2:
        raise BiasError("too few time points to judge settling")
    value, earlier = float(np.mean(last)), float(np.mean(before))
    limit = CURRENT_SETTLE * max(abs(value), 1e-6) if relative else VOLTAGE_SETTLE
    if abs(value - earlier) > limit:
        raise BiasError(f"{name} still moves at the end of the run ({earlier:.6g} then {value:.6g})")
    return value


def device_vector(plot, instance, quantity):
    """Name of a mirror device's quantity, which ngspice wraps in i() or v() by its unit."""
    inner = f"@n.xdut.xbias.{instance}.nsg13_lv_pmos[{quantity}]"
    for name in plot.variables:
        if name.lower() in (f"i({inner})", f"v({inner})", inner):
            return name
    raise BiasError(f"{inner} is not in the raw file")


# FIGURES

def figures(plot, units):
    """Figure name to value, from the settled end of the run."""
    result = {}
    errors, headroom, saturation = {}, {}, {}
    for stage in STAGES:
        instance, ratio = units[stage]
        result[f"vref_{stage}_v"] = settled_value(plot, f"v(xdut.ib_{stage})", False)
        current = abs(settled_value(plot, device_vector(plot, instance, "ids"), True))
        errors[stage] = 100 * (current / (ratio * REFERENCE) - 1)
        headroom[stage] = abs(settled_value(plot, device_vector(plot, instance, "vds"), False))
        saturation[stage] = abs(settled_value(plot, device_vector(plot, instance, "vdss"), False))
    result["vref_max_v"] = max(result[f"vref_{stage}_v"] for stage in STAGES)

    for stage in STAGES:
        result[f"mirror_{stage}_error_pct"] = errors[stage]
    result["mirror_error_max_pct"] = max(abs(error) for error in errors.values())
    for stage in STAGES:
        result[f"mirror_{stage}_vsd_v"] = headroom[stage]
    result["mirror_vdsat_max_v"] = max(saturation.values())

    for stage in STAGES:
        collector = -settled_value(plot, COLLECTOR_PROBES[stage], True)
        if collector < -1e-6:
            raise BiasError(f"the {stage} stage's collector current comes out negative ({collector:.3g} A)")
        result[f"ic_{stage}_ma"] = 1e3 * collector
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    try:
        netlist = folder / "cells.spice"
        if not netlist.is_file():
            raise BiasError(f"{netlist}: no netlist of the cells")
        units = mirror_units(netlist.read_text())
        plot = rawfile.last_plot(folder / "bias.raw")
        values = figures(plot, units)
    except (rawfile.RawFileError, BiasError, KeyError, ValueError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1

    sets = ", ".join(f"{stage} {units[stage][0]} {units[stage][1]:g} units" for stage in STAGES)
    print(f"# mirror outputs against {REFERENCE * 1e6:g} uA: {sets}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
