#!/usr/bin/env python3
"""Output-stage devices of astgate_core, found by their nets in a SPICE netlist."""

import argparse
import ast
import dataclasses
import operator
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "netlist" / "astgate_core.spice"
TOP = "astgate_core"
PREFIX = "xdut.xcore"

# role: kit device, its drain and source nets in the core
ROLES = {
    "pch": ("sg13_hv_pmos", ("vddo", "sg")),
    "nch": ("sg13_hv_nmos", ("sg", "vsso")),
    "clamp": ("sg13_hv_nmos", ("sg", "vss")),
}
WIDTH_TOLERANCE = 1e-3

# the kit's MOS are subcircuits, and the PSP instance inside each one carries the channel current
KIT_INSTANCE = {"sg13_hv_pmos": "nsg13_hv_pmos", "sg13_hv_nmos": "nsg13_hv_nmos"}
KIT_DEVICE = re.compile(r"sg13_(lv|hv)_(n|p)mos")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
COMMENT = re.compile(r"(^|\s)(\$(\s|$)|//).*|;.*")
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpfa])?[a-z]*)"
                   r"|(?P<name>[a-z_]\w*)|(?P<symbol>\*\*|[-+*/(),^]))")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"min": min, "max": max, "abs": abs, "sqrt": lambda value: value ** 0.5}


class ProbeError(Exception):
    pass


@dataclasses.dataclass
class Device:
    role: str
    path: str
    model: str
    width: float
    nets: tuple

    def vector(self, prefix=PREFIX):
        return f"@n.{prefix}.{self.path}.{KIT_INSTANCE[self.model]}[ids]"


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    lines: list = dataclasses.field(default_factory=list)


# parameters

class Scope:
    """Parameter texts, each evaluated on first use in the scope where it was written."""

    def __init__(self, parent=None):
        self.parent, self.texts, self.values, self.busy = parent, {}, {}, set()

    def define(self, name, text, where=None):
        self.texts[name] = (text, where or self)
        self.values.pop(name, None)

    def lookup(self, name):
        if name in self.values:
            return self.values[name]
        if name in self.texts:
            if name in self.busy:
                raise ProbeError(f"parameter {name} refers to itself")
            text, where = self.texts[name]
            self.busy.add(name)
            try:
                self.values[name] = evaluate(text, where)
            finally:
                self.busy.discard(name)
            return self.values[name]
        if self.parent:
            return self.parent.lookup(name)
        raise ProbeError(f"parameter {name} is not defined")


def number(word):
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    return float(match[1]) * SCALE.get(match[2], 1.0)


def evaluate(text, scope):
    text = text.strip()
    if len(text) > 1 and text[0] in "{'" and text[-1] in "}'":
        text = text[1:-1].strip()
    plain = number(text)
    if plain is not None:
        return plain

    # numbers and parameters become Python literals, and only arithmetic is let through
    pieces, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if not text[position:].strip():
                break
            raise ProbeError(f"can't read the expression {text!r}")
        position = match.end()
        if match["number"]:
            pieces.append(repr(number(match["number"])))
        elif match["name"]:
            name = match["name"]
            pieces.append(name if name in FUNCTIONS else repr(scope.lookup(name)))
        else:
            pieces.append("**" if match["symbol"] == "^" else match["symbol"])
    try:
        return float(_arithmetic(ast.parse(" ".join(pieces), mode="eval").body))
    except (SyntaxError, TypeError, ZeroDivisionError, OverflowError) as error:
        raise ProbeError(f"can't evaluate {text!r}: {error}") from None


def _arithmetic(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_arithmetic(node.left), _arithmetic(node.right))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_arithmetic(node.operand))
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
            and not node.keywords):
        return FUNCTIONS[node.func.id](*map(_arithmetic, node.args))
    raise TypeError("only arithmetic is allowed")


# netlist text

def logical_lines(text, source="netlist", parents=()):
    """Lines in lower case with comments taken out and continuations joined; .include files read in."""
    kept = []
    for line in text.splitlines():
        line = COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not kept:
                raise ProbeError(f"{source}: a continuation line opens the file")
            kept[-1] += " " + line[1:].strip()
        else:
            kept.append(line)

    lines, control = [], False
    for line in kept:
        first = line.split()[0].lower()
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control:
            continue
        elif first == ".end":
            break
        elif re.match(r"\.inc(lude)?$", first):
            lines += _included(line, source, parents)
        else:
            lines.append(line.lower())
    if control:
        raise ProbeError(f"{source}: .control has no .endc")
    return lines


def _included(line, source, parents):
    words = line.split(None, 1)
    if len(words) < 2:
        raise ProbeError(f"{source}: {line!r} names no file")
    name = os.path.expandvars(words[1].strip().strip("'\""))

    # the kit's models define the MOS wrappers, which stay devices here
    if "/libs.tech/" in name:
        return []
    base = Path(source).parent if Path(source).is_file() else Path.cwd()
    path = Path(name) if Path(name).is_absolute() else base / name
    if not path.exists():
        path = Path(name)
    if path.resolve() in parents:
        raise ProbeError(f"{source}: {path} includes itself")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ProbeError(f"{source}: can't read the included {path}: {error.strerror}") from None
    return logical_lines(text, str(path), (*parents, path.resolve()))


def words_of(line):
    """Split a line into words, keeping {...} and '...' whole and joining name = value."""
    line = re.sub(r"\s*=\s*", "=", line)
    words = re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{}']+)+", line)
    return [word for word in words if word not in ("params:", "/")]


def split_values(words):
    plain = [word for word in words if "=" not in word]
    values = dict(word.split("=", 1) for word in words if "=" in word)
    return plain, values


def read_netlist(text, source="netlist"):
    subcircuits, globals_, top_params, inside = {}, {"0", "gnd"}, [], None
    for line in logical_lines(text, source):
        words = words_of(line)
        first = words[0]
        if first == ".subckt":
            if inside:
                raise ProbeError(f"{source}: .subckt {words[1] if len(words) > 1 else ''} is nested "
                                 f"in {inside.name}, which is not read")
            if len(words) < 2:
                raise ProbeError(f"{source}: .subckt without a name")
            ports, defaults = split_values(words[2:])
            inside = Subcircuit(words[1], ports, defaults)
        elif first == ".ends":
            if not inside:
                raise ProbeError(f"{source}: .ends outside a .subckt")
            # ngspice keeps the first definition of a subcircuit
            subcircuits.setdefault(inside.name, inside)
            inside = None
        elif first == ".global":
            globals_.update(words[1:])
        elif inside:
            inside.lines.append(words)
        elif first == ".param":
            top_params.append(words[1:])
    if inside:
        raise ProbeError(f"{source}: .subckt {inside.name} has no .ends")
    return subcircuits, globals_, top_params


# flattening

def output_devices(text, source="netlist", top=TOP):
    """Every kit hv MOS under the top subcircuit whose drain and source are a role's nets, by role."""
    subcircuits, globals_, top_params = read_netlist(text, source)
    if top not in subcircuits:
        raise ProbeError(f"{source} holds no .subckt {top}")
    core = subcircuits[top]
    absent = sorted({net for _, nets in ROLES.values() for net in nets} - set(core.ports))
    if absent:
        raise ProbeError(f"{source}: .subckt {top} has no port {', '.join(absent)}")

    scope = Scope()
    for words in top_params:
        for name, value in split_values(words)[1].items():
            scope.define(name, value)
    core_scope = Scope(scope)
    for name, value in core.defaults.items():
        core_scope.define(name, value)

    found = {role: [] for role in ROLES}
    for path, model, nodes, width in _walk(subcircuits, globals_, core, {port: port for port in core.ports},
                                           core_scope, (), 1.0, (top,)):
        drain, source_net = (_net(node) for node in (nodes[0], nodes[2]))
        for role, (kind, pair) in ROLES.items():
            if model == kind and sorted((drain, source_net)) == sorted(pair):
                found[role].append(Device(role, path, model, width, (drain, source_net)))
    return found


def _net(node):
    # an rc extraction splits a net into pieces named NET__*, which are still that net
    return node.split("__", 1)[0]


def _walk(subcircuits, globals_, part, nets, scope, path, multiplier, above):
    for words in part.lines:
        name = words[0]
        if name.startswith("."):
            if name == ".param":
                for key, value in split_values(words[1:])[1].items():
                    scope.define(key, value)
            continue
        if not name.startswith("x"):
            continue
        plain, values = split_values(words[1:])
        if not plain:
            raise ProbeError(f"{' '.join(above)}: {name} names no subcircuit")
        model, nodes = plain[-1], [_mapped(node, nets, globals_, path) for node in plain[:-1]]
        here = ".".join((*path, name))
        if not re.fullmatch(r"[\w.]+", here):
            raise ProbeError(f"{' '.join(above)}: instance {name} has a name that ngspice vectors can't hold")

        if model in KIT_INSTANCE:
            if len(nodes) != 4:
                raise ProbeError(f"{' '.join(above)}: {name} has {len(nodes)} nodes, {model} takes 4")
            if "w" not in values:
                raise ProbeError(f"{' '.join(above)}: {name} ({model}) has no w")
            width = evaluate(values["w"], scope)
            count = evaluate(values.get("m", "1"), scope)
            yield here, model, nodes, width * count * multiplier
        elif KIT_DEVICE.fullmatch(model):
            continue
        elif model in subcircuits:
            if model in above:
                raise ProbeError(f"{' '.join(above)}: {model} holds itself")
            child = subcircuits[model]
            if len(nodes) != len(child.ports):
                raise ProbeError(f"{' '.join(above)}: {name} gives {len(nodes)} nodes to {model}, "
                                 f"which has {len(child.ports)} ports")
            inner = Scope(scope_root(scope))
            for key, value in child.defaults.items():
                inner.define(key, value)
            for key, value in values.items():
                if key != "m":
                    inner.define(key, value, scope)
            count = evaluate(values.get("m", "1"), scope)
            yield from _walk(subcircuits, globals_, child, dict(zip(child.ports, nodes)), inner,
                             (*path, name), multiplier * count, (*above, model))


def scope_root(scope):
    while scope.parent:
        scope = scope.parent
    return scope


def _mapped(node, nets, globals_, path):
    if node in nets:
        return nets[node]
    if node in globals_:
        return node
    return ".".join((*path, node))


# checks

def label(role):
    model, pair = ROLES[role]
    return f"{role} ({model} between {pair[0].upper()} and {pair[1].upper()})"


def schematic_widths(schematic=None):
    """Total width of each role in the core's schematic netlist, which the extracted core must match."""
    path = Path(schematic or SCHEMATIC)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ProbeError(f"can't read the schematic {path}: {error.strerror}; run make netlist") from None
    found = output_devices(text, str(path))
    widths = {role: sum(device.width for device in devices) for role, devices in found.items()}
    absent = [label(role) for role, width in widths.items() if width <= 0]
    if absent:
        raise ProbeError(f"the schematic {path} has no device of {', '.join(absent)} in {TOP}")
    return widths


def find(text, source="netlist", schematic=None, top=TOP):
    """The output-stage devices by role under the top subcircuit (the core, or the macro that holds
    it), after checking that every role is there at the core schematic's width."""
    expected = schematic_widths(schematic)
    found = output_devices(text, source, top)
    for role, devices in found.items():
        if not devices:
            raise ProbeError(f"{source}: no device of {label(role)} in {top}")
        total = sum(device.width for device in devices)
        if abs(total - expected[role]) > WIDTH_TOLERANCE * expected[role]:
            raise ProbeError(f"{source}: {label(role)} is {total * 1e6:.6g} um wide in {len(devices)} devices, "
                             f"the schematic's is {expected[role] * 1e6:.6g} um")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="List the output-stage devices of astgate_core in a netlist.")
    parser.add_argument("netlist", help="SPICE netlist holding .subckt astgate_core")
    parser.add_argument("--schematic", default=str(SCHEMATIC),
                        help="the core's schematic netlist that gives each role's width (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text(errors="replace")
        found = find(text, args.netlist, args.schematic)
    except OSError as error:
        print(f"probes: can't read {args.netlist}: {error.strerror}", file=sys.stderr)
        return 2
    except ProbeError as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1
    for role, devices in found.items():
        total = sum(device.width for device in devices)
        print(f"{role}: {len(devices)} devices, {total * 1e6:.6g} um")
        for device in devices:
            print(f"  {device.vector()}  {device.width * 1e6:.6g} um, {' to '.join(device.nets)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
