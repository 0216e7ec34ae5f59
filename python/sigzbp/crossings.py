# ==============================================================================
# crossings.py           table of every row at the crossings of the ranges
# ==============================================================================

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parents[2]


@dataclass(frozen=True)
class Row:
    name: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False

    def passes(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def margin(self, value):
        """Distance inside the nearer limit, negative outside it."""
        sides = [value - self.low] if self.low is not None else []
        sides += [self.high - value] if self.high is not None else []
        return min(sides) if sides else math.inf

    @property
    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f">= {self.low:g}")
        if self.high is not None:
            parts.append(f"<= {self.high:g}")
        return " and ".join(parts) or "none"


def rows(config, seen=None):
    """Rows of a configuration and of every file that it includes, by name."""
    seen = set() if seen is None else seen
    path = Path(config) if Path(config).is_absolute() else ROOT / config
    if path in seen:
        return {}
    seen.add(path)
    if not path.is_file():
        raise measure.MeasureError(f"no configuration {path}")
    data = tomllib.loads(path.read_text())
    found = {}
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found.update(rows(included, seen))
    for spec in data.get("spec", []):
        found[spec["name"]] = Row(spec["name"], spec.get("min"), spec.get("max"),
                                  spec.get("unit", ""), bool(spec.get("stretch", False)))
    return found


def corner(where):
    return where.split()[0]


def values(folder):
    """Values of every run under a folder, as lists keyed by row and corner."""
    files = sorted(Path(folder).rglob("values.csv"))
    if not files:
        raise measure.MeasureError(f"no values.csv under {folder}")
    found = {}
    for path in files:
        for line in measure.value_rows(path):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                value = math.nan
            found.setdefault((line["row"], corner(line["where"])), []).append(value)
    return found


def table(limits, found, rst=False):
    """Every row of the runs a line and every crossing a column, in Markdown or
    as a reStructuredText list table, with the number of binding misses.

    A cell holds the worst value over its samples; a value that can't be read
    is a miss.
    """
    names = sorted({row for row, _ in found})
    unknown = [name for name in names if name not in limits]
    if unknown:
        raise measure.MeasureError(f"no limits for {', '.join(unknown)}")
    corners = sorted({where for _, where in found})
    lines = [["Row", "Limit", "Unit", *corners]]
    misses = 0
    for name in names:
        row = limits[name]
        cells = []
        for where in corners:
            got = found.get((name, where))
            if got is None:
                cells.append("not run")
                continue
            if any(math.isnan(value) for value in got):
                worst, passed = math.nan, False
            else:
                worst = min(got, key=row.margin)
                passed = row.passes(worst)
            misses += not passed and not row.stretch
            cells.append(f"{worst:.4g} {'pass' if passed else 'MISS'}")
        label = f"{name} (stretch)" if row.stretch else name
        lines.append([label, row.limit, row.unit, *cells])

    if rst:
        text = [".. list-table::", "   :header-rows: 1", ""]
        for line in lines:
            text += [f"   {'*' if column == 0 else ' '} - {cell}".rstrip() for column, cell in enumerate(line)]
        return "\n".join(text) + "\n", misses
    text = ["| " + " | ".join(lines[0]) + " |", "|" + "---|" * len(lines[0])]
    text += ["| " + " | ".join(line) + " |" for line in lines[1:]]
    return "\n".join(text) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the rows of runs at the crossings.")
    parser.add_argument("config", help="configuration whose rows and includes give the limits")
    parser.add_argument("folder", type=Path, help="folder of signoff sim runs")
    parser.add_argument("--out", type=Path, help="write the table here too")
    parser.add_argument("--rst", action="store_true", help="a list table for the datasheet")
    arguments = parser.parse_args(argv)

    text, misses = table(rows(arguments.config), values(arguments.folder), arguments.rst)
    print(text, end="")
    if arguments.out:
        arguments.out.write_text(text)
    print(f"{misses} misses outside the stretch rows", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
