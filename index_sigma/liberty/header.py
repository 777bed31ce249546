import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple, Optional

from .grammar import parse_text, read_text
from .tree import Group, LibertyError, as_float, as_string

# base unit and unit sizes
_UNITS = {
    "time_unit": ("s", {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}),
    "voltage_unit": ("V", {"v": 1.0, "mv": 1e-3, "uv": 1e-6}),
    "current_unit": ("A", {"a": 1.0, "ma": 1e-3, "ua": 1e-6, "na": 1e-9, "pa": 1e-12}),
    "leakage_power_unit": ("W", {"w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9,
                                 "pw": 1e-12, "fw": 1e-15}),
    "pulling_resistance_unit": ("ohm", {"ohm": 1.0, "kohm": 1e3, "mohm": 1e6}),
    "capacitive_load_unit": ("F", {"ff": 1e-15, "pf": 1e-12}),
}

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

# optional header attributes
OPTIONAL_NUMBERS = (
    "default_fanout_load", "default_input_pin_cap", "default_output_pin_cap",
    "default_inout_pin_cap", "default_cell_leakage_power", "default_leakage_power_density",
)
OPTIONAL_STRINGS = ("bus_naming_style", "in_place_swap_mode")

_CELL_LINE = re.compile(r"^\s*cell\s*\(")
_UNIT_TEXT = re.compile(r"\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*")


def format_number(value):
    """A float as Liberty text: 10 significant digits, no more than it needs."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{value} can't be written to Liberty")
    text = f"{value:.10g}"
    return "0" if text == "-0" else text


class Unit(NamedTuple):
    """A Liberty unit such as ``1ns``: (value, unit) == (1.0, "ns")."""

    value: float
    unit: str

    def __str__(self):
        return f"{format_number(self.value)}{self.unit}"

    def size(self, kind):
        """This unit in the kind's base unit (seconds, volts, amperes, watts, ohms, farads)."""
        return self.value * _UNITS[kind][1][self.unit.lower()]


@dataclass
class OperatingConditions:
    """An ``operating_conditions`` group: temperature in degC, voltage in V."""

    name: str
    process: float
    temperature: float
    voltage: float

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name or '"' in self.name:
            raise ValueError(f"operating conditions need a name without quotes, not {self.name!r}")
        for attribute in ("process", "temperature", "voltage"):
            value = float(getattr(self, attribute))
            if not math.isfinite(value):
                raise ValueError(f"operating conditions {self.name}: {attribute} is {value}")
            setattr(self, attribute, value)


@dataclass
class Header:
    """What a library's header holds, as read from a shipped library, in its own units."""

    library_name: str
    delay_model: str
    time_unit: Unit
    voltage_unit: Unit
    current_unit: Unit
    leakage_power_unit: Unit
    pulling_resistance_unit: Unit
    capacitive_load_unit: Unit
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    # (name, volts) in file order
    voltage_map: list
    # parsed waveform and its template
    driver_waveform: Optional[Group] = None
    driver_waveform_template: Optional[Group] = None
    technology: Optional[str] = None
    bus_naming_style: Optional[str] = None
    in_place_swap_mode: Optional[str] = None
    default_fanout_load: Optional[float] = None
    default_input_pin_cap: Optional[float] = None
    default_output_pin_cap: Optional[float] = None
    default_inout_pin_cap: Optional[float] = None
    default_cell_leakage_power: Optional[float] = None
    default_leakage_power_density: Optional[float] = None
    # shipped operating conditions
    operating_conditions: list = field(default_factory=list)
    default_operating_conditions: Optional[str] = None
    path: Optional[str] = field(default=None, compare=False)

    @property
    def driver_waveform_name(self):
        """The waveform's ``driver_waveform_name`` (cells name it), or None."""
        if self.driver_waveform is None:
            return None
        attribute = self.driver_waveform.attribute("driver_waveform_name")
        return attribute.string() if attribute else None

    def voltage(self, name):
        for entry, value in self.voltage_map:
            if entry == name:
                return value
        raise KeyError(f"{name} is not in the voltage_map")

    @property
    def ns_per_time_unit(self):
        return self.time_unit.size("time_unit") / 1e-9

    @property
    def pf_per_capacitive_load_unit(self):
        return self.capacitive_load_unit.size("capacitive_load_unit") / 1e-12


# header reading

def header_text(path):
    """The file's text before its first ``cell (`` line, with the library group closed."""
    path = Path(path)
    if not path.is_file():
        # let read_text raise its own error for a missing file or a folder.
        read_text(path)
        raise LibertyError("not a file", path, 0, 0)
    lines = []
    with path.open(encoding="utf-8", errors="replace") as stream:
        for line in stream:
            if _CELL_LINE.match(line):
                lines.append("}\n")
                break
            lines.append(line)
    return "".join(lines)


def read_header(path):
    """The `Header` of a Liberty library.

    Only the text before the first ``cell (`` line is parsed, because the shipped
    sky130_fd_sc_hd files are 12.8 MB and nearly all cells. Raises `LibertyError` naming
    a required field that is missing or malformed.
    """
    text = header_text(path)
    return header_from_tree(parse_text(text, path), path)


def _missing(field_name, group, path):
    return LibertyError(f"the header has no {field_name}", path, group.line, group.column)


def _simple(group, name, path, required=True):
    attribute = group.attribute(name)
    if attribute is None and required:
        raise _missing(name, group, path)
    return attribute


def _number(group, name, path, required=True):
    attribute = _simple(group, name, path, required)
    return None if attribute is None else attribute.float(path)


def read_unit(group, name, path=None):
    """A unit attribute of a library group as a `Unit` (capacitive_load_unit is a complex
    attribute)."""
    kind_base, sizes = _UNITS[name]

    # value and unit text
    if name == "capacitive_load_unit":
        complex_attribute = group.complex_one(name)
        if complex_attribute is None:
            raise _missing(name, group, path)
        where = (path, complex_attribute.line, complex_attribute.column)
        if len(complex_attribute.args) != 2:
            raise LibertyError(f"{name} needs (value, unit), not ({', '.join(complex_attribute.args)})",
                               *where)
        value_text, unit = complex_attribute.args[0], as_string(complex_attribute.args[1])
    else:
        attribute = _simple(group, name, path)
        where = (path, attribute.line, attribute.column)
        match = _UNIT_TEXT.fullmatch(attribute.string())
        if not match:
            raise LibertyError(f"{name} is not a number and a unit: {attribute.value_text}", *where)
        value_text, unit = match.groups()

    # value and unit checks
    try:
        value = as_float(value_text)
    except ValueError as error:
        raise LibertyError(f"{name}: {error}", *where) from None
    if unit.lower() not in sizes:
        raise LibertyError(f"{name}: {unit!r} is not a unit of {kind_base} "
                           f"(one of {', '.join(sorted(sizes))})", *where)
    if not value > 0:
        raise LibertyError(f"{name}: the value must be above 0, not {value_text}", *where)
    return Unit(value, unit)


def _voltage_map(group, path):
    entries = []
    for attribute in group.complex("voltage_map"):
        if len(attribute.args) != 2:
            raise LibertyError("voltage_map needs (name, voltage)", path, attribute.line,
                               attribute.column)
        name = as_string(attribute.args[0])
        try:
            voltage = as_float(attribute.args[1])
        except ValueError as error:
            raise LibertyError(f"voltage_map {name}: {error}", path, attribute.line,
                               attribute.column) from None
        entries.append((name, voltage))
    if not entries:
        raise _missing("voltage_map", group, path)
    return entries


def _operating_conditions(group, path):
    found = []
    for conditions in group.groups("operating_conditions"):
        values = {}
        for name in ("process", "temperature", "voltage"):
            attribute = conditions.attribute(name)
            if attribute is None:
                raise LibertyError(f"operating_conditions {conditions.name} has no {name}",
                                   path, conditions.line, conditions.column)
            values[name] = attribute.float(path)
        found.append(OperatingConditions(conditions.name, **values))
    return found


def _driver_waveform(group, path):
    waveforms = group.groups("normalized_driver_waveform")
    if not waveforms:
        return None, None
    if len(waveforms) > 1:
        extra = waveforms[1]
        raise LibertyError("more than one normalized_driver_waveform: only one is kept",
                           path, extra.line, extra.column)
    waveform = waveforms[0]
    if not waveform.args:
        raise LibertyError("normalized_driver_waveform names no template", path,
                           waveform.line, waveform.column)
    template = group.group("lu_table_template", waveform.name)
    if template is None:
        raise LibertyError(f"the header has no lu_table_template {waveform.name}, which "
                           f"normalized_driver_waveform names", path, waveform.line,
                           waveform.column)
    return waveform, template


def header_from_tree(group, path=None):
    """A `Header` from a parsed library group."""
    if group.type != "library" or not group.args:
        raise LibertyError(f"the top group is {group.type} ({', '.join(group.args)}), "
                           f"not library (name)", path, group.line, group.column)

    # name, delay model and units
    values = {"library_name": group.name, "path": str(path) if path else None}
    values["delay_model"] = _simple(group, "delay_model", path).string()
    for name in _UNITS:
        values[name] = read_unit(group, name, path)

    # threshold percentages
    for name in THRESHOLDS:
        attribute = _simple(group, name, path)
        value = attribute.float(path)
        if not 0.0 <= value <= 100.0:
            raise LibertyError(f"{name} is {value}: a percentage from 0 to 100 is needed",
                               path, attribute.line, attribute.column)
        values[name] = value
    for edge in ("rise", "fall"):
        lower = values[f"slew_lower_threshold_pct_{edge}"]
        upper = values[f"slew_upper_threshold_pct_{edge}"]
        if not lower < upper:
            attribute = group.attribute(f"slew_upper_threshold_pct_{edge}")
            raise LibertyError(f"slew_upper_threshold_pct_{edge} ({upper}) is not above "
                               f"slew_lower_threshold_pct_{edge} ({lower})",
                               path, attribute.line, attribute.column)

    # derate, limit and nominal conditions
    for name in ("slew_derate_from_library", "default_max_transition",
                 "nom_process", "nom_temperature", "nom_voltage"):
        values[name] = _number(group, name, path)
    for name in ("slew_derate_from_library", "default_max_transition"):
        if not values[name] > 0:
            attribute = group.attribute(name)
            raise LibertyError(f"{name} must be above 0, not {attribute.value_text}",
                               path, attribute.line, attribute.column)

    # voltages and driver waveform
    values["voltage_map"] = _voltage_map(group, path)
    values["driver_waveform"], values["driver_waveform_template"] = _driver_waveform(group, path)

    # optional attributes
    technology = group.complex_one("technology")
    if technology is not None and technology.args:
        values["technology"] = as_string(technology.args[0])
    for name in OPTIONAL_STRINGS:
        attribute = group.attribute(name)
        values[name] = attribute.string() if attribute else None
    for name in OPTIONAL_NUMBERS:
        values[name] = _number(group, name, path, required=False)

    # shipped operating conditions
    values["operating_conditions"] = _operating_conditions(group, path)
    attribute = group.attribute("default_operating_conditions")
    values["default_operating_conditions"] = attribute.string() if attribute else None
    return Header(**values)
