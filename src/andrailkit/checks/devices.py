"""The devices of the block's xschem netlist, held against the device table."""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from andrailkit.sizing.kit import SizingError
from andrailkit.sizing.tables import SIZES_FILE, read_sizes

TOP = "psr_enhancer"

# kit models and the nodes of each
KIT_NODES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
             "cap_cmim": 2, "rppd": 3}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.I)

# control lines that hold no device
SKIPPED = {".global", ".include", ".inc", ".lib", ".endl", ".param", ".option",
           ".options", ".temp", ".model", ".func", ".csparam", ".save"}

TOLERANCE = 1e-6


class NetlistError(ValueError):
    """A netlist that cannot be read."""


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    parameters: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    line: int
    instances: list = field(default_factory=list)
    elements: list = field(default_factory=list)


@dataclass(frozen=True)
class Occurrence:
    """One kit device of the flattened netlist; w and l in um, w the total width."""
    name: str
    model: str
    w: float
    l: float
    ng: int
    m: float
    path: str
    line: int


def number(text, where):
    """A SPICE number such as 2u, 0.5e-6 or 1.5meg."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the number {text!r}")
    value, scale = match.groups()
    return float(value) * SCALES.get((scale or "").lower(), 1.0)


def _lines(path):
    """Logical lines with their first line number: comments dropped, continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    text = path.read_text()
    if not text.strip():
        raise NetlistError(f"netlist {path} is empty")
    lines = []
    for index, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{index}: continuation without a line before it")
            lines[-1][1].append(line[1:].strip())
            continue
        lines.append((index, [line]))
    return [(index, " ".join(parts).split()) for index, parts in lines]


def _instance(tokens, source, index):
    where = f"{source}:{index}"
    split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    head, tail = tokens[:split], tokens[split:]
    if len(head) < 3 or len(head[0]) < 2:
        raise NetlistError(f"{where}: an instance needs a name, nodes and a subcircuit: "
                           f"{' '.join(tokens)!r}")
    parameters = {}
    for token in tail:
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            raise NetlistError(f"{where}: {token!r} is not name=value")
        if key.lower() in parameters:
            raise NetlistError(f"{where}: {key} is given twice")
        parameters[key.lower()] = value
    return Instance(head[0], tuple(head[1:-1]), head[-1], parameters, index)


def read_netlist(path):
    """The subcircuit definitions of a netlist, by lower-case name."""
    subcircuits = {}
    current = None
    control = False
    for index, tokens in _lines(path):
        where = f"{path}:{index}"
        word = tokens[0].lower()

        # control blocks
        if control:
            control = word != ".endc"
            continue
        if word == ".control":
            control = True
            continue

        # definitions
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            name = tokens[1]
            if name.lower() in subcircuits:
                raise NetlistError(f"{where}: .subckt {name} is defined twice")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token)
            current = Subcircuit(name, tuple(ports), index)
            continue
        if word == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1].lower() != current.name.lower():
                raise NetlistError(f"{where}: .ends {tokens[1]} closes .subckt {current.name}")
            subcircuits[current.name.lower()] = current
            current = None
            continue
        if word == ".end":
            break
        if word.startswith("."):
            if word not in SKIPPED:
                raise NetlistError(f"{where}: unknown control line {tokens[0]}")
            continue

        # instances and other elements
        if not word[0].isalpha():
            raise NetlistError(f"{where}: cannot read {' '.join(tokens)!r}")
        if word[0] == "x":
            instance = _instance(tokens, path, index)
            if current is not None:
                current.instances.append(instance)
        elif current is not None:
            current.elements.append((tokens[0], index))

    if current is not None:
        raise NetlistError(f"{path}:{current.line}: .subckt {current.name} has no .ends")
    return subcircuits


def _walk(subcircuits, top, source):
    """Every instance under top as (hierarchical path, instance); kit devices are never entered."""
    stack = []

    def visit(subcircuit, prefix):
        stack.append(subcircuit.name.lower())
        for instance in subcircuit.instances:
            place = f"{prefix}/{instance.name}"
            yield place, instance
            cell = instance.cell.lower()
            if cell in KIT_NODES or cell not in subcircuits:
                continue
            inner = subcircuits[cell]
            if cell in stack:
                raise NetlistError(f"{source}:{instance.line}: {inner.name} holds itself")
            if len(instance.nodes) != len(inner.ports):
                raise NetlistError(f"{source}:{instance.line}: {instance.name} has "
                                   f"{len(instance.nodes)} nodes, {inner.name} "
                                   f"{len(inner.ports)} ports")
            yield from visit(inner, place)
        stack.pop()

    subcircuit = subcircuits.get(top.lower())
    if subcircuit is None:
        raise NetlistError(f"netlist {source} holds no .subckt {top}")
    yield from visit(subcircuit, subcircuit.name)


def _device(instance, place, source):
    model = instance.cell.lower()
    where = f"{source}:{instance.line}"
    if len(instance.nodes) != KIT_NODES[model]:
        raise NetlistError(f"{where}: {model} {instance.name} has {len(instance.nodes)} nodes, "
                           f"not {KIT_NODES[model]}")
    values = {}
    for key, default in (("w", None), ("l", None), ("ng", "1"), ("m", "1")):
        text = instance.parameters.get(key, default)
        if text is None:
            raise NetlistError(f"{where}: {instance.name} has no {key}")
        values[key] = number(text, where)
    ng = int(values["ng"])
    if ng != values["ng"] or ng < 1:
        raise NetlistError(f"{where}: ng of {instance.name} is not a whole number of at least 1")
    return Occurrence(instance.name[1:], model, values["w"] * 1e6, values["l"] * 1e6, ng,
                      values["m"], place, instance.line)


def flatten(subcircuits, top=TOP, source="netlist"):
    """Every kit device under top, once per occurrence."""
    return [_device(instance, place, source) for place, instance in _walk(subcircuits, top, source)
            if instance.cell.lower() in KIT_NODES]


def hierarchy_differences(subcircuits, top=TOP, source="netlist"):
    """Instances under top that are neither kit devices nor plain instances of own subcircuits."""
    result = []
    entered = set()
    for where, instance in _walk(subcircuits, top, source):
        cell = instance.cell.lower()
        if cell in KIT_NODES:
            continue
        if cell in subcircuits:
            entered.add(cell)

            # ngspice can drop m on a subcircuit instance without a word, so the block
            # repeats instances instead
            if "m" in instance.parameters:
                result.append(f"{where}: m={instance.parameters['m']} on an instance of "
                              f"{instance.cell}; repeat the instance instead")
        else:
            result.append(f"{where}: {instance.cell} is neither a subcircuit of the "
                          f"netlist nor a kit device")
    for name in [top.lower(), *sorted(entered)]:
        for element, line in subcircuits[name].elements:
            result.append(f"{source}:{line}: {element} in {subcircuits[name].name} is not "
                          f"an instance of a kit device or subcircuit")
    return result


def _differs(left, right):
    return abs(left - right) > TOLERANCE * max(abs(left), abs(right))


def differences(subcircuits, table, top=TOP, source="netlist"):
    """Every difference between the netlist's devices under top and the device table."""
    result = hierarchy_differences(subcircuits, top, source)
    wanted = {device.name.upper(): device for device in table}
    found = {}
    for occurrence in flatten(subcircuits, top, source):
        found.setdefault(occurrence.name.upper(), []).append(occurrence)

    # netlist against table
    for key, occurrences in found.items():
        device = wanted.get(key)
        if device is None:
            places = ", ".join(o.path for o in occurrences)
            result.append(f"{occurrences[0].name}: {occurrences[0].model} at {places} is not "
                          f"in the table")
            continue
        if len(occurrences) > 1:
            places = ", ".join(o.path for o in occurrences)
            result.append(f"{device.name}: occurs {len(occurrences)} times, at {places}")
        for occurrence in occurrences:
            where = f"{device.name} at {occurrence.path}"
            if occurrence.model != device.model:
                result.append(f"{where}: model {occurrence.model} in the netlist, "
                              f"{device.model} in the table")
            for label, netlist, sizes, unit in (("W", occurrence.w, device.width, " um"),
                                                ("L", occurrence.l, device.l, " um"),
                                                ("ng", occurrence.ng, device.ng, "")):
                if _differs(netlist, sizes):
                    result.append(f"{where}: {label} = {netlist:g}{unit} in the netlist, "
                                  f"{sizes:g}{unit} in the table")
            if occurrence.m != 1:
                result.append(f"{where}: m = {occurrence.m:g}, not 1")

    # table against netlist
    for key, device in wanted.items():
        if key not in found:
            result.append(f"{device.name}: {device.model} of the table is not in the netlist")
    return result


def compare(netlist_path, sizes_path=SIZES_FILE, top=TOP):
    """The differences between the netlist under top and the device table; empty when equal."""
    subcircuits = read_netlist(netlist_path)
    return differences(subcircuits, read_sizes(sizes_path), top, str(netlist_path))


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def main(arguments=None):
    parser = _Parser(prog="python -m andrailkit.checks.devices",
                     description="Compare the devices of an xschem netlist with the device table.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--sizes", type=Path, default=SIZES_FILE)
    parser.add_argument("--top", default=TOP)
    options = parser.parse_args(arguments)

    try:
        subcircuits = read_netlist(options.netlist)
        table = read_sizes(options.sizes)
        found = differences(subcircuits, table, options.top, str(options.netlist))
    except (NetlistError, SizingError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1

    for difference in found:
        print(difference)
    if found:
        return 1
    print(f"devices: {len(table)} compared, no difference")
    return 0


if __name__ == "__main__":
    sys.exit(main())
