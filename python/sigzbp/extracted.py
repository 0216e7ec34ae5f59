# ==============================================================================
# extracted.py           wiring table of the drawn switched-capacitor network
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import measure
from .switched import read_branches, spice_number, subcircuit

ROOT = Path(__file__).resolve().parents[2]
CELL = "sigzbp_scnet"
SCHEMATIC = ROOT / "spice" / f"{CELL}.spice"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
TABLE = Path(__file__).resolve().parent / "scnet_extracted.txt"
GENERATOR = "python/sigzbp/extracted.py"

SUMMING = ("s1p", "s1n", "s2p", "s2n")
DRIVEN = ("v1p", "v1n", "outp", "outn")
PHASE_LINES = ("p1", "p1_b", "p1d", "p1d_b", "p2", "p2_b", "p2d", "p2d_b")
COLUMNS = ("node", "wiring_ff", *PHASE_LINES, "worst")
FEMTO = 1e-15

# ------------------------------------------------------------------ budgets
SUMMING_LIMIT_F = 80e-15      # wiring of one summing node
SUMMING_MATCH = 0.03          # p and n halves, difference over their mean
COUPLING_LIMIT_F = 2e-15      # largest coupling of one summing node to a phase line
COUPLING_MATCH = 0.10


@dataclass
class Row:
    wiring_f: float
    phases: dict = field(default_factory=dict)  # phase line: farads, summing nodes only

    @property
    def worst(self):
        return max(self.phases, key=self.phases.get) if self.phases else None


@dataclass
class Table:
    rows: dict


# ------------------------------------------------------------------ extracted netlist

def flat_pairs(path, cell, hint=""):
    """Ports, and the capacitance between each pair of nets, of Magic's flat netlist of a cell."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no extracted netlist {path}{hint}")
    try:
        ports, lines = subcircuit(path.read_text().lower(), cell)
    except ValueError:
        raise measure.MeasureError(f"{path} holds no subcircuit {cell}") from None

    pairs = {}
    for line in lines:
        words = line.split()
        if words[0][0] in "xm":
            continue
        if words[0][0] != "c" or len(words) != 4:
            raise measure.MeasureError(f"{path}: neither a device nor a parasitic capacitor: {line}")
        try:
            farads = spice_number(words[3])
        except ValueError:
            raise measure.MeasureError(f"{path}: capacitor value garbled: {line}") from None
        if farads < 0:
            raise measure.MeasureError(f"{path}: negative capacitor: {line}")
        if words[1] != words[2]:
            pair = frozenset(words[1:3])
            pairs[pair] = pairs.get(pair, 0.0) + farads
    return ports, pairs


def read_parasitics(path):
    """Capacitance between each pair of nets in Magic's flat netlist of the network."""
    ports, pairs = flat_pairs(path, CELL, "; run make extracted")
    missing = [net for net in SUMMING + DRIVEN + PHASE_LINES if net not in ports]
    if missing:
        raise measure.MeasureError(f"{path} lacks the ports {' '.join(missing)}")
    return pairs


def own_nets(network, node):
    """Far plates of NODE's capacitors and far sides of its clocked switches."""
    nets = {bottom if top == node else top for top, bottom, _ in network.capacitors if node in (top, bottom)}
    nets |= {b if a == node else a for a, b, control in network.switches if node in (a, b) and control in PHASE_LINES}
    return nets


def tabulate(pairs, network):
    """Each node's wiring outside its own branches, and the summing nodes' phase coupling."""
    rows = {}
    for node in SUMMING + DRIVEN:
        coupled = {next(iter(pair - {node})): farads for pair, farads in pairs.items() if node in pair}
        skipped = own_nets(network, node)
        wiring = sum(farads for net, farads in coupled.items() if net not in skipped)
        phases = {line: coupled.get(line, 0.0) for line in PHASE_LINES} if node in SUMMING else {}
        rows[node] = Row(wiring, phases)
    return rows


# ------------------------------------------------------------------ budget checks

def mismatch(plus, minus):
    mean = (plus + minus) / 2
    return abs(plus - minus) / mean if mean else 0.0


def budgets(rows):
    """(budget, figure, limit, met) for each pair of summing-node halves."""
    checks = []
    for plus, minus in (("s1p", "s1n"), ("s2p", "s2n")):
        both = f"{plus} {minus}"
        wiring = [rows[node].wiring_f for node in (plus, minus)]
        checks.append((f"{both} wiring", f"{wiring[0] / FEMTO:.3f} {wiring[1] / FEMTO:.3f} fF",
                       f"{SUMMING_LIMIT_F / FEMTO:g} fF", max(wiring) <= SUMMING_LIMIT_F))
        checks.append((f"{both} wiring halves", f"{100 * mismatch(*wiring):.2f} %",
                       f"{100 * SUMMING_MATCH:g} %", mismatch(*wiring) <= SUMMING_MATCH))
        worst = [rows[node].phases[rows[node].worst] for node in (plus, minus)]
        names = [rows[node].worst for node in (plus, minus)]
        checks.append((f"{both} worst phase line",
                       f"{worst[0] / FEMTO:.3f} ({names[0]}) {worst[1] / FEMTO:.3f} ({names[1]}) fF",
                       f"{COUPLING_LIMIT_F / FEMTO:g} fF", max(worst) <= COUPLING_LIMIT_F))
        checks.append((f"{both} worst phase halves", f"{100 * mismatch(*worst):.2f} %",
                       f"{100 * COUPLING_MATCH:g} %", mismatch(*worst) <= COUPLING_MATCH))
    return checks


def report(checks):
    rows = [("budget", "figure", "limit", "verdict")]
    rows += [(name, figure, limit, "met" if met else "missed") for name, figure, limit, met in checks]
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    return "\n".join(f"{name:<{widths[0]}}  {figure:<{widths[1]}}  {limit:<{widths[2]}}  {verdict}"
                     for name, figure, limit, verdict in rows)


# ------------------------------------------------------------------ table

def table_text(rows, source):
    lines = [
        "# " + "=" * 78,
        f"# {TABLE.name:<22} wiring of the drawn switched-capacitor network",
        "# " + "=" * 78,
        f"# Generated by {GENERATOR} (make extracted) from",
        f"# {source}. Do not edit by hand.",
        "#",
        "# wiring_ff is the node's extracted capacitance to every net but the far",
        "# plates and clocked switches of its own branches. The phase columns hold",
        "# each summing node's coupling to the phase lines, and worst names the",
        "# largest. Values are in fF.",
        "",
    ]
    table = [list(COLUMNS)]
    for node, row in rows.items():
        phases = [f"{row.phases[line] / FEMTO:.4f}" if row.phases else "-" for line in PHASE_LINES]
        table.append([node, f"{row.wiring_f / FEMTO:.4f}", *phases, row.worst or "-"])
    widths = [max(len(line[column]) for line in table) for column in range(len(COLUMNS))]
    lines += ["  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip() for line in table]
    return "\n".join(lines) + "\n"


def generated_text(path, generator, what="wiring table"):
    """The text of a generated table that names its generator."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no {what} {path}")
    text = path.read_text()
    if f"# Generated by {generator}" not in text:
        raise measure.MeasureError(f"{path} does not name its generator {generator}")
    return text


def read_table(path=TABLE):
    """The generated table, with every node of it present once."""
    text = generated_text(path, GENERATOR)
    rows, header = {}, False
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if tuple(words) == COLUMNS:
            header = True
            continue
        if not header or len(words) != len(COLUMNS) or words[0] not in SUMMING + DRIVEN or words[0] in rows:
            raise measure.MeasureError(f"{path} line {number} is not a row of the table: {line}")
        try:
            wiring = float(words[1]) * FEMTO
            phases = {name: float(word) * FEMTO for name, word in zip(PHASE_LINES, words[2:-1]) if word != "-"}
        except ValueError:
            raise measure.MeasureError(f"{path} line {number} holds a value that is not a number") from None
        row = Row(wiring, phases)
        if (phases and len(phases) != len(PHASE_LINES)) or (row.worst or "-") != words[-1]:
            raise measure.MeasureError(f"{path} line {number} has phase columns that disagree with worst")
        rows[words[0]] = row
    missing = [node for node in SUMMING + DRIVEN if node not in rows]
    if missing:
        raise measure.MeasureError(f"{path} has no row for {' '.join(missing)}")
    return Table(rows)


# ------------------------------------------------------------------ script

def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate the drawn network's extracted wiring and check its budgets.")
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    netlist = args.netlist.resolve()
    network = read_branches(SCHEMATIC.read_text(), CELL)
    rows = tabulate(read_parasitics(netlist), network)
    source = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    args.out.write_text(table_text(rows, source))
    print(report(budgets(rows)))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, ValueError) as failure:
        print(f"extracted: {failure}", file=sys.stderr)
        sys.exit(1)
