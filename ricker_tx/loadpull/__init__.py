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

from ricker_tx.loadpull.choice import choose, interpolate, propose
from ricker_tx.loadpull.drive import REFERENCE_LEVELS, hold_after, p1db, plan_next
from ricker_tx.loadpull.errors import BracketError, LoadPullError
from ricker_tx.loadpull.loads import FREQUENCY, grid, impedance
from ricker_tx.loadpull.netlist import CORE, TOP, circuits_hash, core_wiring, wiring_element
from ricker_tx.loadpull.session import ROOT
from ricker_tx.loadpull.tables import read_table, write_table
from ricker_tx.loadpull.tuner import dispersion, solve_tuner, tuner_impedance

__all__ = [
    "BracketError", "CORE", "FREQUENCY", "LoadPullError", "REFERENCE_LEVELS", "ROOT", "TOP",
    "choose", "circuits_hash", "core_wiring", "dispersion", "grid", "hold_after", "impedance",
    "interpolate", "p1db", "plan_next", "propose", "read_table", "solve_tuner",
    "tuner_impedance", "wiring_element", "write_table",
]
