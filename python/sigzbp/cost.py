# ==============================================================================
# cost.py                CPU, timepoints and iterations of bench runs
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measure, records, switched

PERIOD_S = 1 / records.RATE_HZ
ANALYSIS = re.compile(r"(?i)^\s*(tran|ac|noise|op|dc|run)\b")
COUNTS = {
    "iterations": ("Transient iterations", "Total iterations"),
    "accepted": ("Accepted timepoints",),
    "rejected": ("Rejected timepoints",),
}


@dataclass
class Cost:
    deck: str
    cpu_s: float
    simulated_s: float
    accepted: int
    rejected: int
    iterations: int

    @property
    def periods(self):
        return self.simulated_s / PERIOD_S

    @property
    def per_period_s(self):
        return self.cpu_s / self.periods if self.periods else float("nan")


# ------------------------------------------------------------------ decks

def instrumented(text):
    """The deck with ngspice's counters printed after every analysis.

    A deck without a control section gets one that runs it, so its .meas
    lines still act.
    """
    lines = text.splitlines()
    if not any(line.strip().lower() == ".control" for line in lines):
        end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
        return "\n".join(lines[:end] + [".control", "run", "rusage all", ".endc"] + lines[end:]) + "\n"
    out, inside = [], False
    for line in lines:
        out.append(line)
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and ANALYSIS.match(line):
            if word.startswith("tran"):
                out += END_OF_RECORD
            out.append("rusage all")
    return "\n".join(out) + "\n"


# A deck may give its stop time as a parameter ($&tstop), so the instrumented
# copy prints where each transient ended.
END_OF_RECORD = ["let cost_end = time[length(time) - 1]", "echo cost_end_s = $&cost_end"]


def simulated_in_log(log):
    """Seconds of transient that an instrumented run printed, or None if it printed none."""
    ends = re.findall(r"^cost_end_s = (\S+)\s*$", log, flags=re.M)
    return sum(spice_number(end) for end in ends) if ends else None


def simulated_time(text):
    """Seconds of transient that a deck asks for, summed over its analyses."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in ("tran", ".tran") and len(words) >= 3:
            total += spice_number(words[2])
    return total


def spice_number(word):
    """A SPICE number, with or without its unit of seconds."""
    try:
        return switched.spice_number(re.sub(r"(?i)s$", "", word))
    except ValueError:
        raise measure.MeasureError(f"{word!r} is not a SPICE number") from None


def counters(log):
    """Accepted and rejected timepoints and iterations, summed over the analyses of a log."""
    found = {}
    for key, names in COUNTS.items():
        values = []
        for name in names:
            values = [int(value) for value in re.findall(rf"^{name} = (\d+)\s*$", log, flags=re.M)]
            if values:
                break
        if not values:
            raise measure.MeasureError(f"the log prints no {names[0].lower()}")
        found[key] = sum(values)
    return found


# ------------------------------------------------------------------ runs

def run_folders(root, corner=None):
    """Every folder of a sign-off run under root that ran ngspice, with its decks,
    at one corner and its samples where corner is given."""
    found = []
    commands = [*Path(root).rglob("run.log.cmd"), *Path(root).rglob("command.log.cmd")]
    for folder in sorted({command.parent for command in commands}):
        if corner and not (folder.name == corner or folder.name.startswith(f"{corner}_sample_")):
            continue
        decks = [folder / "run.sp"] if (folder / "run.sp").is_file() else sorted(
            deck for deck in folder.glob("*.sp") if not deck.name.endswith(".cost.sp"))
        if decks:
            found.append((folder, decks))
    if not found:
        raise measure.MeasureError(f"no sign-off runs under {root}")
    return found


def spiceinit_folder(folder):
    """The folder of the .spiceinit that the sign-off gave its runs."""
    for parent in folder.parents:
        if (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice"
    raise measure.MeasureError(f"no spice/.spiceinit above {folder}")


def profile(deck):
    """Run an instrumented copy of a deck beside it; its CPU time and counters."""
    text = deck.read_text()
    copy = deck.with_name(deck.stem + ".cost.sp")
    copy.write_text(instrumented(text))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit_folder(deck.parent)))
    with open(copy.with_suffix(".log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", copy.name], cwd=deck.parent, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise measure.MeasureError(f"ngspice failed on {copy}")
    log = copy.with_suffix(".log").read_text(errors="replace")
    found = counters(log)
    simulated = simulated_in_log(log)
    return Cost(str(deck), usage.ru_utime + usage.ru_stime,
                simulated_time(text) if simulated is None else simulated, **found)


def table(costs):
    rows = ["| Run | Deck | Periods | CPU (s) | CPU a period (s) | Accepted | Rejected | Iterations |",
            "|---|---|---|---|---|---|---|---|"]
    for cost in costs:
        path = Path(cost.deck)
        run = "/".join(path.parts[-3:-1])
        periods = f"{cost.periods:.0f}" if cost.periods else "-"
        each = f"{cost.per_period_s:.2f}" if cost.periods else "-"
        rows.append(f"| {run} | {path.name} | {periods} | {cost.cpu_s:.1f} | {each} | "
                    f"{cost.accepted} | {cost.rejected} | {cost.iterations} |")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun the decks of sign-off runs with ngspice's counters.")
    parser.add_argument("roots", nargs="+", type=Path, help="folders of sign-off runs, such as build/signoff/sigzbp/spec")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--corner", help="only the runs at this corner and its samples")
    parser.add_argument("--out", type=Path, help="write the table here too")
    arguments = parser.parse_args(argv)

    decks = [deck for root in arguments.roots for _, found in run_folders(root, arguments.corner) for deck in found]
    started = time.time()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        costs = list(pool.map(profile, decks))
    text = table(costs)
    text += (f"\n{len(costs)} decks, {sum(cost.cpu_s for cost in costs):.0f} s of CPU, "
             f"{time.time() - started:.0f} s of wall time on {arguments.jobs} jobs\n")
    if arguments.out:
        arguments.out.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"cost: {error}", file=sys.stderr)
        sys.exit(1)
