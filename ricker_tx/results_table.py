"""Markdown table of the figures that a signoff run left in spec/values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

# Figures that the compress bench prints at P1dB beside its rows, with their labels
COMPRESS_FIGURES = {
    "vc_drv_peak_v": "driver collector crest (V)",
    "vc_drv_trough_v": "driver collector trough (V)",
    "network_loss_db": "output network loss, array to port (dB)",
    "array_fundamental_ma": "array fundamental current (mA)",
    "array_dc_ma": "array DC current (mA)",
    "bias_sag_mv": "array base bias sag (mV)",
}


def corners(*paths):
    """Corners of the locked limits, then any that the configuration adds, by name in file order."""
    found = {}
    for path in paths:
        for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
            if corner["name"] in found:
                raise ValueError(f"{path}: corner {corner['name']} is already named")
            found[corner["name"]] = corner
    if not found:
        raise ValueError(f"{paths[0]} names no corner")
    return found


def limits(*paths):
    """Rows of the locked limits, then the configuration's own rows, by name."""
    rows = {}
    for index, path in enumerate(paths):
        found = tomllib.loads(Path(path).read_text()).get("spec")
        if found is None and index == 0:
            raise KeyError(f"{path} has no [[spec]] rows")
        for row in found or []:
            if row["name"] in rows:
                raise ValueError(f"{path}: row {row['name']} is already in {paths[0]}")
            rows[row["name"]] = row
    return rows


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = row.get("unit", "")
    return " ".join(parts) + (f" {unit}" if unit else "")


def table(values_path, limits_path, config_path=None):
    paths = [limits_path] + ([config_path] if config_path else [])
    spec = limits(*paths)
    names = list(corners(*paths))
    cells = {}
    netlists = set()
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            name, where = record["row"], record["where"]
            corner = where.split()[0]
            if " sample " in f" {where} ":
                corner = "typ, 8 samples"
            cells.setdefault(name, {}).setdefault(corner, []).append(float(record["value"]))
            netlists.add(record["netlist"])
    if not cells:
        raise ValueError(f"{values_path} holds no figure")

    columns = names + ["typ, 8 samples"]
    lines = ["| Row | Limit | " + " | ".join(columns) + " |",
             "|---|---|" + "---|" * len(columns)]
    for name, row in spec.items():
        if name not in cells:
            lines.append(f"| {name} | {bound(row)} | " + " | ".join(["not measured"] * len(columns)) + " |")
            continue
        worst = max if "max" in row else min
        entries = []
        for corner in columns:
            found = cells[name].get(corner)
            entries.append(f"{worst(found):.3g}" if found else "")
        label = name + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {label} | {bound(row)} | " + " | ".join(entries) + " |")
    return "\n".join(lines), sorted(netlists)


def compress_figures(compress_folder):
    """The compress bench's printed figures for each corner folder of a run, as numbers."""
    folders = sorted(path for path in Path(compress_folder).iterdir() if path.is_dir())
    if not folders:
        raise ValueError(f"{compress_folder} holds no compress run")
    figures = {}
    for folder in folders:
        log = folder / "command.log"
        found = {}
        for line in log.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name in COMPRESS_FIGURES:
                found[name] = float(value)
        missing = sorted(set(COMPRESS_FIGURES) - set(found))
        if missing:
            raise ValueError(f"{log} does not print {', '.join(missing)}")
        figures[folder.name] = found
    return figures


def compress_table(compress_folder, names):
    """One column a compress run, in the order of the corner names given."""
    figures = compress_figures(compress_folder)
    def order(name):
        corner = name.split("_vdd_")[0]
        return (names.index(corner) if corner in names else len(names), name)

    columns = sorted((name for name in figures if "sample" not in name), key=order)
    lines = ["| Figure at P1dB | " + " | ".join(column.replace("_vdd_", " at ") for column in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for name, label in COMPRESS_FIGURES.items():
        lines.append(f"| {label} | " + " | ".join(f"{figures[column][name]:.3g}" for column in columns) + " |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    values = argv[0] if argv else "build/signoff/ricker_tx/spec/values.csv"
    lock = argv[1] if len(argv) > 1 else "signoff/ricker_tx.limits.toml"
    config = argv[2] if len(argv) > 2 else "signoff/ricker_tx.toml"
    try:
        text, netlists = table(values, lock, config)
    except (OSError, KeyError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"\nNetlists: {', '.join(netlists)}. Where a row is judged at 1.32 V or over samples, "
          "the worst value is shown.")
    compress_folder = Path(values).parent / "compress"
    try:
        print("\n" + compress_table(compress_folder, list(corners(lock, config))))
    except (OSError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
