"""Combining step: the choice over both corners, printed, and the plot."""

import sys

from ricker_tx.loadpull.choice import (PEAK_CORNER, PEAK_LIMIT_V, POWER_CORNER, _grids, choose,
                                       proposals)
from ricker_tx.loadpull.errors import LoadPullError
from ricker_tx.loadpull.loads import _ohm, impedance
from ricker_tx.loadpull.plot import PLOT, plot
from ricker_tx.loadpull.tables import TABLES, _figure, read_table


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
