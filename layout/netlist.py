"""Devices of the drawn core, flattened from its SPICE subcircuits."""

import re
from pathlib import Path
from typing import NamedTuple

# Kit devices by model name, with the terminals an instance line must give and the ones kept
DEVICES = {
    "npn13g2": ("npn", 4, 3),
    "cap_cmim": ("cmim", 2, 2),
    "rppd": ("rppd", 3, 2),
    "sg13_hv_nmos": ("nmosHV", 4, 3),
    "sg13_hv_pmos": ("pmosHV", 4, 3),
    "sg13_lv_nmos": ("nmos", 4, 3),
    "sg13_lv_pmos": ("pmos", 4, 3),
}
MOS = {"nmosHV", "pmosHV", "nmos", "pmos"}

# Parameter names are read in lower case, apart from these kit spellings
SPELLING = {"nx": "Nx"}

GROUND = "0"


class NetlistError(Exception):
    pass


class Device(NamedTuple):
    kind: str
    params: dict
    nets: tuple


class Card(NamedTuple):
    path: Path
    number: int
    names: list
    params: dict

    def fail(self, message):
        raise NetlistError(f"{self.path}:{self.number}: {message}")


class Subcircuit(NamedTuple):
    card: Card
    ports: list
    defaults: dict
    body: list


def cards(path):
    """Logical lines of a deck, comments dropped and continuations joined."""
    if not path.is_file():
        raise NetlistError(f"{path}: file not found")
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = re.split(r"(?:^|\s)[$;]", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1][1] += " " + text[1:]
        else:
            joined.append([number, text])
    return [card(path, number, text) for number, text in joined]


def card(path, number, text):
    text = re.sub(r"\s*=\s*", "=", text)
    names, params = [], {}
    for token in text.split():
        if token.lower() == "params:":
            continue
        if "=" in token:
            key, _, value = token.partition("=")
            key = SPELLING.get(key.lower(), key.lower())
            if not key or not value or key in params:
                raise NetlistError(f"{path}:{number}: cannot read parameter '{token}'")
            params[key] = value
        elif params:
            raise NetlistError(f"{path}:{number}: '{token}' follows the parameters")
        else:
            names.append(token.lower())
    return Card(path, number, names, params)


def read_deck(path, library):
    """Adds the subcircuits defined in one file to library."""
    current = None
    for line in cards(path):
        keyword = line.names[0] if line.names else ""
        if keyword == ".subckt":
            if current:
                line.fail(f"subcircuit inside {current.card.names[1]} is not supported")
            if len(line.names) < 2:
                line.fail(".subckt without a name")
            name, ports = line.names[1], line.names[2:]
            if name in library:
                other = library[name].card
                line.fail(f"subcircuit {name} is also defined at {other.path}:{other.number}")
            if len(set(ports)) != len(ports):
                line.fail(f"subcircuit {name} repeats a port")
            current = Subcircuit(line, ports, line.params, [])
        elif keyword == ".ends":
            if not current:
                line.fail(".ends without .subckt")
            if len(line.names) > 1 and line.names[1] != current.card.names[1]:
                line.fail(f".ends {line.names[1]} closes {current.card.names[1]}")
            library[current.card.names[1]] = current
            current = None
        elif keyword == ".end" and not current:
            continue
        elif not current:
            line.fail("statement outside a subcircuit")
        elif keyword.startswith("x") and len(line.names) >= 2:
            if any(other.names[0] == keyword for other in current.body):
                line.fail(f"instance {keyword} appears twice in {current.card.names[1]}")
            current.body.append(line)
        else:
            line.fail(f"cannot read '{' '.join(line.names[:2])}', only subcircuit and kit device instances are")
    if current:
        current.card.fail(f"subcircuit {current.card.names[1]} has no .ends")


def value(line, text, scope):
    if not text.startswith("{"):
        return text
    name = text[1:-1].strip().lower() if text.endswith("}") else ""
    name = SPELLING.get(name, name)
    if name not in scope:
        line.fail(f"cannot evaluate '{text}', only a parameter name in braces is")
    return scope[name]


def read_core(folder):
    """Every device under the subcircuit core, by dotted instance path, in netlist order."""
    folder = Path(folder)
    library = {}
    read_deck(folder / "core.sp", library)
    if "core" not in library:
        raise NetlistError(f"{folder / 'core.sp'}: no subcircuit core")

    def lookup(line, model):
        if model not in library:
            path = folder / f"{model}.sp"
            if not path.is_file():
                line.fail(f"{model} is neither a kit device of the core nor a subcircuit found in {path}")
            read_deck(path, library)
            if model not in library:
                line.fail(f"{path} does not define subcircuit {model}")
        return library[model]

    devices = {}

    def flatten(subcircuit, prefix, netmap, scope, stack):
        for line in subcircuit.body:
            instance, nodes, model = line.names[0], line.names[1:-1], line.names[-1]
            path = prefix + instance
            nets = [node if node == GROUND else netmap.get(node, prefix + node) for node in nodes]

            if model in DEVICES:
                kind, count, kept = DEVICES[model]
                if len(nodes) != count:
                    line.fail(f"{model} takes {count} terminals, {instance} gives {len(nodes)}")
                params = {key: value(line, text, scope) for key, text in line.params.items()}
                if kind != "npn" and not {"w", "l"} <= params.keys():
                    line.fail(f"{instance} needs w and l")
                if kind in MOS:
                    params.setdefault("ng", "1")
                devices[path] = Device(kind, params, tuple(nets[:kept]))
                continue

            child = lookup(line, model)
            if len(nodes) != len(child.ports):
                line.fail(f"{model} has {len(child.ports)} ports, {instance} gives {len(nodes)}")
            if model in stack:
                line.fail(f"{model} instantiates itself")
            unknown = line.params.keys() - child.defaults.keys()
            if unknown:
                line.fail(f"{model} has no parameter {', '.join(sorted(unknown))}")
            inner = {key: value(line, text, scope) for key, text in line.params.items()}
            for key, text in child.defaults.items():
                inner.setdefault(key, value(child.card, text, {}))
            flatten(child, path + ".", dict(zip(child.ports, nets)), inner, stack | {model})

    core = library["core"]
    scope = {key: value(core.card, text, {}) for key, text in core.defaults.items()}
    flatten(core, "", {port: port for port in core.ports}, scope, {"core"})
    return devices
