"""A copy of one cell of a netlist with the gate of one of its devices taken off its net, so that a
testbench can open a loop that is closed inside the cell, extracted or schematic."""

TWO_TERMINALS = "rcldvi"


def joined(text):
    """The netlist's lines with continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.split("$")[0].rstrip())
    return lines


def subcircuits(text):
    """Each .subckt of the netlist by name, as its ports and its body's lines."""
    cells, name = {}, None
    for line in joined(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if name is not None:
                raise ValueError(f".subckt {words[1]} inside .subckt {name}")
            if any("=" in word for word in words[2:]):
                raise ValueError(f".subckt {words[1]} has parameters")
            name = words[1]
            cells[name] = (words[2:], [])
        elif first == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(line)
    if name is not None:
        raise ValueError(f".subckt {name} has no .ends")
    return cells


def flat(cells, name, prefix="", nets=None):
    """The devices of a cell with its children's instances drawn in, as Magic names them: an inner
    net of instance xret is xret_NET, and a device's name carries its instance path."""
    ports, body = cells[name]
    nets = {port: port for port in ports} if nets is None else nets
    devices = []
    for line in body:
        words = line.split()
        if words[0].startswith("."):
            raise ValueError(f"{words[0]} line inside .subckt {name}")
        nodes = [word for word in words[1:] if "=" not in word]
        child = nodes[-1] if words[0][0].lower() == "x" else None
        def net(node):
            return nets.get(node) or (node if node in ("0", "gnd") else prefix + node)
        if child in cells:
            child_ports = cells[child][0]
            if len(nodes) - 1 != len(child_ports):
                raise ValueError(f"{words[0]} gives {len(nodes) - 1} nodes to {child}, which has {len(child_ports)}")
            inner = {port: net(node) for port, node in zip(child_ports, nodes[:-1])}
            devices += flat(cells, child, f"{prefix}{words[0]}_", inner)
            continue
        letter = words[0][0].lower()
        if child:
            count = len(nodes) - 1
        elif letter in TWO_TERMINALS:
            count = 2
        else:
            raise ValueError(f"{words[0]}: no device of that letter is read here")
        renamed = [words[0][0] + prefix + words[0][1:]]
        renamed += [net(word) for word in words[1:1 + count]] + words[1 + count:]
        devices.append(" ".join(renamed))
    return devices


def opened(text, cell, model, gate, channel, ports):
    """A flat copy of CELL named CELL_open whose devices of MODEL with their gate on GATE and their
    channel between the two nets of CHANNEL have that gate on a new net. PORTS names the two ports
    added after the cell's own: the gate's former net, then the new one."""
    cells = subcircuits(text)
    if cell not in cells:
        raise ValueError(f"no .subckt {cell} in the netlist")
    lines = flat(cells, cell)
    if any(ports[1] in line.split() for line in lines):
        raise ValueError(f"{ports[1]} is a net of {cell} already")
    moved, devices = 0, []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0].lower() == "x" and words[5] == model \
                and words[2] == gate and {words[1], words[3]} == set(channel):
            words[2] = ports[1]
            moved += 1
        devices.append(" ".join(words))
    if not moved:
        raise ValueError(f"no {model} in {cell} with its gate on {gate} and its channel between {' and '.join(channel)}")
    own = cells[cell][0]
    if any(port in own for port in ports):
        raise ValueError(f"{cell} already has a port named {' or '.join(ports)}")
    return "\n".join([f".subckt {cell}_open {' '.join(own + list(ports))}", *devices, f".ends {cell}_open", ""]), moved
