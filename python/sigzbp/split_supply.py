# ==============================================================================
# split_supply.py        extracted macro with one supply per block
# ==============================================================================

import argparse
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELL = "sigzbp"
SPLIT = "sigzbp_split"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
OUTPUT = ROOT / "build" / "split" / f"{SPLIT}.spice"
GENERATOR = "python/sigzbp/split_supply.py"

SUPPLY = "vdd"
BLOCKS = {"ref": "xref_", "clk": "xclk_", "net": "xnet_", "ota1": "xota1_", "ota2": "xota2_"}
WIRING = "wiring"


class SplitError(Exception):
    pass


def supply_of(block):
    return SUPPLY if block == WIRING else f"{SUPPLY}_{block}"


# ------------------------------------------------------------------ netlist lines

def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def terminals(words):
    """Indices of the node words of one element line."""
    kind = words[0][0].lower()
    if kind == "x":
        named = [index for index, word in enumerate(words) if "=" not in word]
        return list(range(1, named[-1]))
    if kind in "crl":
        return [1, 2]
    if kind == "m":
        return [1, 2, 3, 4]
    raise SplitError(f"no rule for the element {words[0]}")


def block_of(nodes):
    """The block whose inner nets a device touches besides the supply."""
    blocks = {block for node in nodes for block, prefix in BLOCKS.items() if node.startswith(prefix)}
    if len(blocks) == 1:
        return blocks.pop()
    if blocks:
        raise SplitError(f"touches the inner nets of {', '.join(sorted(blocks))}")

    # A dummy with every terminal on the supply has no voltage across it on
    # any one supply, so it stays on the macro's own.
    if all(node == SUPPLY for node in nodes):
        return WIRING
    raise SplitError("touches no inner net of any block")


# ------------------------------------------------------------------ split

def split(text):
    """The flat macro as subcircuit sigzbp_split, and the devices and capacitors of each supply."""
    lines = logical_lines(text)
    heads = [[word.lower() for word in line.split()[:2]] for line in lines]
    starts = [index for index, words in enumerate(heads) if words == [".subckt", CELL]]
    ends = [index for index, words in enumerate(heads) if words[:1] == [".ends"]]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise SplitError(f"no single subcircuit {CELL}")
    start, end = starts[0], ends[-1]

    ports = [port.lower() for port in lines[start].split()[2:]]
    if SUPPLY not in ports:
        raise SplitError(f"{CELL} has no port {SUPPLY}")
    names = {word.lower() for line in lines[start + 1:end] for word in line.split()[1:]}
    taken = sorted(supply_of(block) for block in BLOCKS if supply_of(block) in names | set(ports))
    if taken:
        raise SplitError(f"{CELL} already has nets {', '.join(taken)}")

    counts = {block: Counter() for block in (*BLOCKS, WIRING)}
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] in "*.":
            body.append(line)
            continue
        places = terminals(words)
        nodes = [words[index].lower() for index in places]
        if SUPPLY not in nodes:
            body.append(line)
            continue

        # Parasitics between the supply and top-level nets are the macro's wiring.
        capacitor = words[0][0].lower() == "c"
        try:
            block = block_of(nodes)
        except SplitError as error:
            if not capacitor:
                raise SplitError(f"{words[0]} on {SUPPLY}: {error}") from None
            block = WIRING
        counts[block]["capacitors" if capacitor else "devices"] += 1
        for index in places:
            if words[index].lower() == SUPPLY:
                words[index] = supply_of(block)
        body.append(" ".join(words))

    supplies = [supply_of(block) for block in BLOCKS]
    at = ports.index(SUPPLY) + 1
    header = [f"* {SPLIT}: {CELL} with one supply per block, written by {GENERATOR}",
              f".subckt {SPLIT} {' '.join(ports[:at] + supplies + ports[at:])}"]
    return "\n".join(header + body + [f".ends {SPLIT}", ""]), counts


def main(arguments=None):
    parser = argparse.ArgumentParser(description="split the extracted macro's supply by block")
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    options = parser.parse_args(arguments)
    if not options.netlist.is_file():
        print(f"split_supply: no netlist {options.netlist}; run signoff extract", file=sys.stderr)
        return 1
    try:
        text, counts = split(options.netlist.read_text())
    except SplitError as error:
        print(f"split_supply: {error}", file=sys.stderr)
        return 1

    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(f"{'supply':<10} {'devices':>8} {'capacitors':>11}")
    for block, count in counts.items():
        print(f"{supply_of(block):<10} {count['devices']:>8} {count['capacitors']:>11}")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
