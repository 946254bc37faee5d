"""HBTs of a channel netlist, found by their nets"""

from dataclasses import dataclass

KIT_HBT = "npn13g2"


@dataclass(frozen=True)
class Hbt:
    """One npn13G2, its instance path and its nets in the top subcircuit's terms."""

    path: str
    collector: str
    base: str
    emitter: str

    def probe(self, prefix, quantity):
        """ngspice vector of the kit device inside this instance, such as @q.xdut.x4.qnpn13g2[vbe]."""
        return f"@q.{prefix}.{self.path}.q{KIT_HBT}[{quantity}]"


def _lines(text):
    """Lower-case words of each statement, continuation lines joined and comments dropped."""
    statements = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ValueError("a continuation line opens the netlist")
            statements[-1] += line[1:].split()
        else:
            statements.append(line.split())
    return statements


def subcircuits(text):
    """Subcircuit name to its ports and its instance statements."""
    found = {}
    current = None
    for words in _lines(text):
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            if current in found:
                raise ValueError(f"subcircuit {current} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            current = None
        elif current is not None and words[0].startswith("x"):
            found[current][1].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current} is not closed")
    return found


def hbts(text, top="anotau"):
    """Every npn13G2 under the top subcircuit, however deep, with the top's net names."""
    cells = subcircuits(text)
    if top not in cells:
        raise ValueError(f"no subcircuit {top} in the netlist")
    found = []

    def walk(name, prefix, nets, depth):
        if depth > 20:
            raise ValueError(f"subcircuit {name} instantiates itself")
        for words in cells[name][1]:
            nodes = [word for word in words[1:] if "=" not in word]
            model, pins = nodes[-1], nodes[:-1]
            mapped = [nets.get(pin, prefix + pin) for pin in pins]
            path = prefix + words[0]
            if model == KIT_HBT:
                if len(mapped) < 3:
                    raise ValueError(f"{path} has {len(mapped)} nets, an npn13G2 needs collector, base and emitter")
                found.append(Hbt(path, *mapped[:3]))
            elif model in cells:
                ports = cells[model][0]
                if len(ports) != len(mapped):
                    raise ValueError(f"{path} gives {len(mapped)} nets to {model}, which has {len(ports)} ports")
                walk(model, path + ".", dict(zip(ports, mapped)), depth + 1)

    ports = cells[top][0]
    walk(top, "", {port: port for port in ports}, 0)
    return found


def sinks(devices, collector, emitter="vss"):
    """The HBTs whose collector and emitter sit on these nets; one at least."""
    found = [device for device in devices if device.collector == collector and device.emitter == emitter]
    if not found:
        raise ValueError(f"no npn13G2 with its collector on {collector} and its emitter on {emitter}")
    return found
