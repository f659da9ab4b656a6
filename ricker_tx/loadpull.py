"""Transient load pull of the output stage at 61.5 GHz, each load swept to its own P1dB.

    python -m ricker_tx.loadpull grid       every load of the grid and every feed of FEEDS
    python -m ricker_tx.loadpull confirm    each feed's interpolated choice
    python -m ricker_tx.loadpull combine    doc/loadpull.png and the choice

grid and confirm run under signoff (benches/loadpull.toml), once a corner, and write
build/loadpull/CORNER.csv and CORNER_confirm.csv. combine reads slow_hot's and fast_cold's
tables and prints, for each feed and over all, the load with the most P1dB power at the array
at slow_hot whose collector peak at its own P1dB at fast_cold and 1.32 V stays at or under
1.55 V.

The stage is pa_output with the top level's base, collector and ground wiring, its reference
current from pa_bias, and a tuner at the collector: a kit rppd feed with its bypass and choke,
and three series R, L, C branches that set the fundamental load and give the collector
pa_match_out's own admittance at 2f0 and 3f0. Each load is one transient whose drive ngspice
changes level by level while it runs: the compress bench's two small-signal reference levels,
whose gains must agree or the point fails, a ladder of short levels where no estimate of the
1 dB drive is known, then long levels, each held until its thermal state has settled and
checked by the compress bench's guard, until two of them at most 1 dB apart bracket the 1 dB
point. P1dB and the peak are interpolated between them as ricker_tx.compress does.
"""

import argparse
import csv
import hashlib
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from ricker_tx import compress, fft, rawfile
from ricker_tx.compress import CompressionError

FREQUENCY = compress.FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY
SOURCE_OHM = compress.R0

# GRID
# Reflection coefficients referred to 8 ohm at the array side of the collector wiring, on a
# hexagonal grid of step 1/6 within |gamma| of 1/3: 19 points, 4 to 16 ohm on the real axis
# and up to about +-6 ohm of reactance.
REFERENCE_OHM = 8.0
GRID_STEP = 1 / 6
GRID_RADIUS = 1 / 3

# DRIVE PLAN
# The small-signal reference is the compress bench's: two low levels 10 dB apart whose gains
# must agree, or the point fails.
REFERENCE_LEVELS = tuple(compress.REFERENCE_LEVELS_DBM)
# The first reference level starts with the drive from the operating point, whose thermal
# state is the idle one; at 4 to 5 ohm and fast_cold its start settles in about 0.8 ns.
REFERENCE_HOLDS = (1.5e-9, 1.0e-9)
# Each point is one transient whose drive ngspice changes level by level while it runs (pipe
# mode, stop, alter, resume), so that every level starts from the thermal state that the one
# before it left. Without a 1 dB drive known for the load, a ladder of short levels places
# the first long one; it stops once the gain is 1.5 dB down.
LADDER_LEVELS = tuple(float(level) for level in np.arange(-12.0, 14.1, 2.0))
LADDER_HOLD = 0.55e-9                # places the first long level only, no guard
LADDER_STOP_DB = 1.5
# The first long level starts from the idle thermal state and is held 5 thermal time
# constants, as in the compress bench. Each later one starts from the settled state of the
# level before it and is held 2 time constants, one more for each dB of step beyond the
# first: at fast_cold, where the array's dissipation rises most, the gain still moves
# 0.02 dB after a 1 dB step and 0.003 dB after 2 time constants. The levels go up or down
# until two of them, at most 1 dB apart, bracket the 1 dB point; the settledness guard
# holds at each.
FIRST_HOLD = compress.LONG_HOLD
NEXT_HOLD = compress.SHORT_HOLD
BRACKET_DB = 1.0
STEP_DB = (0.6, 2.0)                 # smallest and largest move beyond the nearest long level
SPLIT_MARGIN_DB = 0.25               # a level that splits a bracket stays this far inside it
MAX_LONG_LEVELS = 7
TRAN_STOP = 400e-9                   # the transient's end, never reached
LOAD_TOLERANCE = 0.01                # the fundamental load in the transient, against the aim
DIVISOR = 64                         # largest step as a fraction of the period
WORKERS = 2

# OUTPUT STAGE AND TUNER
# The output stage's reference current is what pa_bias gives it at the corner, from the
# benches' 100 uA: an operating point of pa_bias and pa_output finds it, and the transient
# benches give it from an ideal source. The mirror's other two outputs sit at a reference's
# base-emitter voltage.
MIRROR_IREF = 100e-6
OTHER_REFERENCES_V = 0.85
NOMINAL_LOAD = complex(REFERENCE_OHM, 0.0)   # sets the input match
# Series inductors of the tuner's branches. Low values keep the branches' Q low, so that the
# envelope settles within half a nanosecond and the integrator's phase error stays small.
BRANCH_L = {1: 0.2e-9, 2: 0.1e-9, 3: 0.06e-9}
CHOKE_L = 1e-9                       # 386 ohm at f0, 773 ohm at 2f0
DAMP_OHM = 200.0
BYPASS_W = BYPASS_L = 30e-6          # cap_cmim, 1.35 pF at the choke's cold end
RPPD_W = 200e-6
# Collector feed resistors: label, nominal ohms at typ, and the kit rppd's length at RPPD_W
# (None for a short), 1.30 ohm a micrometre plus 0.35 ohm of heads at typ. A first run on
# 5, 8 and 11 ohm put the best feed between 8 and 11 ohm, 5 ohm losing 0.45 dB of slow_hot
# power to the fast_cold peak, so the grid is run at 8, 9.5 and 11 ohm. The first feed runs
# first, and its settled 1 dB drive at each load places the others' first long level.
FEEDS = (
    ("rppd_9p5", 9.5, 7.04e-6),
    ("rppd_8", 8.0, 5.89e-6),
    ("rppd_11", 11.0, 8.19e-6),
)

# CORNERS AND CHOICE
POWER_CORNER = "slow_hot"
PEAK_CORNER = "fast_cold"
PEAK_VDD = 1.32
PEAK_LIMIT_V = 1.55
# Between the grid points the choice is interpolated and then confirmed by a run at each
# corner. It aims a little under the limit, so that the interpolation's error does not
# put the confirmed peak over it.
PROPOSAL_MARGIN_V = 0.005
CONFIRM_WITHIN_DB = 0.2              # feeds whose interpolated choice is this close to the best

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "loadpull.sp"
NETWORK_TEMPLATE = ROOT / "benches" / "loadpull_network.sp"
PARTS_TEMPLATE = ROOT / "benches" / "loadpull_parts.sp"
TOP = Path("circuits/ricker_tx.spice")
CORE = Path("circuits/pa_core.spice")
TABLES = Path("build/loadpull")
PLOT = Path("doc/loadpull.png")

# A singular matrix that gmin stepping gets past is only a warning, so it is left out; a run
# that really fails says one of these, and its raw file ends early or is missing.
ERROR_PATTERN = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted"
                           r"|cannot find|unknown subckt|could not find", re.IGNORECASE)

COLUMNS = ["feed", "feed_ohm", "index", "gamma_re", "gamma_im", "r_ohm", "x_ohm", "status",
           "r_tran_ohm", "x_tran_ohm", "r_2f0_ohm", "x_2f0_ohm",
           "gain_ss_db", "reference_diff_db", "pin_1db_dbm", "p1db_dbm", "peak_v", "vc_dc_v",
           "supply_ma", "feed_drop_v", "bracket_db", "long_levels", "cpu_s"]
NUMERIC = [name for name in COLUMNS if name not in ("feed", "status")]


class LoadPullError(Exception):
    pass


class BracketError(LoadPullError):
    """The settled levels do not bracket the 1 dB point closely enough."""


# GRID AND IMPEDANCES

def impedance(gamma):
    return REFERENCE_OHM * (1 + gamma) / (1 - gamma)


def reflection(load):
    return (load - REFERENCE_OHM) / (load + REFERENCE_OHM)


def grid():
    """Hexagonal grid of reflection coefficients, the centre first, then by rows."""
    reach = int(np.ceil(GRID_RADIUS / GRID_STEP)) + 1
    points = []
    for row in range(-reach, reach + 1):
        for column in range(-2 * reach, 2 * reach + 1):
            gamma = GRID_STEP * complex(column + row / 2, row * np.sqrt(3) / 2)
            if abs(gamma) <= GRID_RADIUS + 1e-9:
                points.append(complex(round(gamma.real, 9), round(gamma.imag, 9)))
    points.sort(key=lambda gamma: (abs(gamma) > 1e-9, gamma.imag, gamma.real))
    return points


def amplitude(power_dbm):
    """Open-circuit peak voltage of a 50 ohm source with this available power."""
    return float(compress.emf_peak(power_dbm))


# CORE WIRING FROM THE TOP LEVEL

def _logical_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LoadPullError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _subckt(text, name):
    """Ports and body lines of one subcircuit."""
    found = []
    body = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = None
            if len(words) > 1 and words[1].lower() == name:
                body = []
                found.append(([word.lower() for word in words[2:] if "=" not in word], body))
        elif keyword == ".ends":
            body = None
        elif body is not None:
            body.append(line)
    if len(found) != 1:
        raise LoadPullError(f"{len(found)} definitions of subcircuit {name}, not one")
    return found[0]


def _instance(words):
    """Nets and cell of an x instance, parameters left out."""
    plain = [word for word in words[1:] if "=" not in word]
    return [net.lower() for net in plain[:-1]], plain[-1].lower()


def core_wiring(top_text, core_text):
    """Collector, base and ground wiring of the output stage, from the top level.

    The collector wiring is the instance named xwire_out_c, and it must join pa_core's out_c
    net to pa_match_out's c net. The base wiring joins pa_match_23's b net to pa_core's
    out_b net, and the ground wiring pa_core's vss net to vss; each is the one two-terminal
    element between the two nets, or a short where the nets are one. Returns a dict with 'c'
    (array side first), 'b' (match side first) and 'vss' (core side first), each an element
    description for wiring_element, or None for a short.
    """
    core_ports, _ = _subckt(core_text, "pa_core")
    top_ports, body = _subckt(top_text, "ricker_tx")
    if "vss" not in top_ports:
        raise LoadPullError(f"ricker_tx in {TOP} has no vss port")
    elements = [line.split() for line in body if not line.startswith(".")]

    def single_of_cell(cell):
        found = [words for words in elements
                 if words[0].lower().startswith("x") and _instance(words)[1] == cell]
        if len(found) != 1:
            raise LoadPullError(f"{TOP} has {len(found)} instances of {cell}, not one")
        return _instance(found[0])[0]

    core_nets = dict(zip(core_ports, single_of_cell("pa_core")))
    match_out = single_of_cell("pa_match_out")
    match_23 = single_of_cell("pa_match_23")
    for port in ("out_b", "out_c", "vss"):
        if port not in core_nets:
            raise LoadPullError(f"pa_core in {CORE} has no port {port}")

    def two_terminal(words):
        """Nets and the rest of a two-terminal element, or None."""
        if words[0].lower().startswith("x"):
            nets, _ = _instance(words)
            if len(nets) != 2:
                return None
            plain = [word for word in words[1:] if "=" not in word]
            rest = [plain[-1]] + [word for word in words[1:] if "=" in word]
        elif words[0][0].lower() in "rlc" and len(words) >= 4:
            nets, rest = [net.lower() for net in words[1:3]], words[3:]
        else:
            return None
        return nets, words[0][0].lower(), " ".join(rest)

    def oriented(words, first, second, name):
        found = two_terminal(words)
        if found is None:
            raise LoadPullError(f"{name} in {TOP} is not a two-terminal element")
        nets, kind, rest = found
        if sorted(nets) != sorted([first, second]):
            raise LoadPullError(f"{name} in {TOP} joins {nets[0]} and {nets[1]}, "
                                f"not {first} and {second}")
        return kind, rest, nets != [first, second]

    wiring = {}
    named = [words for words in elements if words[0].lower() == "xwire_out_c"]
    if len(named) != 1:
        raise LoadPullError(f"{TOP} has {len(named)} instances named xwire_out_c, not one")
    wiring["c"] = oriented(named[0], core_nets["out_c"], match_out[0], "xwire_out_c")

    for key, first, second in (("b", match_23[1], core_nets["out_b"]),
                               ("vss", core_nets["vss"], "vss")):
        if first == second:
            wiring[key] = None
            continue
        between = [words for words in elements if (two_terminal(words) or ([],))[0]
                   and sorted(two_terminal(words)[0]) == sorted([first, second])]
        if len(between) != 1:
            raise LoadPullError(f"{TOP} has {len(between)} elements between {first} and "
                                f"{second}, not one")
        wiring[key] = oriented(between[0], first, second, between[0][0])
    return wiring


def wiring_element(wiring, first, second):
    """The wiring as an element between two nodes of a wrapper subcircuit."""
    if wiring is None:
        return f"vw {first} {second} dc 0"
    kind, rest, turned = wiring
    nodes = (second, first) if turned else (first, second)
    return f"{kind}w {nodes[0]} {nodes[1]} {rest}"


# FEED

@dataclass(frozen=True)
class Feed:
    label: str
    nominal_ohm: float
    length: float  # rppd length at RPPD_W, or None for a short

    def element(self):
        if self.length is None:
            return "vfeed vcc cold dc 0"
        return f"xrfeed vcc cold vss rppd w={RPPD_W:.6g} l={self.length:.6g}"


def feeds(labels=None):
    chosen = [Feed(*entry) for entry in FEEDS]
    if labels:
        known = {feed.label: feed for feed in chosen}
        missing = [label for label in labels if label not in known]
        if missing:
            raise LoadPullError(f"unknown feed {', '.join(missing)} (known: {', '.join(known)})")
        chosen = [known[label] for label in labels]
    return chosen


# TUNER

def dispersion(harmonic, step):
    """How much larger an inductor or capacitor looks to ngspice's trapezoidal integrator.

    With a step h, jwL becomes j(2/h)tan(wh/2)L, so every L and C is scaled by
    tan(x)/x with x = wh/2: 1.0008 at f0 and 1.0072 at 3f0 for a step of T/64. In a branch
    near its series resonance this moves the reactance by a fraction of an ohm, so the tuner
    is solved for the elements as the transient sees them.
    """
    if not step:
        return 1.0
    x = harmonic * OMEGA * step / 2
    return float(np.tan(x) / x)


def branch_admittance(branch, resistance, capacitance, harmonic, step=None):
    """Admittance of tuner branch 1, 2 or 3 (series R, BRANCH_L, C) at harmonic times f0."""
    omega = harmonic * OMEGA
    scale = dispersion(harmonic, step)
    return 1 / (resistance + 1j * omega * BRANCH_L[branch] * scale
                + 1 / (1j * omega * capacitance * scale))


def solve_tuner(targets, feed_admittance, step=None, sweeps=60):
    """Resistances and capacitances of the three branches.

    targets and feed_admittance map the harmonic (1, 2, 3) to the admittance wanted at the
    collector node of the tuner and to the feed's own admittance there. Branch k sets harmonic
    k; the others are large reactances there, so a few sweeps of the exact solution for each
    branch in turn converge. With a step, the branches are solved as the trapezoidal
    integrator sees them. Returns {branch: (resistance, capacitance)}.
    """
    values = {}
    for _ in range(sweeps):
        change = 0.0
        for k in (1, 2, 3):
            omega = k * OMEGA
            scale = dispersion(k, step)
            others = feed_admittance[k] + sum(
                branch_admittance(j, *values[j], k, step) for j in values if j != k)
            needed = targets[k] - others
            if needed.real <= 0:
                raise LoadPullError(f"the tuner needs a negative resistance at {k}f0 "
                                    f"(admittance {needed:.4g} S)")
            impedance_k = 1 / needed
            reactance = omega * BRANCH_L[k] * scale - impedance_k.imag
            if reactance <= 0:
                raise LoadPullError(f"{1 / targets[k]:.4g} ohm at {k}f0 is out of branch "
                                    f"{k}'s range")
            new = (impedance_k.real, 1 / (omega * reactance * scale))
            if k in values:
                change = max(change, abs(new[0] - values[k][0]) / max(new[0], 1e-3),
                             abs(new[1] / values[k][1] - 1))
            else:
                change = 1.0
            values[k] = new
        if change < 1e-12:
            return values
    raise LoadPullError("the tuner's branches did not converge")


def tuner_impedance(values, feed_admittance, harmonic, step=None):
    """Impedance of the whole tuner at its collector node."""
    return 1 / (feed_admittance[harmonic] + sum(
        branch_admittance(k, *values[k], harmonic, step) for k in (1, 2, 3)))


def tuner_text(values):
    return " ".join(f"r{k}={values[k][0]:.9g} c{k}={values[k][1]:.9g}" for k in (1, 2, 3))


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


# MEASUREMENT, PURE

def reference_difference(pin_dbm, gain_db, levels=REFERENCE_LEVELS):
    """Gain at the highest reference level less the gain at the lowest, for the record."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gains = []
    for level in (min(levels), max(levels)):
        found = np.flatnonzero(np.abs(pin_dbm - level) < 1e-6)
        if found.size != 1:
            raise LoadPullError(f"the sweep has no single level at {level:g} dBm")
        gains.append(float(np.asarray(gain_db, dtype=float)[found[0]]))
    return gains[1] - gains[0]


def p1db(pin_dbm, pout_dbm, values=None, max_width_db=1.0 + 1e-6):
    """1 dB point of settled levels against the flat reference.

    pin_dbm holds the reference levels and the long-held levels, in any order. Returns a dict
    with pin_1db, pout_1db, gain_ss, reference_diff, width and each of values (per level)
    interpolated to the 1 dB drive between the bracket levels. Raises NoCompressionError when
    no level is compressed by 1 dB, and LoadPullError when the bracket is wider than
    max_width_db or its lower level is a reference level.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    order = np.argsort(pin_dbm, kind="stable")
    pin_dbm, pout_dbm = pin_dbm[order], pout_dbm[order]
    if np.any(np.diff(pin_dbm) <= 1e-9):
        raise LoadPullError("two settled levels share one drive")
    gain = pout_dbm - pin_dbm
    gain_ss, _ = compress.small_signal_gain(pin_dbm, gain, REFERENCE_LEVELS)
    difference = reference_difference(pin_dbm, gain)
    pin, (lower, upper) = compress.crossing(pin_dbm, gain, references=REFERENCE_LEVELS)
    if pin_dbm[lower] <= max(REFERENCE_LEVELS) + 1e-9:
        raise BracketError(f"the gain is already down {gain_ss - gain[upper]:.2f} dB at the "
                            f"lowest bracket level, {pin_dbm[upper]:.2f} dBm")
    width = pin_dbm[upper] - pin_dbm[lower]
    if width > max_width_db:
        raise BracketError(f"the bracket {pin_dbm[lower]:.2f} to {pin_dbm[upper]:.2f} dBm "
                            f"is wider than {max_width_db:.2f} dB")
    result = {"pin_1db": pin, "pout_1db": pin + gain_ss - compress.COMPRESSION_DB,
              "gain_ss": gain_ss, "reference_diff": difference, "width": width}
    for name, series in (values or {}).items():
        series = np.asarray(series, dtype=float)[order]
        result[name] = compress.at_drive(pin_dbm, series, pin, (lower, upper))
    return result


def plan_next(pin_dbm, drop_db, target=compress.COMPRESSION_DB, width=BRACKET_DB,
              step=STEP_DB):
    """Drive of the next long level, or None once two levels at most width apart bracket
    the first point where the drop reaches target.

    pin_dbm and drop_db are the long levels and their gain drop under the small-signal gain.
    Short of the bracket the next level goes beyond the nearest one by the drop's local
    slope, between step[0] and step[1] dB; a bracket that is too wide is split where the drop
    crosses linearly, keeping both parts within width.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    drop_db = np.asarray(drop_db, dtype=float)
    order = np.argsort(pin_dbm)
    pin_dbm, drop_db = pin_dbm[order], drop_db[order]
    over = np.flatnonzero(drop_db >= target)
    if over.size and over[0] > 0:
        upper = int(over[0])
        lower, high = pin_dbm[upper - 1], pin_dbm[upper]
        if high - lower <= width + 1e-9:
            return None
        fraction = (target - drop_db[upper - 1]) / (drop_db[upper] - drop_db[upper - 1])
        guess = lower + fraction * (high - lower)
        least = max(lower + SPLIT_MARGIN_DB, high - width)
        most = min(high - SPLIT_MARGIN_DB, lower + width)
        return float(np.clip(guess, least, most)) if least <= most else float((lower + high) / 2)
    if pin_dbm.size >= 2:
        near = (slice(-2, None) if not over.size else slice(0, 2))
        slope = np.diff(drop_db[near])[0] / np.diff(pin_dbm[near])[0]
    else:
        slope = 0.0
    slope = max(slope, 0.05) if pin_dbm.size >= 2 else 0.3
    if not over.size:
        move = np.clip((target - drop_db[-1]) / slope + 0.2, *step)
        return float(pin_dbm[-1] + move)
    move = np.clip((drop_db[0] - target) / slope + 0.2, *step)
    return float(pin_dbm[0] - move)


def hold_after(previous_dbm, next_dbm):
    """Hold of a long level reached from a settled one."""
    if previous_dbm is None:
        return FIRST_HOLD
    extra = max(0.0, abs(next_dbm - previous_dbm) - 1.0)
    return min(FIRST_HOLD, NEXT_HOLD + compress.TAU * extra)


def choose(rows, limit=PEAK_LIMIT_V):
    """Row of most power among those whose peak is at or under the limit.

    rows are (key, power_dbm, peak_v); a NaN in either leaves the row out. Ties in power go to
    the lower peak, then to the first key in sorted order, so the answer does not depend on
    the order of the rows.
    """
    allowed = [row for row in rows
               if math.isfinite(row[1]) and math.isfinite(row[2]) and row[2] <= limit]
    if not allowed:
        raise LoadPullError(f"no load keeps the collector peak at or under {limit:g} V")
    return max(sorted(allowed, key=lambda row: str(row[0])),
               key=lambda row: (row[1], -row[2]))


def propose(gammas, powers, peaks, limit=PEAK_LIMIT_V - PROPOSAL_MARGIN_V, step=0.0025):
    """Load of most power with the peak at or under the limit, between the grid points.

    Both figures are interpolated linearly over the Delaunay triangles of the points, as the
    contours are drawn. Returns (gamma, power, peak), or None when no place qualifies.
    """
    from scipy.interpolate import LinearNDInterpolator

    gammas = np.asarray(gammas, dtype=complex)
    powers = np.asarray(powers, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    good = np.isfinite(powers) & np.isfinite(peaks)
    if good.sum() < 3:
        return None
    points = np.column_stack([gammas[good].real, gammas[good].imag])
    reach = np.max(np.abs(gammas[good])) + step
    axis = np.arange(-reach, reach + step / 2, step)
    real, imag = np.meshgrid(axis, axis)
    power = LinearNDInterpolator(points, powers[good])(real, imag)
    peak = LinearNDInterpolator(points, peaks[good])(real, imag)
    allowed = np.isfinite(power) & np.isfinite(peak) & (peak <= limit)
    if not allowed.any():
        return None
    index = int(np.argmax(np.where(allowed, power, -np.inf)))
    gamma = complex(round(real.flat[index], 6), round(imag.flat[index], 6))
    return gamma, float(power.flat[index]), float(peak.flat[index])


def interpolate(gammas, values, gamma):
    """One figure interpolated linearly to one reflection coefficient."""
    from scipy.interpolate import LinearNDInterpolator

    gammas = np.asarray(gammas, dtype=complex)
    values = np.asarray(values, dtype=float)
    good = np.isfinite(values)
    points = np.column_stack([gammas[good].real, gammas[good].imag])
    value = float(LinearNDInterpolator(points, values[good])(gamma.real, gamma.imag))
    if not math.isfinite(value):
        raise LoadPullError(f"gamma {gamma:.3f} lies outside the measured points")
    return value


# TABLES

def write_table(path, meta, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# " + " ".join(f"{key}={value}" for key, value in meta.items()) + "\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([_format(row.get(name, float("nan"))) for name in COLUMNS])


def _format(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def read_table(path):
    """Meta data and rows of a corner's table; a garbled table raises LoadPullError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LoadPullError(f"{path}: {error}") from error
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise LoadPullError(f"{path}: no meta data line")
    meta = {}
    for item in lines[0][2:].split():
        key, sep, value = item.partition("=")
        if not sep or not key:
            raise LoadPullError(f"{path}: garbled meta data '{item}'")
        meta[key] = value
    for key in ("corner", "vdd", "cpu_s", "points", "circuits"):
        if key not in meta:
            raise LoadPullError(f"{path}: meta data without {key}")
    try:
        meta["vdd"] = float(meta["vdd"])
        meta["cpu_s"] = float(meta["cpu_s"])
        meta["points"] = int(meta["points"])
    except ValueError as error:
        raise LoadPullError(f"{path}: garbled meta data ({error})") from error
    reader = csv.reader(lines[1:])
    try:
        header = next(reader)
    except StopIteration:
        raise LoadPullError(f"{path}: no header") from None
    if header != COLUMNS:
        raise LoadPullError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    seen = set()
    for number, fields in enumerate(reader, start=3):
        if len(fields) != len(COLUMNS):
            raise LoadPullError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        try:
            for name in NUMERIC:
                row[name] = float(row[name])
        except ValueError:
            raise LoadPullError(f"{path}:{number}: {name} is not a number") from None
        if not row["feed"] or not row["status"]:
            raise LoadPullError(f"{path}:{number}: empty feed or status")
        row["index"] = int(row["index"])
        checked = ["gamma_re", "gamma_im", "r_ohm", "x_ohm", "feed_ohm"]
        if row["status"] == "ok":
            checked += ["p1db_dbm", "peak_v", "gain_ss_db"]
        if not all(math.isfinite(row[name]) for name in checked):
            raise LoadPullError(f"{path}:{number}: a measured point holds NaN")
        key = (row["feed"], row["index"])
        if key in seen:
            raise LoadPullError(f"{path}:{number}: feed {key[0]} point {key[1]} twice")
        seen.add(key)
        rows.append(row)
    feeds_seen = {row["feed"] for row in rows}
    if not rows or len(rows) != meta["points"] * len(feeds_seen):
        raise LoadPullError(f"{path}: {len(rows)} rows for {meta['points']} points and "
                            f"{len(feeds_seen)} feeds")
    return meta, rows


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


def _fundamentals(plot, level, guard):
    time = plot.scale
    if guard:
        voltage = compress.settled_fundamental(time, plot["v(arr)"], level, name="v(arr)")
        current = compress.settled_fundamental(time, plot["i(vprobearr)"], level,
                                               name="i(vprobearr)")
    else:
        window = dict(frequency=FREQUENCY, periods=compress.PERIODS, end=level.end)
        voltage = fft.harmonic(time, plot["v(arr)"], **window)
        current = fft.harmonic(time, plot["i(vprobearr)"], **window)
    power = 0.5 * (voltage * np.conj(current)).real
    if power <= 0:
        raise LoadPullError(f"no power leaves the array at {level.pin_dbm:.2f} dBm")
    return float(compress.dbm(power))


def _load(plot, level, order=1):
    """Load at the array side of the wiring over the level's last window."""
    window = dict(frequency=FREQUENCY, periods=compress.PERIODS, end=level.end, order=order)
    voltage = fft.harmonic(plot.scale, plot["v(arr)"], **window)
    current = fft.harmonic(plot.scale, plot["i(vprobearr)"], **window)
    return complex(voltage / current)


def _window_figures(plot, level):
    time = plot.scale
    window = dict(frequency=FREQUENCY, periods=compress.PERIODS, end=level.end)
    return {
        "peak": fft.peak(time, plot["v(arr)"], **window),
        "vc_dc": fft.average(time, plot["v(arr)"], **window),
        "supply": -fft.average(time, plot["i(vsupply)"], **window),
        "drop": fft.average(time, plot["v(vcc)"] - plot["v(xtuner.xfeed.cold)"], **window),
    }


@dataclass
class Point:
    feed: Feed
    index: int
    gamma: complex
    status: str = "ok"
    figures: dict = field(default_factory=dict)
    cpu: float = 0.0
    levels: int = 0


class Offsets:
    """Learned shifts from an estimate of the 1 dB drive to the settled one, by kind."""

    def __init__(self):
        self.values = {}
        self.lock = threading.Lock()

    def add(self, kind, value):
        with self.lock:
            self.values.setdefault(kind, []).append(value)

    def current(self, kind):
        with self.lock:
            values = self.values.get(kind)
            return float(np.median(values)) if values else 0.0


def sweep_point(bench, feed, state, index, gamma, offsets, hints=None):
    """One transient of one load, level by level to its own 1 dB point.

    The reference levels come first. Without a hint (the settled 1 dB drive of the same load
    at the first feed), a ladder of short levels estimates the 1 dB drive. The first long level
    sits at the estimate moved by the median shift learned so far for its kind, and later ones
    go up or down until two of them bracket the 1 dB point.
    """
    point = Point(feed, index, gamma)
    name = f"{feed.label}/p{index:02d}"
    target = impedance(gamma)
    session = None
    try:
        if index in state["unreachable"]:
            raise LoadPullError(state["unreachable"][index])
        session = Session(bench, name, bench.point_deck(
            state["parts"], state["iref"], state["tuners"][index], state["match"],
            amplitude(REFERENCE_LEVELS[0]), POINT_CONTROL))

        # REFERENCE LEVELS
        reference_pin, reference_pout = [], []
        for pin, hold in zip(REFERENCE_LEVELS, REFERENCE_HOLDS):
            plot, level = session.level(pin, hold)
            reference_pin.append(pin)
            reference_pout.append(_fundamentals(plot, level, guard=True))
        presented = _load(plot, level)
        if abs(presented - target) > LOAD_TOLERANCE * abs(target):
            raise LoadPullError(f"the transient presents {_ohm(presented)} ohm, not "
                                f"{_ohm(target)} ohm")
        gains = np.array(reference_pout) - np.array(reference_pin)
        gain_ss, _ = compress.small_signal_gain(np.array(reference_pin), gains,
                                                REFERENCE_LEVELS)

        # ESTIMATE
        hint = hints.get(index) if hints is not None else None
        if hint is None:
            kind = "search"
            pins, pouts = list(reference_pin), list(reference_pout)
            for pin in LADDER_LEVELS:
                plot, level = session.level(pin, LADDER_HOLD)
                pins.append(pin)
                pouts.append(_fundamentals(plot, level, guard=False))
                if gain_ss - (pouts[-1] - pin) >= LADDER_STOP_DB:
                    break
            pins = np.array(pins)
            estimate, _ = compress.crossing(pins, np.array(pouts) - pins,
                                            references=REFERENCE_LEVELS)
        else:
            kind = "hint"
            estimate = hint

        # LONG LEVELS
        long_pin, long_pout = [], []
        figures = {key: [] for key in ("peak", "vc_dc", "supply", "drop")}
        pin = estimate + offsets.current((feed.label, kind))
        previous = None
        result = None
        while len(long_pin) < MAX_LONG_LEVELS:
            plot, level = session.level(pin, hold_after(previous, pin))
            long_pin.append(pin)
            long_pout.append(_fundamentals(plot, level, guard=True))
            for key, value in _window_figures(plot, level).items():
                figures[key].append(value)
            previous = pin
            drops = [gain_ss - (pout - pin_) for pin_, pout in zip(long_pin, long_pout)]
            pin = plan_next(long_pin, drops)
            if pin is None:
                values = {key: [np.nan] * len(reference_pin) + series
                          for key, series in figures.items()}
                result = p1db(reference_pin + long_pin, reference_pout + long_pout, values)
                break
        if result is None:
            raise LoadPullError(f"{MAX_LONG_LEVELS} long levels did not bracket the 1 dB "
                                f"point (drops {', '.join(f'{d:.2f}' for d in drops)} dB)")
        offsets.add((feed.label, kind), result["pin_1db"] - estimate)
        if hints is not None and hint is None:
            hints.setdefault(index, result["pin_1db"])
        result["load"] = presented
        result["load_2f0"] = _load(plot, level, order=2)
        result["estimate"] = estimate
        result["trace"] = " ".join(f"{pin_:.2f}:{drop:.3f}" for pin_, drop in zip(long_pin, drops))
        point.figures = result
        point.levels = len(long_pin)
    except (LoadPullError, CompressionError, fft.WindowError, rawfile.RawFileError,
            OSError) as error:
        point.status = f"failed: {error}".replace(",", ";")
    finally:
        if session is not None:
            point.cpu += session.close()
    return point


def row_of(point, state):
    figures = point.figures
    load = impedance(point.gamma)
    row = {"feed": point.feed.label, "feed_ohm": state["feed_ohm"], "index": point.index,
           "gamma_re": point.gamma.real, "gamma_im": point.gamma.imag,
           "r_ohm": load.real, "x_ohm": load.imag, "status": point.status,
           "long_levels": point.levels, "cpu_s": point.cpu}
    if point.status == "ok":
        row.update({"gain_ss_db": figures["gain_ss"],
                    "reference_diff_db": figures["reference_diff"],
                    "pin_1db_dbm": figures["pin_1db"], "p1db_dbm": figures["pout_1db"],
                    "peak_v": figures["peak"], "vc_dc_v": figures["vc_dc"],
                    "supply_ma": figures["supply"] * 1e3, "feed_drop_v": figures["drop"],
                    "bracket_db": figures["width"],
                    "r_tran_ohm": figures["load"].real, "x_tran_ohm": figures["load"].imag,
                    "r_2f0_ohm": figures["load_2f0"].real,
                    "x_2f0_ohm": figures["load_2f0"].imag})
    return row


def _ohm(value):
    return f"{value.real:.2f}{value.imag:+.2f}j"


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoadPullError("missing environment: " + ", ".join(missing))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise LoadPullError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']}") from None
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"], vdd)


def circuits_hash(*texts):
    """Short hash of the netlists a table was made from, comments and spacing left out, so
    that tables made from different circuits are never combined."""
    digest = hashlib.sha1()
    for text in texts:
        for line in _logical_lines(text):
            digest.update(" ".join(line.lower().split()).encode() + b"\n")
        digest.update(b"\0")
    return digest.hexdigest()[:12]


def _grids():
    """Both corners' grid tables, checked against each other."""
    tables = {}
    for corner in (POWER_CORNER, PEAK_CORNER):
        meta, rows = read_table(TABLES / f"{corner}.csv")
        if meta["corner"] != corner:
            raise LoadPullError(f"{TABLES / corner}.csv holds corner {meta['corner']}")
        tables[corner] = (meta, {(row["feed"], row["index"]): row for row in rows})
    if abs(tables[PEAK_CORNER][0]["vdd"] - PEAK_VDD) > 1e-9:
        raise LoadPullError(f"{PEAK_CORNER} ran at {tables[PEAK_CORNER][0]['vdd']} V, "
                            f"not {PEAK_VDD} V")
    if tables[POWER_CORNER][0]["circuits"] != tables[PEAK_CORNER][0]["circuits"]:
        raise LoadPullError("the two corners' tables were made from different circuits")
    power_rows, peak_rows = tables[POWER_CORNER][1], tables[PEAK_CORNER][1]
    if set(power_rows) != set(peak_rows):
        raise LoadPullError("the two corners' tables hold different points")
    for key, row in power_rows.items():
        other = peak_rows[key]
        if abs(row["gamma_re"] - other["gamma_re"]) > 1e-6 or \
                abs(row["gamma_im"] - other["gamma_im"]) > 1e-6:
            raise LoadPullError(f"feed {key[0]} point {key[1]} differs between the tables")
    return tables


def _figure(row, name):
    return row[name] if row["status"] == "ok" else float("nan")


def proposals(tables):
    """Interpolated choice of each feed from both corners' grids: {feed: (gamma, power, peak)}."""
    power_rows, peak_rows = tables[POWER_CORNER][1], tables[PEAK_CORNER][1]
    found = {}
    for label in sorted({key[0] for key in power_rows}):
        keys = sorted(key for key in power_rows if key[0] == label)
        gammas = [complex(power_rows[key]["gamma_re"], power_rows[key]["gamma_im"])
                  for key in keys]
        proposal = propose(gammas, [_figure(power_rows[key], "p1db_dbm") for key in keys],
                           [_figure(peak_rows[key], "peak_v") for key in keys])
        if proposal is not None:
            found[label] = proposal
    return found


def run_corner(args):
    try:
        folder, header, netlist, corner, vdd = _environment()
    except LoadPullError as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 2

    confirm = args.step == "confirm"
    start_cpu = _child_cpu()
    try:
        top_text, core_text = TOP.read_text(), CORE.read_text()
        circuits = circuits_hash(Path(netlist).read_text(), top_text, core_text)
        wiring = core_wiring(top_text, core_text)
        supply = ""
        if corner == PEAK_CORNER and abs(vdd - PEAK_VDD) > 1e-9:
            supply = f".param vdd={PEAK_VDD}"
            print(f"loadpull: {corner} runs at {PEAK_VDD} V, not the corner's {vdd} V",
                  file=sys.stderr)
            vdd = PEAK_VDD
        bench = Bench(folder, header, netlist, wiring, supply)
        chosen_feeds = feeds(args.feed)
        offsets = Offsets()
        if confirm:
            # One point a feed: the interpolated choice, its 1 dB drive interpolated from
            # this corner's grid as the hint.
            tables = _grids()
            if corner not in tables:
                raise LoadPullError(f"no grid table of {corner} to confirm against")
            if tables[corner][0]["circuits"] != circuits:
                raise LoadPullError("the grid tables were made from other circuits; run the "
                                    "grids again")
            own = tables[corner][1]
            found = proposals(tables)
            if found:
                best = max(proposal[1] for proposal in found.values())
                found = {label: proposal for label, proposal in found.items()
                         if proposal[1] >= best - CONFIRM_WITHIN_DB}
            chosen_feeds = [feed for feed in chosen_feeds if feed.label in found]
            if not chosen_feeds:
                raise LoadPullError("no feed has an interpolated choice to confirm")
            loads = {feed.label: [found[feed.label][0]] for feed in chosen_feeds}
            hints = {}
            for feed in chosen_feeds:
                keys = sorted(key for key in own if key[0] == feed.label)
                hints[feed.label] = {0: interpolate(
                    [complex(own[key]["gamma_re"], own[key]["gamma_im"]) for key in keys],
                    [_figure(own[key], "pin_1db_dbm") for key in keys], found[feed.label][0])}
            tasks = [(feed, 0) for feed in chosen_feeds]
        else:
            # A new grid makes any earlier confirmation of this corner stale.
            (TABLES / f"{corner}_confirm.csv").unlink(missing_ok=True)
            gammas = grid()
            loads = {feed.label: gammas for feed in chosen_feeds}
            shared = {}
            hints = {feed.label: shared for feed in chosen_feeds}
            indices = range(len(gammas)) if not args.points else args.points
            tasks = [(feed, index) for feed in chosen_feeds for index in indices]

        states = {}
        for feed in chosen_feeds:
            states[feed.label] = setup(bench, feed, loads[feed.label])
            state = states[feed.label]
            print(f"loadpull: {corner} {feed.label}: feed {state['feed_ohm']:.2f} ohm, "
                  f"reference {state['iref'] * 1e3:.3f} mA from pa_bias, idle "
                  f"{state['idle_a'] * 1e3:.2f} mA at {state['vc_idle_v']:.3f} V, base "
                  f"{_ohm(state['base'])} ohm", file=sys.stderr)
            for index, reason in state["unreachable"].items():
                print(f"loadpull: {corner} {feed.label} p{index:02d}: {reason}", file=sys.stderr)
        state = states[chosen_feeds[0].label]
        print(f"loadpull: {corner}: pa_match_out presents {_ohm(state['match_f0'])} ohm at "
              f"the array, {_ohm(state['match_2f0'])} at 2f0 and {_ohm(state['match_3f0'])} "
              f"at 3f0, which the tuner keeps at every point; wiring {_ohm(state['wire_f0'])} "
              f"ohm at f0", file=sys.stderr)

        def work(task):
            feed, index = task
            point = sweep_point(bench, feed, states[feed.label], index,
                                loads[feed.label][index], offsets, hints[feed.label])
            load = impedance(point.gamma)
            what = "choice" if confirm else f"p{index:02d}"
            if point.status == "ok":
                print(f"loadpull: {corner} {feed.label} {what} {load.real:5.2f}"
                      f"{load.imag:+6.2f}j ohm: P1dB {point.figures['pout_1db']:6.2f} dBm, "
                      f"peak {point.figures['peak']:.3f} V, {point.cpu:.0f} s; estimate "
                      f"{point.figures['estimate']:.2f} dBm, long levels (dBm:drop dB) "
                      f"{point.figures['trace']}", file=sys.stderr)
            else:
                print(f"loadpull: {corner} {feed.label} {what} {load.real:5.2f}"
                      f"{load.imag:+6.2f}j ohm: {point.status}", file=sys.stderr)
            return point

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            points = list(pool.map(work, tasks))

        cpu = _child_cpu() - start_cpu
        rows = [row_of(point, states[point.feed.label]) for point in points]
        meta = {"corner": corner, "vdd": f"{vdd:g}",
                "temp": os.environ.get("SIGNOFF_TEMP", ""),
                "process": os.environ.get("SIGNOFF_PROCESS", ""),
                "reference_ohm": f"{REFERENCE_OHM:g}",
                "points": 1 if confirm else len(tasks) // len(chosen_feeds),
                "cpu_s": f"{cpu:.1f}", "circuits": circuits}
        table = TABLES / (f"{corner}_confirm.csv" if confirm else f"{corner}.csv")
        write_table(table, meta, rows)
    except (LoadPullError, CompressionError, rawfile.RawFileError, fft.WindowError,
            OSError) as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 1

    failed = [point for point in points if point.status != "ok"]
    print(f"loadpull: wrote {table}, {len(points) - len(failed)} points measured, "
          f"{len(failed)} failed", file=sys.stderr)
    figures = {"points": len(points), "failed_points": len(failed)}
    for feed in chosen_feeds:
        good = [point for point in points if point.feed == feed and point.status == "ok"]
        if not good:
            continue
        best = max(good, key=lambda point: point.figures["pout_1db"])
        short = feed.label.replace("rppd_", "r")
        figures[f"{short}_feed_ohm"] = states[feed.label]["feed_ohm"]
        figures[f"{short}_idle_ma"] = states[feed.label]["idle_a"] * 1e3
        figures[f"{short}_p1db_max_dbm"] = best.figures["pout_1db"]
        figures[f"{short}_peak_min_v"] = min(point.figures["peak"] for point in good)
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# COMBINE

def _confirmations(tables, found):
    """Confirmed choices {feed: (power row, peak row)}, or {} when they were not run.

    A confirmation made from other grid tables than the present ones is refused.
    """
    paths = [TABLES / f"{corner}_confirm.csv" for corner in (POWER_CORNER, PEAK_CORNER)]
    present = [path.exists() for path in paths]
    if not any(present):
        return {}
    if not all(present):
        raise LoadPullError(f"only one of {paths[0]} and {paths[1]} exists")
    confirmed = {}
    rows = []
    for corner, path in zip((POWER_CORNER, PEAK_CORNER), paths):
        meta, table = read_table(path)
        if meta["corner"] != corner:
            raise LoadPullError(f"{path} holds corner {meta['corner']}")
        if meta["circuits"] != tables[corner][0]["circuits"]:
            raise LoadPullError(f"{path} was made from other circuits than the grids")
        rows.append({row["feed"]: row for row in table})
    if set(rows[0]) != set(rows[1]):
        raise LoadPullError("the two corners' confirmations hold different feeds")
    for label, power_row in rows[0].items():
        peak_row = rows[1][label]
        if label not in found:
            raise LoadPullError(f"feed {label} was confirmed but has no interpolated choice now")
        gamma = found[label][0]
        for row in (power_row, peak_row):
            if abs(complex(row["gamma_re"], row["gamma_im"]) - gamma) > 1e-5:
                raise LoadPullError(f"the confirmation of feed {label} is not of the present "
                                    f"grids' choice; run the confirming step again")
        confirmed[label] = (power_row, peak_row)
    return confirmed


def combine(args):
    try:
        tables = _grids()
        power_rows, peak_rows = tables[POWER_CORNER][1], tables[PEAK_CORNER][1]
        found = proposals(tables)
        confirmed = _confirmations(tables, found)
        feed_labels = sorted({key[0] for key in power_rows},
                             key=lambda label: min(row["feed_ohm"] for key, row
                                                   in power_rows.items() if key[0] == label))
        for key in sorted(power_rows):
            for corner, row in ((POWER_CORNER, power_rows[key]), (PEAK_CORNER, peak_rows[key])):
                if row["status"] != "ok":
                    print(f"loadpull: {corner} {key[0]} point {key[1]} "
                          f"({row['r_ohm']:.2f}{row['x_ohm']:+.2f}j ohm) {row['status']}",
                          file=sys.stderr)
        results = {}
        for label in feed_labels:
            candidates = [(key, _figure(power_rows[key], "p1db_dbm"),
                           _figure(peak_rows[key], "peak_v"))
                          for key in sorted(power_rows) if key[0] == label]
            if label in confirmed:
                power_row, peak_row = confirmed[label]
                candidates.append(((label, "confirmed"), _figure(power_row, "p1db_dbm"),
                                   _figure(peak_row, "peak_v")))
            try:
                results[label] = choose(candidates)
            except LoadPullError as error:
                print(f"loadpull: feed {label}: {error}", file=sys.stderr)
        if not results:
            raise LoadPullError("no feed has a load within the peak limit")
        best_label = max(sorted(results), key=lambda label: (results[label][1],
                                                             -results[label][2]))

        def rows_of(key):
            if key[1] == "confirmed":
                return confirmed[key[0]]
            return power_rows[key], peak_rows[key]

        plot(tables, feed_labels, found, {label: (rows_of(result[0])[0], result)
                                          for label, result in results.items()},
             best_label, PLOT)
    except (LoadPullError, OSError) as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 1

    cpu = {corner: tables[corner][0]["cpu_s"] for corner in tables}
    for corner in tables:
        line = f"loadpull: {corner} ({tables[corner][0]['vdd']:g} V) grid run took " \
               f"{cpu[corner]:.0f} s of ngspice CPU"
        if confirmed:
            meta, _ = read_table(TABLES / f"{corner}_confirm.csv")
            cpu[corner] += meta["cpu_s"]
            line += f", its confirming run {meta['cpu_s']:.0f} s"
        print(line)
    if not confirmed:
        print("loadpull: the interpolated choices are not confirmed; the choice is among "
              "the grid points")
    for label in feed_labels:
        some = [row for key, row in power_rows.items() if key[0] == label]
        feed_text = (f"feed {label} ({some[0]['feed_ohm']:.2f} ohm at {POWER_CORNER}, "
                     f"{next(row for key, row in peak_rows.items() if key[0] == label)['feed_ohm']:.2f}"
                     f" at {PEAK_CORNER})")
        grid_best = [(key, _figure(power_rows[key], "p1db_dbm"), _figure(peak_rows[key], "peak_v"))
                     for key in power_rows if key[0] == label]
        try:
            key, power, peak = choose(grid_best)
            row = power_rows[key]
            print(f"loadpull: {feed_text}: best grid point {_ohm(complex(row['r_ohm'], row['x_ohm']))}"
                  f" ohm, {power:.2f} dBm at {POWER_CORNER}, peak {peak:.3f} V at {PEAK_CORNER}")
        except LoadPullError:
            print(f"loadpull: {feed_text}: no grid point within {PEAK_LIMIT_V} V")
        if label in found:
            gamma, power, peak = found[label]
            text = (f"loadpull: {feed_text}: interpolated {_ohm(impedance(gamma))} ohm, "
                    f"{power:.2f} dBm and {peak:.3f} V")
            if label in confirmed:
                power_row, peak_row = confirmed[label]
                if power_row["status"] == "ok" and peak_row["status"] == "ok":
                    text += (f", confirmed {power_row['p1db_dbm']:.2f} dBm and "
                             f"{peak_row['peak_v']:.3f} V")
                else:
                    text += f", confirmation failed ({power_row['status']}; {peak_row['status']})"
            print(text)
    key, power, peak = results[best_label]
    power_row, peak_row = rows_of(key)
    source = "confirmed interpolation" if key[1] == "confirmed" else f"grid point {key[1]}"
    print(f"loadpull: chosen: feed {best_label} ({power_row['feed_ohm']:.2f} ohm at "
          f"{POWER_CORNER}), load {_ohm(complex(power_row['r_ohm'], power_row['x_ohm']))} ohm "
          f"at the array ({source}), {power:.2f} dBm at {POWER_CORNER}, peak {peak:.3f} V at "
          f"{PEAK_CORNER}")
    figures = {
        "chosen_r_ohm": power_row["r_ohm"], "chosen_x_ohm": power_row["x_ohm"],
        "chosen_gamma_re": power_row["gamma_re"], "chosen_gamma_im": power_row["gamma_im"],
        "chosen_feed_ohm": power_row["feed_ohm"],
        "chosen_p1db_dbm": power, "chosen_peak_v": peak,
        "chosen_p1db_fast_cold_dbm": peak_row["p1db_dbm"],
        "chosen_peak_slow_hot_v": power_row["peak_v"],
        "cpu_s_" + POWER_CORNER: cpu[POWER_CORNER],
        "cpu_s_" + PEAK_CORNER: cpu[PEAK_CORNER],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _refined(gammas, values):
    """Triangulation of the points, refined for smooth contours of the linear interpolant."""
    import matplotlib.tri as tri

    mesh = tri.Triangulation(gammas.real, gammas.imag)
    refiner = tri.UniformTriRefiner(mesh)
    return refiner.refine_field(values, tri.LinearTriInterpolator(mesh, values), subdiv=3)


def plot(tables, feed_labels, found, chosen, best_label, path):
    """Contours of each feed, the interpolated choice (diamond) and the chosen load (star).

    chosen maps a feed to (the chosen load's power row, (key, power, peak)).
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power_rows, peak_rows = tables[POWER_CORNER][1], tables[PEAK_CORNER][1]
    count = len(feed_labels)
    figure, axes_list = plt.subplots(1, count, figsize=(5.2 * count, 5.4), dpi=100,
                                     squeeze=False)
    circle = np.exp(1j * np.linspace(0, 2 * np.pi, 200))
    limit = GRID_RADIUS * 1.35
    for axes, label in zip(axes_list[0], feed_labels):
        keys = sorted(key for key in power_rows if key[0] == label)
        gammas = np.array([complex(power_rows[key]["gamma_re"], power_rows[key]["gamma_im"])
                           for key in keys])
        powers = np.array([power_rows[key]["p1db_dbm"] if power_rows[key]["status"] == "ok"
                           else np.nan for key in keys])
        peaks = np.array([peak_rows[key]["peak_v"] if peak_rows[key]["status"] == "ok"
                          else np.nan for key in keys])
        axes.plot(circle.real, circle.imag, color="0.6", linewidth=0.8)
        for resistance in (4, 6, 8, 11, 16):
            z = resistance + 1j * np.tan(np.linspace(-1.55, 1.55, 300)) * 40
            g = reflection(z)
            axes.plot(g.real, g.imag, color="0.88", linewidth=0.6)
            axes.annotate(f"{resistance} Ω", (reflection(resistance).real, 0), fontsize=6,
                          color="0.6", xytext=(1, -8), textcoords="offset points")
        good = np.isfinite(powers)
        if good.sum() >= 3:
            mesh, field_ = _refined(gammas[good], powers[good])
            lines = axes.tricontour(mesh, field_, levels=np.arange(
                np.floor(np.nanmin(powers)), np.ceil(np.nanmax(powers)) + 0.01, 0.5),
                cmap="viridis", linewidths=1.0)
            axes.clabel(lines, lines.levels[::2], fmt="%.1f", fontsize=7, inline=False)
        good = np.isfinite(peaks)
        if good.sum() >= 3:
            mesh, field_ = _refined(gammas[good], peaks[good])
            low, high = np.floor(np.nanmin(peaks) * 20) / 20, np.ceil(np.nanmax(peaks) * 20) / 20
            levels = [level for level in np.arange(low, high + 1e-9, 0.05)
                      if abs(level - PEAK_LIMIT_V) > 1e-6]
            if levels:
                lines = axes.tricontour(mesh, field_, levels=levels, colors="tab:red",
                                        linestyles="dashed", linewidths=0.7)
                axes.clabel(lines, fmt="%.2f", fontsize=6, inline=False)
            if np.nanmin(peaks) < PEAK_LIMIT_V < np.nanmax(peaks):
                lines = axes.tricontour(mesh, field_, levels=[PEAK_LIMIT_V],
                                        colors="tab:red", linewidths=2.4)
                axes.clabel(lines, fmt="%.2f V", fontsize=7, inline=False)
        failed = [key for key in keys if power_rows[key]["status"] != "ok"
                  or peak_rows[key]["status"] != "ok"]
        axes.plot(gammas.real, gammas.imag, ".", color="0.4", markersize=3)
        for key in failed:
            axes.plot(power_rows[key]["gamma_re"], power_rows[key]["gamma_im"], "x",
                      color="black", markersize=6)
        if label in found:
            gamma = found[label][0]
            axes.plot(gamma.real, gamma.imag, "D", markerfacecolor="none",
                      markeredgecolor="black", markersize=7)
        if label in chosen:
            row, (key, power, peak) = chosen[label]
            axes.plot(row["gamma_re"], row["gamma_im"], "*", color="black",
                      markersize=15 if label == best_label else 10)
            axes.annotate(f"{power:.2f} dBm\n{peak:.3f} V", (row["gamma_re"], row["gamma_im"]),
                          fontsize=7, xytext=(7, 4), textcoords="offset points")
        ohm = power_rows[keys[0]]["feed_ohm"]
        title = f"feed {label} ({ohm:.1f} Ω at {POWER_CORNER})"
        if label == best_label:
            title += ", chosen"
        axes.set_title(title, fontsize=9, fontweight="bold" if label == best_label else "normal")
        axes.set_xlim(-limit, limit)
        axes.set_ylim(-limit, limit)
        axes.set_aspect("equal")
        axes.set_xlabel(f"Re Γ ({REFERENCE_OHM:g} Ω, array side)", fontsize=8)
        axes.set_ylabel("Im Γ", fontsize=8)
        axes.tick_params(labelsize=7)
    figure.suptitle(f"P1dB at the array (dBm, {POWER_CORNER}, "
                    f"{tables[POWER_CORNER][0]['vdd']:g} V) and collector peak at P1dB "
                    f"(V, red, {PEAK_CORNER}, {tables[PEAK_CORNER][0]['vdd']:g} V, "
                    f"{PEAK_LIMIT_V} V bold)", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=70)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ricker_tx.loadpull",
                                     description="Output stage load pull, each load at its own P1dB.")
    parser.add_argument("step", nargs="?", choices=["grid", "confirm", "combine"],
                        default="grid",
                        help="grid: every load at SIGNOFF_CORNER (default); confirm: the "
                             "interpolated choice of each feed at SIGNOFF_CORNER; combine: "
                             "the plot and the choice from the tables")
    parser.add_argument("--feed", action="append", help="only this feed (repeatable)")
    parser.add_argument("--points", type=lambda text: [int(item) for item in text.split(",")],
                        help="only these grid indices, with commas between them")
    args = parser.parse_args(argv)
    if args.step == "combine":
        return combine(args)
    return run_corner(args)


if __name__ == "__main__":
    sys.exit(main())
