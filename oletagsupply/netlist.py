# ----------------------------------------------------------------------------
# netlist.py    poly resistor bodies of a flattened SPICE netlist
# ----------------------------------------------------------------------------

import re

POLY = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_(?P<width>\d+p\d+))?$", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Subcircuits of a netlist as name -> (ports, instance lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"subcircuit {current} is not closed")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"stray .ends: {line!r}")
            current = None
        elif current and keyword.startswith("x"):
            found[current][1].append(line)
    if current:
        raise NetlistError(f"subcircuit {current} is not closed")
    return found


def _instance(line):
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return words[0].lower(), [net.lower() for net in nets[:-1]], nets[-1].lower(), parameters


def poly_bodies(text, top):
    """Every res_xhigh_po device under the top-level instances, as (name, node a,
    node b, width um, length um) with flattened node names.

    top lists (instance name, subcircuit, nets) as placed in the deck."""
    cells = subcircuits(text)
    bodies = []

    def walk(path, cell, nets):
        if cell not in cells:
            raise NetlistError(f"subcircuit {cell} is not in the netlist")
        ports, instances = cells[cell]
        if len(ports) != len(nets):
            raise NetlistError(f"{path} connects {len(nets)} nets to {cell}, which has {len(ports)} ports")
        names = dict(zip(ports, nets))

        def net(name):
            return names.get(name, "0" if name in ("0", "gnd") else f"{path}.{name}")

        for line in instances:
            name, connections, model, parameters = _instance(line)
            poly = POLY.fullmatch(model)
            if poly:
                width = poly["width"].replace("p", ".") if poly["width"] else parameters.get("w")
                if width is None or "l" not in parameters:
                    raise NetlistError(f"{path}.{name} has no width or length: {line!r}")
                bodies.append((f"{path}.{name}", net(connections[0]), net(connections[1]),
                               float(width), float(parameters["l"])))
            elif model in cells:
                walk(f"{path}.{name}", model, [net(connection) for connection in connections])

    for name, cell, nets in top:
        walk(name.lower(), cell.lower(), [net.lower() for net in nets])
    return bodies
