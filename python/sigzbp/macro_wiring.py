# ==============================================================================
# macro_wiring.py        wiring table of the drawn channel macro
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import extracted, measure
from .switched import read_branches, subcircuit

ROOT = Path(__file__).resolve().parents[2]
CELL = "sigzbp"
TOP = ROOT / "spice" / f"{CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted"
NETLIST = EXTRACTED / f"{CELL}.spice"
TABLE = Path(__file__).resolve().parent / "macro_extracted.txt"
GENERATOR = "python/sigzbp/macro_wiring.py"

SUMMING = extracted.SUMMING
PHASE_LINES = extracted.PHASE_LINES
WIRED = (*SUMMING, *extracted.DRIVEN, *PHASE_LINES, "ib1", "ib2", "vcm", "inp", "inn")
TWINS = {"s1p": "s1n", "s2p": "s2n", "v1p": "v1n", "inp": "inn", "outp": "outn"}
TWINS |= {minus: plus for plus, minus in TWINS.items()}
FEMTO = 1e-15

# ------------------------------------------------------------------ budgets
# A net may couple 2 fF into a summing node, and its twin into the other half
# within 10%. One met4 crossing adds about 3 aF, so the halves rule has a
# floor of 0.1 fF.
COUPLING_LIMIT_F = 2e-15
HALVES_MATCH = 0.10
HALVES_FLOOR_F = 0.1e-15


@dataclass
class Table:
    top: dict         # net: farads of wiring that the macro adds to the leaves'
    coupling: dict    # summing node: {net: farads}, every net but its own branches'


# ------------------------------------------------------------------ netlists

def pairs_of(path, cell):
    """Ports and the capacitance between each pair of nets of a flat extraction."""
    return extracted.flat_pairs(path, cell)


def totals(pairs):
    sums = {}
    for pair, farads in pairs.items():
        for net in pair:
            sums[net] = sums.get(net, 0.0) + farads
    return sums


def instances(text=None):
    """Leaf instances of the top: (instance, leaf, {leaf port: top net})."""
    text = text if text is not None else TOP.read_text()
    _, lines = subcircuit(text.lower(), CELL)
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] != "x":
            raise measure.MeasureError(f"the top holds more than leaf instances: {line}")
        leaf = words[-1]
        leaf_path = ROOT / "spice" / f"{leaf}.spice"
        ports, _ = subcircuit(leaf_path.read_text().lower(), leaf)
        if len(ports) != len(words) - 2:
            raise measure.MeasureError(f"{words[0]} gives {len(words) - 2} nets to {leaf}'s {len(ports)} ports")
        found.append((words[0], leaf, dict(zip(ports, words[1:-1]))))
    return found


def leaf_pairs(folder=EXTRACTED, top=None):
    """The leaves' own parasitics, under the names that the macro's flat netlist gives their nets."""
    pairs = {}
    for instance, leaf, ports in instances(top):
        _, own = pairs_of(Path(folder) / f"{leaf}.spice", leaf)
        for pair, farads in own.items():
            names = frozenset(ports.get(net, f"{instance}_{net}") for net in pair)
            if len(names) == 2:
                pairs[names] = pairs.get(names, 0.0) + farads
    return pairs


def top_wiring(macro_pairs, leaves):
    """Each top net's capacitance in the macro and in its leaves' own extractions."""
    macro, own = totals(macro_pairs), totals(leaves)
    return {net: (macro.get(net, 0.0), own.get(net, 0.0)) for net in WIRED}


def couplings(pairs, network):
    """Every net's coupling to each summing node, the far sides of its own branches left out."""
    table = {}
    for node in SUMMING:
        own = {net if net in network.ports else f"xnet_{net}" for net in extracted.own_nets(network, node)}
        table[node] = {next(iter(pair - {node})): farads for pair, farads in pairs.items()
                       if node in pair and not (pair - {node}) & own}
    return table


def added(macro_pairs, leaves):
    """The coupling that the macro's own wiring adds to the leaves'."""
    return {pair: farads - leaves.get(pair, 0.0) for pair, farads in macro_pairs.items()}


def network():
    net = read_branches((ROOT / "spice" / "sigzbp_scnet.spice").read_text(), "sigzbp_scnet")
    net.ports, _ = subcircuit((ROOT / "spice" / "sigzbp_scnet.spice").read_text().lower(), "sigzbp_scnet")
    return net


# ------------------------------------------------------------------ budgets

def twin(net, nets=()):
    """The mirror net in the other half: p and n swapped, nets on the axis their own."""
    if net in TWINS:
        return TWINS[net]
    for plus, minus in (("p", "n"), ("n", "p")):
        if net.endswith(plus) and net[:-1] + minus in nets:
            return net[:-1] + minus
    return net


def halves(coupling, plus, minus, names):
    """The net whose couplings to PLUS and, by its twin, to MINUS differ most past the rule;
    a net that couples to neither counts 0 fF on both."""
    nets = set(coupling[plus]) | set(coupling[minus])
    worst, excess = None, None
    for net in sorted(names):
        a, b = coupling[plus].get(net, 0.0), coupling[minus].get(twin(net, nets), 0.0)
        over = abs(a - b) - max(HALVES_FLOOR_F, HALVES_MATCH * (a + b) / 2)
        if excess is None or over > excess:
            worst, excess = f"{net} {a / FEMTO:.3f} / {twin(net, nets)} {b / FEMTO:.3f} fF", over
    return worst, excess


def budgets(whole, wiring):
    """(budget, figure, limit, met): the phase lines' whole coupling to each summing node, then every
    other net's coupling that the macro's wiring adds, vss (the shield) left out."""
    checks = []
    rule = f"{100 * HALVES_MATCH:g} % or {HALVES_FLOOR_F / FEMTO:g} fF"
    limit = f"{COUPLING_LIMIT_F / FEMTO:g} fF"
    for plus, minus in (("s1p", "s1n"), ("s2p", "s2n")):
        for node in (plus, minus):
            lines = {line: whole[node].get(line, 0.0) for line in PHASE_LINES}
            worst = max(lines, key=lines.get)
            checks.append((f"{node} phase line", f"{lines[worst] / FEMTO:.3f} fF ({worst})", limit,
                           lines[worst] <= COUPLING_LIMIT_F))
        name, excess = halves(whole, plus, minus, set(PHASE_LINES))
        checks.append((f"{plus} {minus} phase halves", name, rule, excess <= 0))
        others = set(wiring[plus]) | set(wiring[minus])
        others -= {plus, minus, "vss", *PHASE_LINES}
        for node in (plus, minus):
            nets = {net: wiring[node].get(net, 0.0) for net in others}
            worst = max(nets, key=nets.get)
            checks.append((f"{node} other net, macro", f"{nets[worst] / FEMTO:.3f} fF ({worst})", limit,
                           nets[worst] <= COUPLING_LIMIT_F))
        name, excess = halves(wiring, plus, minus, others)
        checks.append((f"{plus} {minus} other halves, macro", name, rule, excess <= 0))
    return checks


# ------------------------------------------------------------------ table

def table_text(wiring, whole, macro, checks, source):
    lines = [
        "# " + "=" * 78,
        f"# {TABLE.name:<22} wiring of the drawn channel macro",
        "# " + "=" * 78,
        f"# Generated by {GENERATOR} (make macro_extracted) from",
        f"# {source} and the leaves' own extractions. Do not edit by hand.",
        "#",
        "# macro_ff is a net's whole extracted capacitance in the macro, leaves_ff",
        "# what the leaves' own extractions hold on the ports that it joins, and",
        "# top_ff the difference, the wiring that the macro adds. Values in fF.",
        "",
        "net      macro_ff   leaves_ff  top_ff",
    ]
    for net, (whole_f, leaves_f) in wiring.items():
        lines.append(f"{net:<8} {whole_f / FEMTO:<10.3f} {leaves_f / FEMTO:<10.3f} {(whole_f - leaves_f) / FEMTO:.3f}")
    lines += [
        "",
        "# Coupling of each phase line to each summing node in the macro, the far",
        "# plates and switches of its own branches left out, and the other net to",
        "# which the macro's wiring adds most, vss left out, in fF.",
        "",
        "coupling " + " ".join(f"{line:<7}" for line in PHASE_LINES) + " worst",
    ]
    for node in SUMMING:
        others = {net: farads for net, farads in macro[node].items()
                  if net not in (*PHASE_LINES, TWINS[node], "vss")}
        worst = max(others, key=others.get)
        phases = " ".join(f"{whole[node].get(line, 0.0) / FEMTO:<7.4f}" for line in PHASE_LINES)
        lines.append(f"{node:<8} {phases} {worst}={others[worst] / FEMTO:.4f}")
    lines += ["", "# Budgets of the plan, section 5.3.", ""]
    lines += [f"# {line}" for line in extracted.report(checks).split("\n")]
    return "\n".join(lines) + "\n"


def read_table(path=TABLE):
    """The macro's top-level wiring by net, from the generated table."""
    text = extracted.generated_text(path, GENERATOR, "macro wiring table")
    top, section = {}, None
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] in ("net", "coupling"):
            section = words[0]
            continue
        if section != "net":
            continue
        if len(words) != 4 or words[0] not in WIRED or words[0] in top:
            raise measure.MeasureError(f"{path} line {number} is not a row of the wiring table: {line}")
        try:
            top[words[0]] = float(words[3]) * FEMTO
        except ValueError:
            raise measure.MeasureError(f"{path} line {number} holds a value that is not a number") from None
    missing = [net for net in WIRED if net not in top]
    if missing:
        raise measure.MeasureError(f"{path} has no row for {' '.join(missing)}")
    return top


# ------------------------------------------------------------------ script

def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate the macro's extracted wiring and check its budgets.")
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST)
    parser.add_argument("--leaves", type=Path, default=EXTRACTED, help="folder of the leaves' extractions")
    parser.add_argument("--out", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    netlist = args.netlist.resolve()
    ports, pairs = pairs_of(netlist, CELL)
    missing = [net for net in WIRED if not any(net in pair for pair in pairs)]
    if missing:
        raise measure.MeasureError(f"{netlist} has no wiring on {' '.join(missing)}")
    leaves = leaf_pairs(args.leaves)
    layout = network()
    whole = couplings(pairs, layout)
    macro = couplings(added(pairs, leaves), layout)
    checks = budgets(whole, macro)
    source = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    args.out.write_text(table_text(top_wiring(pairs, leaves), whole, macro, checks, source))
    print(extracted.report(checks))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, ValueError) as failure:
        print(f"macro_wiring: {failure}", file=sys.stderr)
        sys.exit(1)
