"""Reading Liberty cell data: leakage and the internal energy of an input pin."""

import re
from pathlib import Path

import numpy as np

from cisquad.waveform import MeasurementError

_BRACE = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)
_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)
_CELL = re.compile(r'\bcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{')
_UNIT = re.compile(r'^([0-9.]+)\s*([a-zA-Z]+)$')
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class Group:
    """A Liberty group: its type, its arguments, simple attributes, complex attributes and subgroups."""

    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.args and group.args[0] == name))]


def _tokens(text):
    for match in _TOKEN.finditer(text):
        token = match.group(0)
        if token.startswith("/*") or token == "\\\n":
            continue
        yield token[1:-1] if token.startswith('"') else token


def parse(text):
    """Return the top Group of Liberty text; a statement that does not close raises MeasurementError."""
    tokens = list(_tokens(text))
    root = Group("", [])
    stack = [root]
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise MeasurementError("Liberty text ends inside a statement")
        token = tokens[position]
        if expected is not None and token != expected:
            raise MeasurementError(f"Liberty: '{expected}' expected, '{token}' found")
        position += 1
        return token

    while position < len(tokens):
        name = take()
        if name == "}":
            if len(stack) == 1:
                raise MeasurementError("Liberty: '}' with no open group")
            stack.pop()
            continue
        if name == ";":
            continue
        separator = take()
        if separator == ":":
            value = []
            token = take()
            while token != ";":
                value.append(token)
                token = take()
            stack[-1].attributes[name] = " ".join(value)
        elif separator == "(":
            args = []
            while True:
                token = take()
                if token == ")":
                    break
                if token != ",":
                    args.append(token)
            if position < len(tokens) and tokens[position] == "{":
                take("{")
                group = Group(name, args)
                stack[-1].groups.append(group)
                stack.append(group)
            else:
                stack[-1].complex.setdefault(name, []).append(args)
        else:
            raise MeasurementError(f"Liberty: ':' or '(' expected after '{name}', '{separator}' found")
    if len(stack) != 1:
        raise MeasurementError("Liberty text ends inside a group")
    return root


def _unit(text, base):
    match = _UNIT.match(text.strip().strip('"'))
    if not match or not match.group(2).endswith(base) or match.group(2)[:-len(base)] not in _SCALE:
        raise MeasurementError(f"Liberty: unit '{text}' is not in {base}")
    return float(match.group(1)) * _SCALE[match.group(2)[:-len(base)]]


def _number(group, name):
    if name not in group.attributes:
        raise MeasurementError(f"Liberty: {group.kind} {' '.join(group.args)} has no {name}")
    try:
        return float(group.attributes[name])
    except ValueError as error:
        raise MeasurementError(f"Liberty: {name} is not a number") from error


def _numbers(args):
    try:
        return np.array([float(value) for arg in args for value in arg.split(",") if value.strip()])
    except ValueError as error:
        raise MeasurementError(f"Liberty: table entry is not a number: {args}") from error


class Library:
    """Leakage and input energy of the cells in a Liberty file, with its units and voltage."""

    def __init__(self, text, cells=None):
        first_cell = _CELL.search(text)
        header_end = first_cell.start() if first_cell else len(text)
        header = parse(text[:header_end] + "}")
        libraries = header.find("library")
        if len(libraries) != 1:
            raise MeasurementError("Liberty: no library group")
        library = libraries[0]
        self.name = library.args[0] if library.args else ""
        self.voltage_v = _number(library, "nom_voltage")
        self.leakage_w = _unit(library.attributes.get("leakage_power_unit", ""), "W")
        load = library.complex.get("capacitive_load_unit")
        if not load or len(load[0]) != 2:
            raise MeasurementError("Liberty: no capacitive_load_unit")
        self.capacitance_f = _unit(load[0][0] + load[0][1], "f")
        # internal power tables are energies in capacitance unit times voltage unit squared
        self.energy_j = self.capacitance_f * _unit(library.attributes.get("voltage_unit", ""), "V") ** 2
        self.cells = {}
        for match in _CELL.finditer(text):
            name = match.group(1)
            if cells is not None and name not in cells:
                continue
            end = _closing_brace(text, match.end())
            self.cells[name] = parse(text[match.start():end + 1]).groups[0]

    @classmethod
    def read(cls, path, cells=None):
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        return cls(path.read_text(), cells)

    def cell(self, name):
        if name not in self.cells:
            raise MeasurementError(f"Liberty {self.name}: no cell {name}")
        return self.cells[name]

    def leakage_a(self, name):
        """Mean leakage current of a cell over its states, at the library's voltage."""
        return _number(self.cell(name), "cell_leakage_power") * self.leakage_w / self.voltage_v

    def toggle_energy_j(self, name, pin, transition_ns):
        """Internal energy of one rise and one fall of an input pin with the outputs static.

        The pin's own internal_power tables are interpolated at the input transition; the largest
        of several (conditional) groups is taken.
        """
        pins = self.cell(name).find("pin", pin)
        if len(pins) != 1:
            raise MeasurementError(f"Liberty {self.name}: {name} has no pin {pin}")
        energies = []
        for group in pins[0].find("internal_power"):
            if "related_pin" in group.attributes:
                continue
            edges = {}
            for edge in ("rise_power", "fall_power"):
                tables = group.find(edge)
                if len(tables) != 1:
                    raise MeasurementError(f"Liberty {self.name}: {name}/{pin} has no {edge}")
                index = _numbers(tables[0].complex.get("index_1", [[]])[0])
                values = _numbers(tables[0].complex.get("values", [[]])[0])
                if len(index) == 0 or len(index) != len(values) or np.any(np.diff(index) <= 0):
                    raise MeasurementError(f"Liberty {self.name}: {name}/{pin} {edge} is not a 1-D table")
                if not index[0] <= transition_ns <= index[-1]:
                    raise MeasurementError(f"{transition_ns} ns is outside the {name}/{pin} table")
                edges[edge] = float(np.interp(transition_ns, index, values))
            energies.append((edges["rise_power"] + edges["fall_power"]) * self.energy_j)
        if not energies:
            raise MeasurementError(f"Liberty {self.name}: {name}/{pin} has no internal power of its own")
        return max(energies)

    def pin_capacitance_f(self, name, pin):
        pins = self.cell(name).find("pin", pin)
        if len(pins) != 1:
            raise MeasurementError(f"Liberty {self.name}: {name} has no pin {pin}")
        return _number(pins[0], "capacitance") * self.capacitance_f


def _closing_brace(text, start):
    depth = 1
    for match in _BRACE.finditer(text, start):
        token = match.group(0)
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.start()
    raise MeasurementError("Liberty: a cell group does not close")
