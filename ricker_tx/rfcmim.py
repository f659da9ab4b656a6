"""Copies of the circuits with the RF-path capacitors as the kit's cap_rfcmim."""

import csv
import re
import sys
from pathlib import Path

from ricker_tx.bias import spice_number

# Instance names of the RF-path capacitors, each matched whole. Every pattern must find a
# cap_cmim, so a renamed capacitor stops the run rather than staying plain.
RF_CAPACITORS = {
    "pa_match_in": ["xcshunt", "xcblock"],
    "pa_match_12": ["xcblock", "xcshunt"],
    "pa_match_23": ["xcblock", "xcshunt"],
    "pa_match_out": ["xcshunt", "xcblock", "xtrapc"],
    "pa_output": [r"xc[ab]\d+"],
}
BULK = "vss"
FEED = 2e-6  # the model's default feed width
FEED_MARGIN = 1.2e-6  # the feed must be this much narrower than the plate
PLATE_RANGE = (7e-6, 75e-6)  # the model's stated range of w and l
ROWS = ["s21_center", "s21_band", "s11_band", "s22_band", "gain_tran"]
USAGE = """usage: python3 -m ricker_tx.rfcmim write [CIRCUITS] [OUT]
       python3 -m ricker_tx.rfcmim compare PLAIN_RUN RFCMIM_RUN"""


class SubstitutionError(Exception):
    pass


# SUBSTITUTION

def _ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise SubstitutionError(f"no .subckt {cell}")


def substitute(text, cell, patterns):
    """The cell's text with each matching cap_cmim as a cap_rfcmim, and notes on the sizes."""
    if BULK not in _ports(text, cell):
        raise SubstitutionError(f"{cell} has no {BULK} port for the substrate terminal")
    compiled = [re.compile(pattern, re.IGNORECASE) for pattern in patterns]
    found = {pattern.pattern: 0 for pattern in compiled}
    notes = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        body, _, comment = line.partition(";")
        words = body.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        hits = [pattern for pattern in compiled if pattern.fullmatch(words[0])]
        if not hits:
            continue
        for pattern in hits:
            found[pattern.pattern] += 1
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise SubstitutionError(f"{cell} {words[0]} continues on the next line")

        parameters = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        try:
            width, length = spice_number(parameters["w"]), spice_number(parameters["l"])
        except KeyError as error:
            raise SubstitutionError(f"{cell} {words[0]} has no {error.args[0]}") from error
        except ValueError as error:
            raise SubstitutionError(f"{cell} {words[0]}: {error}") from error
        extra = []
        if width - FEED_MARGIN < FEED:
            feed = width - FEED_MARGIN
            if feed < 1e-6:
                raise SubstitutionError(f"{cell} {words[0]} is too narrow for any feed ({width * 1e6:g} um)")
            extra.append(f"wfeed={feed * 1e6:.3g}u")
            notes.append(f"{cell} {words[0]}: feed narrowed to {feed * 1e6:.3g} um")
        if not all(PLATE_RANGE[0] <= size <= PLATE_RANGE[1] for size in (width, length)):
            notes.append(f"{cell} {words[0]}: {width * 1e6:g} by {length * 1e6:g} um lies outside "
                         f"the model's 7 to 75 um")

        new = [words[0], words[1], words[2], BULK, "cap_rfcmim", *words[4:], *extra]
        lines[index] = " ".join(new) + (f"   ;{comment}" if comment else "")

    missing = [pattern for pattern, count in found.items() if count == 0]
    if missing:
        raise SubstitutionError(f"{cell}: no cap_cmim named {', '.join(missing)}")
    return "\n".join(lines) + "\n", notes


def write(circuits, out):
    """Copy every circuit to out, substituting in the cells of RF_CAPACITORS."""
    circuits, out = Path(circuits), Path(out)
    files = {path.stem: path for path in sorted(circuits.glob("*.spice"))}
    absent = [cell for cell in RF_CAPACITORS if cell not in files]
    if absent:
        raise SubstitutionError(f"no circuit file for {', '.join(absent)} in {circuits}")
    out.mkdir(parents=True, exist_ok=True)
    notes = []
    for cell, path in files.items():
        text = path.read_text()
        if cell in RF_CAPACITORS:
            text, cell_notes = substitute(text, cell, RF_CAPACITORS[cell])
            notes += cell_notes
        (out / path.name).write_text(text)
    return notes


# COMPARISON

def values(run):
    """Row to value at typ, from a signoff sim run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise SubstitutionError(f"{path}: no values")
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["where"].split()[0] == "typ":
                table[record["row"]] = float(record["value"])
    return table


def compare(plain_run, rfcmim_run):
    plain, rfcmim = values(plain_run), values(rfcmim_run)
    lines = ["| Row | cap_cmim | cap_rfcmim | Difference |", "|---|---|---|---|"]
    for row in ROWS:
        if row not in plain or row not in rfcmim:
            raise SubstitutionError(f"row {row} is missing from a run")
        lines.append(f"| {row} | {plain[row]:.2f} | {rfcmim[row]:.2f} | {rfcmim[row] - plain[row]:+.2f} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["write"]:
            circuits = argv[1] if len(argv) > 1 else "circuits"
            out = argv[2] if len(argv) > 2 else "build/rfcmim"
            for note in write(circuits, out):
                print(f"note: {note}")
        elif argv[:1] == ["compare"] and len(argv) == 3:
            print(compare(argv[1], argv[2]))
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (OSError, SubstitutionError) as error:
        print(f"rfcmim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
