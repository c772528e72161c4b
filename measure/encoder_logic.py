"""Gate-level evaluation of spice/encoder.spice from the kit cells' Boolean functions."""

import os
import re
import sys

LEVELS = 15
BITS = 4
SUPPLIES = ("VDD", "VSS")

# port order of the kit's SPICE subcircuits, output first, supplies last
CELLS = {
    "sg13g2_inv_1": ("Y", "A"),
    "sg13g2_buf_1": ("X", "A"),
    "sg13g2_nand2_1": ("Y", "A", "B"),
    "sg13g2_nand2b_1": ("Y", "A_N", "B"),
    "sg13g2_nand3_1": ("Y", "A", "B", "C"),
    "sg13g2_nand3b_1": ("Y", "A_N", "B", "C"),
    "sg13g2_nand4_1": ("Y", "A", "B", "C", "D"),
    "sg13g2_and2_1": ("X", "A", "B"),
    "sg13g2_or2_1": ("X", "A", "B"),
    "sg13g2_tiehi": ("L_HI",),
    "sg13g2_tielo": ("L_LO",),
    "sg13g2_dfrbpq_1": ("Q", "CLK", "D", "RESET_B"),
}


class LogicError(Exception):
    pass


def _not(a):
    return None if a is None else 1 - a


def _and(*inputs):
    if any(v == 0 for v in inputs):
        return 0
    if any(v is None for v in inputs):
        return None
    return 1


def _or(*inputs):
    if any(v == 1 for v in inputs):
        return 1
    if any(v is None for v in inputs):
        return None
    return 0


# three-valued functions (None is unknown), as in the kit's Verilog models
FUNCTIONS = {
    "sg13g2_inv_1": lambda p: _not(p["A"]),
    "sg13g2_buf_1": lambda p: p["A"],
    "sg13g2_nand2_1": lambda p: _not(_and(p["A"], p["B"])),
    "sg13g2_nand2b_1": lambda p: _not(_and(_not(p["A_N"]), p["B"])),
    "sg13g2_nand3_1": lambda p: _not(_and(p["A"], p["B"], p["C"])),
    "sg13g2_nand3b_1": lambda p: _not(_and(_not(p["A_N"]), p["B"], p["C"])),
    "sg13g2_nand4_1": lambda p: _not(_and(p["A"], p["B"], p["C"], p["D"])),
    "sg13g2_and2_1": lambda p: _and(p["A"], p["B"]),
    "sg13g2_or2_1": lambda p: _or(p["A"], p["B"]),
    "sg13g2_tiehi": lambda p: 1,
    "sg13g2_tielo": lambda p: 0,
}


def read_subckt(text, name):
    """Ports and instances (name, cell, nets) of one subcircuit."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise LogicError("continuation line before any card")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    ports, instances, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            return ports, instances
        elif inside:
            if head[0] != "x":
                raise LogicError(f"not a cell instance: {line}")
            instances.append((words[0], words[-1], words[1:-1]))
    raise LogicError(f"no complete subcircuit {name}")


class Netlist:
    def __init__(self, text, name="encoder"):
        self.ports, instances = read_subckt(text, name)
        self.gates, self.flops, self.drivers = [], [], {}
        for instance, cell, nets in instances:
            if cell not in CELLS:
                raise LogicError(f"{instance}: cell {cell} has no model here")
            pins = CELLS[cell]
            if len(nets) != len(pins) + len(SUPPLIES):
                raise LogicError(f"{instance}: {len(nets)} nets for {cell}")
            if tuple(nets[len(pins):]) != SUPPLIES:
                raise LogicError(f"{instance}: supplies are not VDD VSS")
            connection = dict(zip(pins, nets))
            output = nets[0]
            if output in self.drivers or output in self.ports[:LEVELS + 1]:
                raise LogicError(f"{instance}: net {output} has two drivers")
            self.drivers[output] = instance
            if cell == "sg13g2_dfrbpq_1":
                self.flops.append((instance, connection))
            else:
                self.gates.append((instance, cell, connection))

    def evaluate(self, values):
        """Settle the combinational nets from the given input values."""
        nets = dict(values)
        pending = list(self.gates)
        while pending:
            waiting = []
            for gate in pending:
                instance, cell, connection = gate
                inputs = [connection[pin] for pin in CELLS[cell][1:]]
                if all(net in nets or net not in self.drivers for net in inputs):
                    pins = {pin: nets.get(connection[pin]) for pin in CELLS[cell][1:]}
                    nets[connection[CELLS[cell][0]]] = FUNCTIONS[cell](pins)
                else:
                    waiting.append(gate)
            if len(waiting) == len(pending):
                raise LogicError("combinational loop through " + ", ".join(g[0] for g in waiting))
            pending = waiting
        return nets

    def clock(self, latches, clock_net="CLKB"):
        """Word registered on one rising CLKB edge, latch outputs Q1 to Q15 given in order."""
        if len(latches) != LEVELS:
            raise LogicError(f"{len(latches)} latch outputs, not {LEVELS}")
        nets = self.evaluate({f"Q{k}": latches[k - 1] for k in range(1, LEVELS + 1)})
        word = {}
        for instance, connection in self.flops:
            if connection["CLK"] != clock_net:
                raise LogicError(f"{instance} is clocked by {connection['CLK']}")
            reset = nets.get(connection["RESET_B"])
            data = nets.get(connection["D"])
            word[connection["Q"]] = data if reset == 1 else (0 if reset == 0 else None)
        outputs = [word.get(f"D{b}") for b in range(BITS - 1, -1, -1)]
        if any(bit is None for bit in outputs):
            return None
        value = 0
        for bit in outputs:
            value = value * 2 + bit
        return value


def thermometer(code):
    return [1 if k <= code else 0 for k in range(1, LEVELS + 1)]


def single_bubbles():
    """Every clean code with one latch output inverted: (clean code, pattern)."""
    for code in range(LEVELS + 1):
        for level in range(1, LEVELS + 1):
            pattern = thermometer(code)
            pattern[level - 1] ^= 1
            yield code, pattern


def errors(netlist):
    """Worst distance from the clean code and the failing patterns."""
    failures, worst = [], 0
    cases = [(code, thermometer(code), 0) for code in range(LEVELS + 1)]
    cases += [(code, pattern, 1) for code, pattern in single_bubbles()]
    for code, pattern, allowed in cases:
        word = netlist.clock(pattern)
        if word is None:
            failures.append((code, pattern, None))
            continue
        worst = max(worst, abs(word - code))
        if abs(word - code) > allowed:
            failures.append((code, pattern, word))
    return worst, failures


def kit_port_orders(path):
    """Port order of each listed cell in the kit's SPICE library."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in CELLS:
                found[words[1]] = tuple(words[2:])
    return found


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "spice", "encoder.spice")) as handle:
        netlist = Netlist(handle.read())
    worst, failures = errors(netlist)
    for code, pattern, word in failures:
        print(f"code {code}: {''.join(map(str, pattern))} read {word}", file=sys.stderr)
    print(f"encoder_failures = {len(failures)}")
    print(f"encoder_worst_lsb = {worst}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, LogicError) as error:
        print(f"encoder: {error}", file=sys.stderr)
        sys.exit(1)
