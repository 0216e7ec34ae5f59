# ==============================================================================
# common.py              shared figure, file and caption helpers
# ==============================================================================

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "doc"
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

SIZE_IN = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:red", "ff_hot": "tab:green"}

# folders whose maker is known; any other is named by its path
MAKERS = {"build/sweeps": "make sweeps", "build/signoff/sigzbp": "make signoff", "build/mismatch/supply": "make mismatch"}


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------ captions

def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def maker(folder):
    name = relative(folder)
    return MAKERS.get(name, name)


def ota_netlist(run):
    """Which netlist a signoff run simulated, from the netlists it kept: the
    extracted macro where the run kept one, else the OTA's view."""
    folder = Path(run) / "netlists"
    macro = folder / "sigzbp.spice"
    if macro.is_file() and "extracted" in macro.read_text().split("\n", 1)[0]:
        return "extracted macro"
    extracted = folder / "sigzbp_ota.spice"
    if extracted.is_file() and "extracted" in extracted.read_text().split("\n", 1)[0]:
        return "extracted OTA"
    if (folder / "sigzbp_ota.schematic.spice").is_file():
        return "schematic OTA"
    raise PlotError(f"{relative(folder)} holds no sigzbp_ota netlist")


def read(folder):
    print(f"reading {relative(folder)}")


# ------------------------------------------------------------------ files

def table(path, columns):
    """Named columns of a CSV file as float lists; a missing or garbled one fails."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {relative(path)}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in columns if name not in (reader.fieldnames or ())]
        if missing:
            raise PlotError(f"{relative(path)} lacks the columns {', '.join(missing)}")
        found = {name: [] for name in columns}
        for number, line in enumerate(reader, start=2):
            for name in columns:
                try:
                    value = float(line[name])
                except (TypeError, ValueError):
                    raise PlotError(f"{relative(path)} line {number}: {name} is {line[name]!r}") from None
                if math.isnan(value):
                    raise PlotError(f"{relative(path)} line {number}: {name} is not a number")
                found[name].append(value)
    if not found[columns[0]]:
        raise PlotError(f"{relative(path)} holds no rows")
    return found


def summary(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {relative(path)}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        if not equals:
            raise PlotError(f"{relative(path)} line {number} is not a name and a value")
        values[name] = value
    return values


# ------------------------------------------------------------------ figures

def figure():
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9})
    return plt.subplots(figsize=SIZE_IN, dpi=DPI)


def figure_pair():
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9})
    return plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI)


def save(fig, name):
    path = DOC / name
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {relative(path)}")


def run(main):
    try:
        main()
    except (PlotError, OSError, ValueError) as failure:
        print(f"plot failed: {failure}", file=sys.stderr)
        sys.exit(1)
