"""Corner tables of the load pull."""

import csv
import math
from pathlib import Path

import numpy as np

from ricker_tx.loadpull.errors import LoadPullError


TABLES = Path("build/loadpull")

COLUMNS = ["feed", "feed_ohm", "index", "gamma_re", "gamma_im", "r_ohm", "x_ohm", "status",
           "r_tran_ohm", "x_tran_ohm", "r_2f0_ohm", "x_2f0_ohm",
           "gain_ss_db", "reference_diff_db", "pin_1db_dbm", "p1db_dbm", "peak_v", "vc_dc_v",
           "supply_ma", "feed_drop_v", "bracket_db", "long_levels", "cpu_s"]
NUMERIC = [name for name in COLUMNS if name not in ("feed", "status")]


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


def _figure(row, name):
    return row[name] if row["status"] == "ok" else float("nan")
