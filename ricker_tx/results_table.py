"""Markdown table of the figures that a signoff run left in spec/values.csv."""

import csv
import sys
from pathlib import Path

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]


def limits(path):
    import tomllib
    rows = tomllib.loads(Path(path).read_text())["spec"]
    return {row["name"]: row for row in rows}


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = row.get("unit", "")
    return " ".join(parts) + (f" {unit}" if unit else "")


def table(values_path, limits_path):
    spec = limits(limits_path)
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

    columns = CORNERS + ["typ, 8 samples"]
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    values = argv[0] if argv else "build/signoff/ricker_tx/spec/values.csv"
    lock = argv[1] if len(argv) > 1 else "signoff/ricker_tx.limits.toml"
    try:
        text, netlists = table(values, lock)
    except (OSError, KeyError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"\nNetlists: {', '.join(netlists)}. Where a row is judged at 1.32 V or over samples, "
          "the worst value is shown.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
