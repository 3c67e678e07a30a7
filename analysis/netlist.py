# SPICE netlist reader

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from analysis.spiceio import MeasurementError

UNIT_FILE = Path(__file__).resolve().parent.parent / "benches" / "common" / "bias_unit.sp"
GEOMETRY = ("w", "l", "nf", "as", "ad", "ps", "pd", "m", "mult")
KIT_MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+")
GROUNDS = {"0", "gnd"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "int": int, "floor": math.floor,
             "ceil": math.ceil, "exp": math.exp, "log": math.log, "pow": pow}


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    lines: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    geometry: dict


# Netlist text

def logical_lines(text):
    """Lines with comments taken out and continuations joined, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.sub(r"(\s\$|;).*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError("the netlist begins with a continuation line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_words(line):
    """Words of a line, keeping braced and quoted expressions whole and name=value together."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:[^\s{}'\"]|\{[^}]*\}|'[^']*'|\"[^\"]*\")+", line)


def split_card(words):
    """(positional words, {name: expression}) of an instance or subcircuit card."""
    positional, named = [], {}
    for word in words:
        if word == "params:":
            continue
        name, equals, value = word.partition("=")
        if equals:
            named[name] = value
        elif named:
            raise MeasurementError(f"a node follows the parameters in: {' '.join(words)[:120]}")
        else:
            positional.append(word)
    return positional, named


def parse_netlist(text):
    """Subcircuits by name, and the global parameters, of a SPICE netlist."""
    subcircuits, parameters, stack, control = {}, {}, [], False
    for line in logical_lines(text):
        first = line.split()[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        if control or first == ".endc":
            continue
        if first == ".subckt":
            positional, named = split_card(split_words(line)[1:])
            if not positional:
                raise MeasurementError(f"a .subckt card without a name: {line[:80]}")
            stack.append(Subcircuit(positional[0], positional[1:], named))
        elif first == ".ends":
            if not stack:
                raise MeasurementError("an .ends without its .subckt")
            done = stack.pop()
            subcircuits[done.name] = done
        elif stack:
            stack[-1].lines.append(line)
        elif first == ".param":
            parameters.update(split_card(split_words(line)[1:])[1])
    if stack:
        raise MeasurementError(f"the subcircuit {stack[-1].name} has no .ends")
    return subcircuits, parameters


def read_netlist(path, parents=()):
    """The text of a netlist with its .include files written in, less those of the PDK."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    kit = os.environ.get("PDK_ROOT")
    text = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            text.append(line)
            continue
        other = Path(os.path.expandvars(match[1]))
        other = other if other.is_absolute() else path.parent / other
        if kit and str(other.resolve()).startswith(str(Path(kit).resolve())):
            continue
        if other.resolve() in parents:
            raise MeasurementError(f"{other} includes itself")
        text.append(read_netlist(other, parents + (path.resolve(),)))
    return "\n".join(text)


def evaluate(expression, scope):
    """The value of a SPICE number or expression, with names from scope."""
    text = expression.strip().strip("{}'\"").strip()

    def number(match):
        value = float(match[1] + (match[2] or ""))
        return repr(value * SUFFIXES.get((match[3] or "").lower(), 1.0))

    try:
        value = eval(NUMBER.sub(number, text), {"__builtins__": {}}, FUNCTIONS | scope)
        return float(value)
    except Exception as error:
        raise MeasurementError(f"cannot evaluate the parameter {expression!r}: {error}") from None


def resolve(expressions, scope):
    """Evaluate parameters in order, so a later one may use an earlier one."""
    values = dict(scope)
    for name, expression in expressions.items():
        values[name] = evaluate(expression, values)
    return values


# Flattening

def flatten(subcircuits, parameters, top):
    """The kit MOS devices of the subcircuit top, its nested subcircuits opened.

    Nodes are named as ngspice names them below the instance of top: an
    internal net n of a nested instance x2 is x2.n, and a port of top keeps
    its name.
    """
    if top not in subcircuits:
        raise MeasurementError(f"the netlist has no subcircuit {top}")
    scope = resolve(parameters, {})
    cell = subcircuits[top]
    devices = []
    _expand(subcircuits, cell, {port: port for port in cell.ports}, "", resolve(cell.defaults, scope), devices, [top])
    return devices


def _expand(subcircuits, cell, nodes, prefix, scope, devices, path):
    def node(name):
        if name in GROUNDS:
            return name
        return nodes.get(name, prefix + name)

    # Take the cell's own parameters first
    for line in cell.lines:
        if line.startswith(".param"):
            scope = resolve(split_card(split_words(line)[1:])[1], scope)

    for line in cell.lines:
        if not line.startswith("x"):
            continue
        positional, named = split_card(split_words(line))
        instance, connections, model = positional[0], positional[1:-1], positional[-1]
        kit = KIT_MOS.fullmatch(model)
        if kit:
            if len(connections) != 4:
                raise MeasurementError(f"{prefix}{instance}: {len(connections)} nodes on a MOS, 4 expected")
            geometry = instance_geometry(named, scope, prefix + instance)
            devices.append(Device(prefix + instance, model, *map(node, connections), geometry))
        elif model in subcircuits:
            child = subcircuits[model]
            if model in path:
                raise MeasurementError(f"the subcircuit {model} calls itself")
            if len(connections) != len(child.ports):
                raise MeasurementError(f"{prefix}{instance}: {len(connections)} nodes for the {len(child.ports)} ports of {model}")
            inner = {port: node(net) for port, net in zip(child.ports, connections)}
            values = resolve(child.defaults, scope)
            values.update({name: evaluate(text, scope) for name, text in named.items()})
            _expand(subcircuits, child, inner, f"{prefix}{instance}.", values, devices, path + [model])


def instance_geometry(named, scope, instance):
    """The sizes of a kit MOS, whose expressions may use its own w and nf as the kit's netlists do."""
    local, geometry = dict(scope), {}
    for attempt in range(2):
        for name in GEOMETRY:
            if name in named and name not in geometry:
                try:
                    geometry[name] = local[name] = evaluate(named[name], local)
                except MeasurementError:
                    if attempt:
                        raise MeasurementError(f"{instance}: cannot evaluate {name}={named[name]}") from None
    return geometry


# Bench inputs

def bias_unit(path=UNIT_FILE):
    """(amperes at the reference temperature, reference kelvin) of one bias unit, from its parameter file."""
    parameters = parse_netlist(read_netlist(path))[1]
    missing = [name for name in ("unit_amps", "unit_kelvin") if name not in parameters]
    if missing:
        raise MeasurementError(f"{path} does not set {', '.join(missing)}")
    values = resolve(parameters, {})
    amps, kelvin = values["unit_amps"], values["unit_kelvin"]
    if not (math.isfinite(amps) and math.isfinite(kelvin) and amps > 0 and kelvin > 0):
        raise MeasurementError(f"{path}: the bias unit must be a positive current at a positive temperature")
    return amps, kelvin


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value
