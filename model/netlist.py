import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    parameters: dict
    line: str

    @property
    def kind(self):
        return self.name[0].lower()

    def number(self, key):
        try:
            return float(self.parameters[key])
        except KeyError:
            raise NetlistError(f"{self.name} has no {key}") from None
        except ValueError:
            raise NetlistError(f"{self.name}: {key}={self.parameters[key]} is not a plain number") from None

    @property
    def area_um2(self):
        return self.number("w") * self.number("l") * float(self.parameters.get("m", self.parameters.get("mult", 1)))


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def instances_of(self, model):
        return [element for element in self.elements if element.model == model]

    def on_net(self, net):
        return [element for element in self.elements if net in element.nodes]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation without a line before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_element(line):
    tokens = line.lower().replace(" = ", "=").split()
    name = tokens[0]
    positional = [token for token in tokens[1:] if "=" not in token]
    parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    if name[0] == "x":
        if len(positional) < 2:
            raise NetlistError(f"instance without nodes: {line!r}")
        return Element(name, positional[:-1], positional[-1], parameters, line)
    if name[0] in "rcl":
        if len(positional) < 3:
            raise NetlistError(f"element without a value: {line!r}")
        return Element(name, positional[:2], "", dict(parameters, value=positional[2]), line)
    if len(positional) < 2:
        raise NetlistError(f"element without nodes: {line!r}")
    return Element(name, positional, "", parameters, line)


def read_subcircuits(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            tokens = [token for token in lower.split() if "=" not in token]
            current = Subcircuit(tokens[1], tokens[2:])
            subcircuits[current.name] = current
        elif lower.startswith(".ends"):
            current = None
        elif current is not None and not lower.startswith("."):
            current.elements.append(parse_element(line))
    return subcircuits


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist is missing: {path}")
    return read_subcircuits(path.read_text())


def subcircuit(subcircuits, name):
    if name not in subcircuits:
        raise NetlistError(f"{name} is not defined in the netlist")
    return subcircuits[name]


def port_net(cell, instance, port):
    """Net that an instance of cell ties to the named port of cell."""
    if len(instance.nodes) != len(cell.ports):
        raise NetlistError(f"{instance.name} has {len(instance.nodes)} nodes, {cell.name} has {len(cell.ports)} ports")
    return instance.nodes[cell.ports.index(port)]


def feedback_elements(subcircuits):
    """Rd, Cfd and whatever else the differentiator puts on A2's summing node, with that node's name."""
    differentiator = subcircuit(subcircuits, "differentiator")
    amplifier = subcircuit(subcircuits, "a2_opamp")
    amplifiers = differentiator.instances_of("a2_opamp")
    if len(amplifiers) != 1:
        raise NetlistError(f"the differentiator holds {len(amplifiers)} a2_opamp instances, one expected")
    summing = port_net(amplifier, amplifiers[0], "inn")
    output = port_net(amplifier, amplifiers[0], "out")
    elements = [element for element in differentiator.on_net(summing) if element.model not in ("a2_opamp", "cd_bank")]
    resistors = [element for element in elements if "res_" in element.model or element.kind == "r"]
    if not any(set(element.nodes[:2]) == {summing, output} for element in resistors):
        raise NetlistError("no resistor between A2's summing node and its output")
    return summing, output, elements


def bank_units(subcircuits, mim_model="sky130_fd_pr__cap_mim_m3_1"):
    """The cd_bank's capacitors: the fixed part, and each bit's units keyed by the bit's number."""
    bank = subcircuit(subcircuits, "cd_bank")
    top, bottom = "top", "bot"
    if top not in bank.ports or bottom not in bank.ports:
        raise NetlistError("cd_bank has no top and bot ports")
    fixed = []
    switched = {}
    for element in bank.instances_of(mim_model):
        if top not in element.nodes[:2]:
            raise NetlistError(f"{element.name} in cd_bank does not reach top")
        other = element.nodes[1] if element.nodes[0] == top else element.nodes[0]
        if other == bottom:
            fixed.append(element)
        else:
            switched.setdefault(other, []).append(element)

    bits = {}
    for net, units in switched.items():
        bit = _controlling_bit(bank, net)
        if bit in bits:
            raise NetlistError(f"bit {bit} of cd_bank switches more than one net")
        bits[bit] = units
    return fixed, dict(sorted(bits.items()))


def _controlling_bit(bank, net, depth=4):
    # walk from a switched net through the gates that drive it back to a code pin
    code_pins = {port: int(port[1:]) for port in bank.ports if re.fullmatch(r"d\d", port)}
    frontier = {net}
    seen = set()
    for _ in range(depth):
        gates = set()
        for node in frontier:
            for element in bank.on_net(node):
                if element.kind == "x" and len(element.nodes) == 4 and node in (element.nodes[0], element.nodes[2]):
                    gates.add(element.nodes[1])
        found = {code_pins[gate] for gate in gates if gate in code_pins}
        if len(found) == 1:
            return found.pop()
        if len(found) > 1:
            raise NetlistError(f"net {net} of cd_bank is driven by more than one code pin")
        seen |= frontier
        frontier = gates - seen - {"vdd", "vss"}
    raise NetlistError(f"no code pin drives net {net} of cd_bank")


def input_devices(cell, inputs):
    """Transistors of a cell whose gates sit on its input nets."""
    devices = [element for element in cell.elements
               if element.kind == "x" and len(element.nodes) == 4 and element.nodes[1] in inputs]
    if {element.nodes[1] for element in devices} != set(inputs):
        raise NetlistError(f"{cell.name}: no transistor has its gate on each of {', '.join(inputs)}")
    return devices
