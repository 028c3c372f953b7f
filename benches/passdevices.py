"""The pass devices of an output array, found by their connections in a netlist, and their summed current.

A pass device is a thick-oxide pfet with its gate on the array's pass-gate port and its channel between the
array's supply and output ports. The search follows the array's own subcircuits, so it finds the devices in a
schematic netlist (one device a slice, inside each slice) and in a flat extracted one (one device a finger).
"""

import math
import re

PASS_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"
# the kit's subcircuit of that model holds one MOSFET of this name
INNER = "m" + PASS_MODEL
VALUE = re.compile(r"^(@\S+)\s*=\s*(\S+)\s*$")


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    """The netlist's lines with continuations joined and comments dropped, lower case as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation with no line before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def before_parameters(words):
    """The words of a line up to its first parameter; a parameter's value may hold spaces inside quotes."""
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:index]
    return words


def subcircuits(text):
    """Each subcircuit's ports and the instance lines inside it, by name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1] if len(words) > 1 else '?'} begins inside {current}")
            if len(words) < 3:
                raise NetlistError(f"a subcircuit with no name or ports: {line}")
            current = words[1]
            if current in found:
                raise NetlistError(f"subcircuit {current} is defined twice")
            ports = before_parameters(words[2:])
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f".ends outside a subcircuit: {line}")
            current = None
        elif current is not None and words[0].startswith("x"):
            found[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def pass_devices(text, cell, gate="xg", out="out", supply="vdd"):
    """The instance paths inside cell, each a dotted path of instance names, of its pass devices."""
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    ports = cells[cell][0]
    missing = [port for port in (gate, out, supply) if port not in ports]
    if missing:
        raise NetlistError(f"subcircuit {cell} has no port {', '.join(missing)}")
    found = []

    def walk(name, nets, path, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {cell} nests deeper than 20 levels")
        for words in cells[name][1]:
            connections = before_parameters(words[1:])
            if len(connections) < 2:
                raise NetlistError(f"instance {words[0]} in {name} has no connections")
            model, pins = connections[-1], [nets.get(net, None) for net in connections[:-1]]
            here = path + [words[0]]
            if model == PASS_MODEL:
                if len(pins) != 4:
                    raise NetlistError(f"{words[0]} in {name} has {len(pins)} pins, not 4")
                drain, gate_net, source, _ = pins
                if gate_net == gate and {drain, source} == {out, supply}:
                    found.append(".".join(here))
            elif model in cells:
                if len(pins) != len(cells[model][0]):
                    raise NetlistError(f"{words[0]} in {name} gives {model} {len(pins)} of its {len(cells[model][0])} pins")
                walk(model, dict(zip(cells[model][0], pins)), here, depth + 1)

    walk(cell, {port: port for port in ports}, [], 0)
    if not found:
        raise NetlistError(f"subcircuit {cell} has no pfet from {gate} between {supply} and {out}")
    return found


def vectors(paths, prefix):
    """The ngspice vectors of the pass devices' drain currents below the instance path prefix."""
    return [f"@m.{prefix}.{path}.{INNER}[id]" for path in paths]


def total_current(lines, names):
    """The sum of the currents that 'print NAME' gave for each of names, in amperes. Each device conducts from
    the supply to the output, which ngspice gives as a positive id in either orientation of drain and source."""
    values = {}
    for match in filter(None, map(VALUE.match, lines)):
        name = match[1].lower()
        if name not in names:
            continue
        if name in values:
            raise NetlistError(f"{name} was printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise NetlistError(f"{name} is not a number: {match[2]}") from None
        if not math.isfinite(value) or value < -1e-12:
            raise NetlistError(f"{name} = {value}: a pass device that does not conduct from the supply to the output")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise NetlistError(f"{len(missing)} of {len(names)} pass currents were not printed, first {missing[0]}")
    return sum(values.values())
