# ==============================================================================
# accuracy.py            figures of each option set against the reference
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import measure


@dataclass(frozen=True)
class Tolerance:
    bound: float
    relative: bool       # in percent of the reference, else in the row's unit
    unit: str

    def difference(self, reference, value):
        if self.relative:
            return 100 * (value / reference - 1)
        return value - reference


# How far a transient option may move a figure from the reltol 1e-4 reference.
TOLERANCES = {
    "fo":                Tolerance(0.05, True, "%"),
    "q":                 Tolerance(0.5, True, "%"),
    "gain":              Tolerance(0.02, False, "dB"),
    "function":          Tolerance(0.02, False, "dB"),
    "function_tt":       Tolerance(0.02, False, "dB"),
    "hd3":               Tolerance(2.0, False, "dB"),
    "rejection":         Tolerance(1.0, False, "dB"),
    "ratio":             Tolerance(0.01, False, "pp"),
    "ratio_pn":          Tolerance(0.01, False, "pp"),
    "fo_100k":           Tolerance(0.05, True, "%"),
    "q_100k":            Tolerance(0.5, True, "%"),
    "gain_100k":         Tolerance(0.02, False, "dB"),
    "idd_hf":            Tolerance(0.5, True, "%"),
}


def corner(where):
    """The corner and sample of a row, without the parameters that --at set."""
    return " ".join(word for word in where.split() if "=" not in word)


def read_values(path):
    """Rows that the tolerances cover, keyed by row and corner, from a sign-off
    values.csv or from every values.csv under a folder of runs."""
    path = Path(path)
    if path.is_dir():
        files = sorted(path.rglob("values.csv"))
        if not files:
            raise measure.MeasureError(f"no values file under {path}")
        found = {}
        for file in files:
            rows = read_values(file)
            twice = sorted(set(rows) & set(found))
            if twice:
                raise measure.MeasureError(f"{file} repeats {twice[0][0]} at {twice[0][1]}")
            found.update(rows)
        return found
    if not path.is_file():
        raise measure.MeasureError(f"no values file {path}")
    found = {}
    for line in measure.value_rows(path):
        if line["row"] not in TOLERANCES:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise measure.MeasureError(f"{path}: {line['row']} at {line['where']} is {line['value']!r}") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"{path}: {line['row']} at {line['where']} is not finite")
        found[(line["row"], corner(line["where"]))] = value
    if not found:
        raise measure.MeasureError(f"{path} holds no row that a tolerance covers")
    return found


@dataclass
class Entry:
    row: str
    where: str
    reference: float
    value: float
    difference: float
    tolerance: Tolerance

    @property
    def within(self):
        return abs(self.difference) <= self.tolerance.bound


def compare(reference, candidate):
    """Each row of the reference against the candidate; a row the candidate lacks fails."""
    entries = []
    for key in sorted(reference):
        if key not in candidate:
            raise measure.MeasureError(f"the candidate has no {key[0]} at {key[1]}")
        tolerance = TOLERANCES[key[0]]
        entries.append(Entry(*key, reference[key], candidate[key],
                             tolerance.difference(reference[key], candidate[key]), tolerance))
    return entries


def record(name, entries):
    lines = [f"{name}:", "",
             "| Row | Where | Reference | Value | Difference | Tolerance | Within |",
             "|---|---|---|---|---|---|---|"]
    for entry in entries:
        unit = entry.tolerance.unit
        lines.append(f"| {entry.row} | {entry.where} | {entry.reference:.6g} | {entry.value:.6g} | "
                     f"{entry.difference:+.4f} {unit} | {entry.tolerance.bound:g} {unit} | "
                     f"{'yes' if entry.within else 'NO'} |")
    missed = sum(not entry.within for entry in entries)
    lines += ["", f"{len(entries) - missed} within, {missed} outside", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the rows of sign-off runs with a reference run.")
    parser.add_argument("reference", type=Path, help="values.csv of the reference run, or a folder of its runs")
    parser.add_argument("candidates", nargs="+", metavar="NAME=VALUES", help="a name and its values.csv or folder")
    parser.add_argument("--check", action="append", default=[], metavar="NAME",
                        help="exit non-zero unless every row of this candidate is within its tolerance")
    parser.add_argument("--out", type=Path, help="write the record here too")
    arguments = parser.parse_args(argv)

    reference = read_values(arguments.reference)
    text, missed = [], []
    for item in arguments.candidates:
        name, _, path = item.partition("=")
        if not path:
            raise measure.MeasureError(f"{item!r} is not NAME=VALUES")
        entries = compare(reference, read_values(path))
        text.append(record(name, entries))
        if name in arguments.check and not all(entry.within for entry in entries):
            missed.append(name)
    unknown = set(arguments.check) - {item.partition("=")[0] for item in arguments.candidates}
    if unknown:
        raise measure.MeasureError(f"no candidate named {', '.join(sorted(unknown))}")

    output = "\n".join(text)
    print(output, end="")
    if arguments.out:
        arguments.out.write_text(output)
    if missed:
        print(f"outside a tolerance: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
