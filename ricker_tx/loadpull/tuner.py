"""Collector feeds and the harmonic tuner at the collector."""

from dataclasses import dataclass

import numpy as np

from ricker_tx.loadpull.errors import LoadPullError
from ricker_tx.loadpull.loads import OMEGA, REFERENCE_OHM, SOURCE_OHM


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
