"""Reading Liberty cell data with the liberty-parser package: leakage and the internal energy of an input pin."""

import re
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParser, LibertyParserError
from liberty.types import EscapedString

from cisquad.waveform import MeasurementError

_UNIT = re.compile(r'^([0-9.]+)\s*([a-zA-Z]+)$')
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _text(value):
    """An attribute value or group argument as plain text, without its quotes."""
    return value.value if isinstance(value, EscapedString) else str(value)


def parse(text, cells=None):
    """The library group of Liberty text, keeping only the named cells if given; garbled text raises
    MeasurementError."""
    parser = LibertyParser()
    if cells is not None:
        parser.set_cell_name_filter(lambda name: _text(name) in cells)
    try:
        library = parser.parse_liberty(text)
    except LibertyParserError as error:
        raise MeasurementError(f"Liberty: {error}") from error
    if library.group_name != "library":
        raise MeasurementError(f"Liberty: no library group, '{library.group_name}' found")
    return library


def _name(group):
    return " ".join([group.group_name] + [_text(arg) for arg in group.args])


def _one(group, kind, name=None):
    """The one subgroup of a kind (and first argument)."""
    groups = group.get_groups(kind, name)
    if len(groups) != 1:
        label = kind if name is None else f"{kind} {name}"
        raise MeasurementError(f"Liberty: {_name(group)} has {len(groups)} {label} groups, one expected")
    return groups[0]


def _attribute(group, name):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise MeasurementError(f"Liberty: {_name(group)} has {len(values)} {name}, one expected")
    return values[0]


def _number(group, name):
    try:
        return float(_text(_attribute(group, name)))
    except ValueError as error:
        raise MeasurementError(f"Liberty: {name} of {_name(group)} is not a number") from error


def _numbers(group, name):
    """A table's complex attribute, its quoted rows of comma-separated numbers, as one flat array."""
    args = _attribute(group, name)
    if not isinstance(args, list):
        raise MeasurementError(f"Liberty: {name} of {_name(group)} is not a table")
    try:
        return np.array([float(value) for arg in args for value in _text(arg).split(",") if value.strip()])
    except ValueError as error:
        raise MeasurementError(f"Liberty: {name} of {_name(group)} holds an entry that is not a number") \
            from error


def _unit(value, base):
    text = "".join(_text(part) for part in value) if isinstance(value, list) else _text(value)
    match = _UNIT.match(text.strip())
    if not match or not match.group(2).endswith(base) or match.group(2)[:-len(base)] not in _SCALE:
        raise MeasurementError(f"Liberty: unit '{text}' is not in {base}")
    try:
        return float(match.group(1)) * _SCALE[match.group(2)[:-len(base)]]
    except ValueError as error:
        raise MeasurementError(f"Liberty: unit '{text}' is not a number") from error


class Library:
    """Leakage and input energy of the cells in a Liberty file, with its units and voltage."""

    def __init__(self, text, cells=None):
        library = parse(text, cells)
        self.name = _text(library.args[0]) if library.args else ""
        self.voltage_v = _number(library, "nom_voltage")
        self.leakage_w = _unit(_attribute(library, "leakage_power_unit"), "W")
        self.capacitance_f = _unit(_attribute(library, "capacitive_load_unit"), "f")
        # internal power tables are energies in capacitance unit times voltage unit squared
        self.energy_j = self.capacitance_f * _unit(_attribute(library, "voltage_unit"), "V") ** 2
        self.library = library

    @classmethod
    def read(cls, path, cells=None):
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        return cls(path.read_text(), cells)

    def cell(self, name):
        return _one(self.library, "cell", name)

    def _pin(self, name, pin):
        return _one(self.cell(name), "pin", pin)

    def leakage_a(self, name):
        """Mean leakage current of a cell over its states, at the library's voltage."""
        return _number(self.cell(name), "cell_leakage_power") * self.leakage_w / self.voltage_v

    def toggle_energy_j(self, name, pin, transition_ns):
        """Internal energy of one rise and one fall of an input pin with the outputs static.

        The pin's own internal_power tables are interpolated at the input transition; the largest
        of several (conditional) groups is taken.
        """
        energies = []
        for group in self._pin(name, pin).get_groups("internal_power"):
            if "related_pin" in group:
                continue
            edges = {}
            for edge in ("rise_power", "fall_power"):
                table = _one(group, edge)
                index = _numbers(table, "index_1")
                values = _numbers(table, "values")
                if ("index_2" in table or len(index) == 0 or len(index) != len(values)
                        or np.any(np.diff(index) <= 0)):
                    raise MeasurementError(f"Liberty {self.name}: {name}/{pin} {edge} is not a 1-D table")
                if not index[0] <= transition_ns <= index[-1]:
                    raise MeasurementError(f"{transition_ns} ns is outside the {name}/{pin} table")
                edges[edge] = float(np.interp(transition_ns, index, values))
            energies.append((edges["rise_power"] + edges["fall_power"]) * self.energy_j)
        if not energies:
            raise MeasurementError(f"Liberty {self.name}: {name}/{pin} has no internal power of its own")
        return max(energies)

    def pin_capacitance_f(self, name, pin):
        return _number(self._pin(name, pin), "capacitance") * self.capacitance_f
