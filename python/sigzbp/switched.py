# ==============================================================================
# switched.py            charge model of a two-phase SC netlist
# ==============================================================================

import re
from dataclasses import dataclass, field

import numpy as np

PHASES = {1: ("p1", "p1d"), 2: ("p2", "p2d")}
GROUNDS = ("vss", "vcm", "vdd", "0")


@dataclass
class Network:
    """The branches of one subcircuit, as the charge model needs them."""

    capacitors: list = field(default_factory=list)  # (top, bottom, kind)
    switches: list = field(default_factory=list)  # (a, b, control)
    amplifiers: list = field(default_factory=list)  # (in+, in-, out+, out-)
    wires: list = field(default_factory=list)  # (node, farads)
    inputs: tuple = ("inp", "inn")
    outputs: tuple = ("outp", "outn")


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", word.lower())
    if not match:
        raise ValueError(f"not a number: {word}")
    return float(match[1]) * SCALES[match[2]]


def subcircuit(text, name):
    """Port names and body lines of subcircuit NAME, comments and continuations resolved."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b(.*?)$(.*?)^\.ends", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    lines = []
    for line in match[2].split("\n"):
        line = re.sub(r"\s\$.*", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and line[0] not in "*.":
            lines.append(line)
    return match[1].split(), lines


def read_branches(text, name, nodes=None, flatten=True):
    """Branches of subcircuit NAME: capacitor cells sigzbp_cap_KIND, gates sigzbp_tg_*, OTAs.

    With NODES the ports are renamed to them. Instances of other subcircuits
    in TEXT are flattened one level. Their inner nodes keep their own names,
    so each such cell may be placed once only.
    """
    ports, lines = subcircuit(text, name)
    if nodes is not None and len(nodes) != len(ports):
        raise ValueError(f"{name} has {len(ports)} ports, its instance {len(nodes)} nodes")
    rename = dict(zip(ports, nodes or ports))
    defined = {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    network = Network()
    placed = set()
    for line in lines:
        words = line.split()
        words[1:-1] = [rename.get(word, word) for word in words[1:-1]]
        cell = words[-1].lower()
        if words[0][0] in "xX" and cell.startswith("sigzbp_cap_"):
            network.capacitors.append((words[1], words[2], cell[len("sigzbp_cap_"):]))
        elif words[0][0] in "xX" and cell.startswith("sigzbp_tg"):
            network.switches.append((words[1], words[2], words[3]))
        elif words[0][0] in "xX" and cell == "sigzbp_ota":
            network.amplifiers.append((words[5], words[6], words[7], words[8]))
        elif words[0][0] in "cC":
            ground = words[2] if words[2] in GROUNDS else words[1]
            node = words[1] if ground == words[2] else words[2]
            network.wires.append((node, spice_number(words[3])))
        elif words[0][0] in "xX" and any(word.startswith("sky130_fd_pr__") for word in words):
            continue
        elif words[0][0] in "xX" and flatten and cell in defined and cell not in placed:
            placed.add(cell)
            inner = read_branches(text, cell, words[1:-1], flatten=False)
            network.capacitors += inner.capacitors
            network.switches += inner.switches
            network.amplifiers += inner.amplifiers
            network.wires += inner.wires
        else:
            raise ValueError(f"line the charge model cannot place: {line}")
    return network


def read_network(text, name="sigzbp_biquad"):
    """The biquad's branches, with its network cell flattened into it."""
    network = read_branches(text, name)
    if not network.amplifiers:
        raise ValueError(f"{name} holds no sigzbp_ota")
    return network


class ChargeModel:
    """Exact charge conservation, phase by phase, with OTAs of finite gain.

    Node voltages are small-signal values about vcm. Each OTA forces
    out+ - out- = gain (in+ - in-) and holds its output common mode at vcm.
    """

    def __init__(self, network, values, gain=1e9, extra_summing=0.0):
        self.network = network
        nodes = {node for top, bottom, _ in network.capacitors for node in (top, bottom)}
        nodes |= {node for a, b, _ in network.switches for node in (a, b)}
        nodes |= {node for amplifier in network.amplifiers for node in amplifier}
        nodes |= {node for node, _ in network.wires}
        self.nodes = sorted(nodes - set(GROUNDS) - set(network.inputs))
        self.index = {node: number for number, node in enumerate(self.nodes)}
        self.gain = gain
        self.elements = []  # (node, node, farads)
        for top, bottom, kind in network.capacitors:
            if kind not in values:
                raise ValueError(f"no value for capacitor kind {kind}")
            self.elements.append((top, bottom, values[kind]))
        for node, farads in network.wires:
            self.elements.append((node, "vss", farads))
        for amplifier in network.amplifiers:
            for node in amplifier[:2]:
                self.elements.append((node, "vss", extra_summing))
        self.maps = {phase: self._phase_map(phase) for phase in PHASES}

    def _fixed(self, node):
        """Voltage per unit of differential input, or None for a node that is solved."""
        if node in GROUNDS:
            return 0.0
        if node == self.network.inputs[0]:
            return 0.5
        if node == self.network.inputs[1]:
            return -0.5
        return None

    def _phase_map(self, phase):
        """x_new = M x_old + v_old u_old + v_new u_new for node voltages x and input u."""
        sources = list(GROUNDS) + list(self.network.inputs)
        parent = {node: node for node in self.nodes + sources}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for a, b, control in self.network.switches:
            if control in PHASES[phase]:
                parent[root(a)] = root(b)

        # groups of joined nodes, and those that a source holds
        fixed = {}
        for node in sources:
            value = self._fixed(node)
            if root(node) in fixed and fixed[root(node)] != value:
                raise ValueError(f"phase {phase} shorts two sources at {node}")
            fixed[root(node)] = value
        unknown = sorted({root(node) for node in self.nodes} - set(fixed))
        column = {group: number for number, group in enumerate(unknown)}
        driven = {root(node) for amplifier in self.network.amplifiers for node in amplifier[2:]}
        if driven & set(fixed):
            raise ValueError(f"phase {phase} ties an OTA output to a source")
        floating = [group for group in unknown if group not in driven]

        size, states = len(unknown), len(self.nodes)
        matrix = np.zeros((size, size))
        from_state = np.zeros((size, states))
        old_input = np.zeros(size)
        new_input = np.zeros(size)

        # charge conservation on each floating group
        for row, group in enumerate(floating):
            for a, b, farads in self.elements:
                for near, far in ((a, b), (b, a)):
                    if near in sources or root(near) != group:
                        continue
                    matrix[row, column[group]] += farads
                    if root(far) in fixed:
                        new_input[row] += farads * fixed[root(far)]
                    else:
                        matrix[row, column[root(far)]] -= farads
                    from_state[row, self.index[near]] += farads
                    if far in sources:
                        old_input[row] -= farads * self._fixed(far)
                    else:
                        from_state[row, self.index[far]] -= farads

        # each OTA: differential gain, output common mode at vcm
        row = len(floating)
        for plus, minus, out_plus, out_minus in self.network.amplifiers:
            matrix[row, column[root(out_plus)]] += 1.0
            matrix[row, column[root(out_minus)]] -= 1.0
            for node, sign in ((plus, -self.gain), (minus, self.gain)):
                if root(node) in fixed:
                    new_input[row] -= sign * fixed[root(node)]
                else:
                    matrix[row, column[root(node)]] += sign
            matrix[row + 1, column[root(out_plus)]] += 1.0
            matrix[row + 1, column[root(out_minus)]] += 1.0
            row += 2
        if row != size:
            raise ValueError(f"phase {phase}: {row} equations for {size} unknown groups")

        inverse = np.linalg.inv(matrix)
        spread = np.zeros((states, size))
        held = np.zeros(states)
        for node in self.nodes:
            if root(node) in fixed:
                held[self.index[node]] = fixed[root(node)]
            else:
                spread[self.index[node], column[root(node)]] = 1.0
        return spread @ inverse @ from_state, spread @ inverse @ old_input, spread @ inverse @ new_input + held

    def response(self, frequency, rate, half_delay=True):
        """Differential gain (outp - outn)/(inp - inn), read at the end of phase 1.

        With half_delay the input is a continuous tone, so phase 2 ends half a
        period after the read. Without it the input is held over the period.
        """
        m1, old1, new1 = self.maps[1]
        m2, old2, new2 = self.maps[2]
        turn = np.exp(2j * np.pi * frequency / rate)
        half = np.exp(1j * np.pi * frequency / rate) if half_delay else 1.0
        period = m1 @ m2
        drive = m1 @ (old2 + new2 * half) + old1 * half + new1 * turn
        states = np.linalg.solve(turn * np.eye(len(self.nodes)) - period, drive)
        plus, minus = (self.index[node] for node in self.network.outputs)
        return complex(states[plus] - states[minus])

    def impulse(self, periods):
        """Differential output at the end of each phase 1 after an input held over period 0."""
        m1, old1, new1 = self.maps[1]
        m2, old2, new2 = self.maps[2]
        plus, minus = (self.index[node] for node in self.network.outputs)
        state = np.zeros(len(self.nodes))
        samples = []
        for number in range(periods):
            now = 1.0 if number == 0 else 0.0
            before = 1.0 if number == 1 else 0.0
            state = m1 @ state + old1 * before + new1 * now
            samples.append(state[plus] - state[minus])
            state = m2 @ state + old2 * now + new2 * now
        return np.array(samples)

    def poles(self):
        """b1 and b0 of the differential denominator: the dominant complex pole pair."""
        period = self.maps[1][0] @ self.maps[2][0]
        pairs = [value for value in np.linalg.eigvals(period) if value.imag > 1e-9]
        if not pairs:
            raise ValueError("the network has no complex pole pair")
        pole = max(pairs, key=abs)
        return float(-2 * pole.real), float(abs(pole) ** 2)
