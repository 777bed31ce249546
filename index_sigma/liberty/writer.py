import math
import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from typing import Optional

from .header import Header, OperatingConditions, format_number
from .tree import Attribute, ComplexAttribute, Group, format_liberty

__all__ = ["Table", "Timing", "InternalPower", "Leakage", "Pin", "Cell", "OperatingConditions",
           "Library", "library_tree", "library_text", "write_library", "template_name"]

DIRECTIONS = ("input", "output", "inout", "internal")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# LVF group of each nominal table
SIGMA_TABLES = {"cell_rise": "ocv_sigma_cell_rise", "rise_transition": "ocv_sigma_rise_transition",
                "cell_fall": "ocv_sigma_cell_fall", "fall_transition": "ocv_sigma_fall_transition"}
SIGMA_TYPES = ("early", "late")
POWER_PIN = "VPWR"
GROUND_PIN = "VGND"
# pg_pins (name, pg_type, related_bias_pin, physical_connection)
PG_PINS = (
    ("VGND", "primary_ground", "VNB", None),
    ("VNB", "pwell", None, "device_layer"),
    ("VPB", "nwell", None, "device_layer"),
    ("VPWR", "primary_power", "VPB", None),
)


def _floats(values, what):
    out = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{what}: {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{what}: {value} is not finite")
        out.append(value)
    return out


def _increasing(index, what):
    if not index:
        raise ValueError(f"{what} is empty")
    for before, after in zip(index, index[1:]):
        if not after > before:
            raise ValueError(f"{what} is not increasing: {before} then {after}")


def _text(value, what, required=True):
    if value is None and not required:
        return None
    if not isinstance(value, str) or not value.strip():
        raise ValueError(f"{what} must be a non-empty string, not {value!r}")
    if '"' in value or "\n" in value or "\\" in value:
        raise ValueError(f"{what} can't hold a quote, a backslash or a line end: {value!r}")
    return value


def _optional_number(value, what, minimum=0.0):
    if value is None:
        return None
    (value,) = _floats([value], what)
    if value < minimum:
        raise ValueError(f"{what} is {value}: it can't be below {minimum}")
    return value


@dataclass
class Table:
    """An NLDM table: index_1 input transition (ns), index_2 load (pF), values[i][j] (ns)."""

    index_1: list
    index_2: list
    values: list

    def __post_init__(self):
        self.index_1 = _floats(self.index_1, "index_1")
        self.index_2 = _floats(self.index_2, "index_2")
        _increasing(self.index_1, "index_1")
        _increasing(self.index_2, "index_2")
        rows = [list(row) for row in self.values]
        if len(rows) != len(self.index_1):
            raise ValueError(f"values has {len(rows)} rows, index_1 has {len(self.index_1)} "
                             f"points")
        for number, row in enumerate(rows):
            if len(row) != len(self.index_2):
                raise ValueError(f"values row {number} has {len(row)} values, index_2 has "
                                 f"{len(self.index_2)} points")
        self.values = [_floats(row, f"values row {number}") for number, row in enumerate(rows)]

    @property
    def shape(self):
        return len(self.index_1), len(self.index_2)


@dataclass
class Timing:
    """A timing group of an output pin, with None for a table left out.

    sigmas maps (nominal table, sigma_type) to its LVF table, such as ("cell_rise", "late")
    to ocv_sigma_cell_rise with sigma_type late.
    """

    related_pin: str
    timing_sense: str
    cell_rise: Optional[Table]
    cell_fall: Optional[Table]
    rise_transition: Optional[Table]
    fall_transition: Optional[Table]
    timing_type: str = "combinational"
    when: Optional[str] = None
    sdf_cond: Optional[str] = None
    sigmas: dict = field(default_factory=dict)

    def __post_init__(self):
        _text(self.related_pin, "related_pin")
        _text(self.timing_type, "timing_type")
        if self.timing_sense not in TIMING_SENSES:
            raise ValueError(f"timing_sense must be one of {', '.join(TIMING_SENSES)}, "
                             f"not {self.timing_sense!r}")
        _text(self.when, "when", required=False)
        _text(self.sdf_cond, "sdf_cond", required=False)
        tables = [getattr(self, name) for name in TABLES]
        for name, table in zip(TABLES, tables):
            if table is not None and not isinstance(table, Table):
                raise ValueError(f"{name} must be a Table, not {type(table).__name__}")
        if all(table is None for table in tables):
            raise ValueError(f"the timing group from {self.related_pin} has no table")
        for key, table in self.sigmas.items():
            if not isinstance(key, tuple) or len(key) != 2 or key[0] not in TABLES or \
                    key[1] not in SIGMA_TYPES:
                raise ValueError(f"a sigma table is keyed (table, sigma_type), not {key!r}")
            if not isinstance(table, Table):
                raise ValueError(f"sigma {key} must be a Table, not {type(table).__name__}")
            if getattr(self, key[0]) is None:
                raise ValueError(f"the timing group from {self.related_pin} has sigma {key} "
                                 f"without its {key[0]} table")

    def tables(self):
        """(name, table) of the tables it has, in the order they are written."""
        return [(name, getattr(self, name)) for name in TABLES if getattr(self, name) is not None]

    def sigma_tables(self):
        """((table, sigma_type), table) of its LVF tables, in the order they are written."""
        return [((name, kind), self.sigmas[(name, kind)]) for name in TABLES
                for kind in SIGMA_TYPES if (name, kind) in self.sigmas]


@dataclass
class InternalPower:
    """An internal_power group of an output pin: energy per output edge (pJ) on the index of
    its timing group."""

    related_pin: str
    rise_power: Table
    fall_power: Table
    when: Optional[str] = None

    def __post_init__(self):
        _text(self.related_pin, "internal_power related_pin")
        _text(self.when, "internal_power when", required=False)
        for name in ("rise_power", "fall_power"):
            if not isinstance(getattr(self, name), Table):
                raise ValueError(f"internal_power from {self.related_pin}: {name} must be a "
                                 f"Table, not {type(getattr(self, name)).__name__}")


@dataclass
class Leakage:
    """A leakage_power group: the static power (nW) of the input state that ``when`` names."""

    when: str
    value: float

    def __post_init__(self):
        _text(self.when, "leakage_power when")
        (self.value,) = _floats([self.value], f"leakage_power when {self.when}")
        if not self.value > 0:
            raise ValueError(f"leakage_power when {self.when} is {self.value}: it must be "
                             "positive")


@dataclass
class Pin:
    """A signal pin; capacitances in pF, max_transition in ns."""

    name: str
    direction: str
    capacitance: Optional[float] = None
    rise_capacitance: Optional[float] = None
    fall_capacitance: Optional[float] = None
    max_transition: Optional[float] = None
    max_capacitance: Optional[float] = None
    function: Optional[str] = None
    timings: list = field(default_factory=list)
    internal_powers: list = field(default_factory=list)

    def __post_init__(self):
        _text(self.name, "pin name")
        if self.direction not in DIRECTIONS:
            raise ValueError(f"pin {self.name}: direction must be one of "
                             f"{', '.join(DIRECTIONS)}, not {self.direction!r}")
        for name in ("capacitance", "rise_capacitance", "fall_capacitance",
                     "max_transition", "max_capacitance"):
            setattr(self, name, _optional_number(getattr(self, name), f"pin {self.name} {name}"))
        _text(self.function, f"pin {self.name} function", required=False)
        self.timings = list(self.timings)
        for timing in self.timings:
            if not isinstance(timing, Timing):
                raise ValueError(f"pin {self.name}: {timing!r} is not a Timing")
        self.internal_powers = list(self.internal_powers)
        for power in self.internal_powers:
            if not isinstance(power, InternalPower):
                raise ValueError(f"pin {self.name}: {power!r} is not an InternalPower")


@dataclass
class Cell:
    """A cell of signal pins, area in um^2. The writer adds the sky130 power pins VGND,
    VNB, VPB and VPWR."""

    name: str
    area: float
    pins: list
    dont_use: bool = False
    footprint: Optional[str] = None
    leakage_power: Optional[float] = None
    leakages: list = field(default_factory=list)

    def __post_init__(self):
        _text(self.name, "cell name")

        # leakage power
        self.leakage_power = _optional_number(self.leakage_power,
                                              f"cell {self.name} leakage power")
        self.leakages = list(self.leakages)
        for leakage in self.leakages:
            if not isinstance(leakage, Leakage):
                raise ValueError(f"cell {self.name}: {leakage!r} is not a Leakage")

        # area and footprint
        self.area = _optional_number(self.area, f"cell {self.name} area")
        if self.area is None:
            raise ValueError(f"cell {self.name} needs an area")
        _text(self.footprint, f"cell {self.name} footprint", required=False)
        self.dont_use = bool(self.dont_use)

        # signal pins
        self.pins = list(self.pins)
        names = set()
        for pin in self.pins:
            if not isinstance(pin, Pin):
                raise ValueError(f"cell {self.name}: {pin!r} is not a Pin")
            if pin.name in names:
                raise ValueError(f"cell {self.name} has pin {pin.name} twice")
            names.add(pin.name)

        # power pins and related pins
        power = {name for name, *_ in PG_PINS}
        for pin in self.pins:
            if pin.name in power:
                raise ValueError(f"cell {self.name}: {pin.name} is a power pin, written "
                                 f"by the writer itself")
            for group in pin.timings + pin.internal_powers:
                for related in group.related_pin.split():
                    if related not in names:
                        raise ValueError(f"cell {self.name} pin {pin.name}: related_pin "
                                         f"{related} is not a pin of the cell")

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"cell {self.name} has no pin {name}")


@dataclass
class Library:
    """A library to write, with the header of a shipped library and its own conditions."""

    name: str
    header: Header
    operating_conditions: OperatingConditions
    cells: list

    def __post_init__(self):
        _text(self.name, "library name")
        if not isinstance(self.header, Header):
            raise ValueError(f"header must be a Header, not {type(self.header).__name__}")
        if not isinstance(self.operating_conditions, OperatingConditions):
            raise ValueError("operating_conditions must be an OperatingConditions")
        self.cells = list(self.cells)
        names = set()
        for cell in self.cells:
            if not isinstance(cell, Cell):
                raise ValueError(f"{cell!r} is not a Cell")
            if cell.name in names:
                raise ValueError(f"cell {cell.name} is in the library twice")
            names.add(cell.name)


# tree building

def _q(text):
    return f'"{text}"'


def _attr(name, value):
    """A simple attribute, with a str quoted and a number written to 10 significant digits."""
    if isinstance(value, str):
        return Attribute(name, _q(value))
    if isinstance(value, bool):
        return Attribute(name, "true" if value else "false")
    return Attribute(name, format_number(value))


def _list(values):
    return _q(", ".join(format_number(value) for value in values))


def template_name(table, kind="delay"):
    rows, columns = table.shape
    return f"del_1_{rows}_{columns}" if kind == "delay" else f"power_1_{rows}_{columns}"


# template group and variable_1
_TEMPLATES = {"delay": ("lu_table_template", "input_net_transition"),
              "power": ("power_lut_template", "input_transition_time")}


def _template(rows, columns, kind="delay"):
    group, variable = _TEMPLATES[kind]
    name = "del_1" if kind == "delay" else "power_1"
    return Group(group, [_q(f"{name}_{rows}_{columns}")], [
        Attribute("variable_1", variable),
        Attribute("variable_2", "total_output_net_capacitance"),
        ComplexAttribute("index_1", [_list(range(1, rows + 1))]),
        ComplexAttribute("index_2", [_list(range(1, columns + 1))]),
    ])


class _Scale:
    """ns, pF, pJ and nW into the library's units."""

    def __init__(self, header):
        self.time = header.ns_per_time_unit
        self.cap = header.pf_per_capacitive_load_unit
        # take the energy unit as capacitance times voltage squared, because that is how
        # OpenSTA reads internal power.
        volts = header.voltage_unit.size("voltage_unit")
        self.energy = self.cap * volts * volts
        self.power = header.leakage_power_unit.size("leakage_power_unit") * 1e9

    def times(self, values):
        return [value / self.time for value in values]

    def caps(self, values):
        return [value / self.cap for value in values]

    def energies(self, values):
        return [value / self.energy for value in values]

    def powers(self, values):
        return [value / self.power for value in values]


def _table(name, table, scale, kind="delay"):
    values = scale.times if kind == "delay" else scale.energies
    return Group(name, [_q(template_name(table, kind))], [
        ComplexAttribute("index_1", [_list(scale.times(table.index_1))]),
        ComplexAttribute("index_2", [_list(scale.caps(table.index_2))]),
        ComplexAttribute("values", [_list(values(row)) for row in table.values]),
    ])


def _internal_power(power, scale):
    items = [_attr("related_pin", power.related_pin)]
    if power.when is not None:
        items.append(_attr("when", power.when))
    items += [_table("rise_power", power.rise_power, scale, "power"),
              _table("fall_power", power.fall_power, scale, "power")]
    return Group("internal_power", [], items)


def _leakage(leakage, scale):
    return Group("leakage_power", [], [_attr("value", scale.powers([leakage.value])[0]),
                                       _attr("when", leakage.when)])


def _sigma_table(key, table, scale):
    name, kind = key
    group = _table(SIGMA_TABLES[name], table, scale)
    group.items.insert(0, Attribute("sigma_type", kind))
    return group


def _timing(timing, scale):
    items = [_attr("related_pin", timing.related_pin),
             _attr("timing_sense", timing.timing_sense),
             _attr("timing_type", timing.timing_type)]
    if timing.when is not None:
        items.append(_attr("when", timing.when))
    if timing.sdf_cond is not None:
        items.append(_attr("sdf_cond", timing.sdf_cond))
    items += [_table(name, table, scale) for name, table in timing.tables()]
    items += [_sigma_table(key, table, scale) for key, table in timing.sigma_tables()]
    return Group("timing", [], items)


def _pin(pin, scale):
    items = [_attr("direction", pin.direction)]
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if getattr(pin, name) is not None:
            items.append(_attr(name, scale.caps([getattr(pin, name)])[0]))
    if pin.max_transition is not None:
        items.append(_attr("max_transition", scale.times([pin.max_transition])[0]))
    if pin.max_capacitance is not None:
        items.append(_attr("max_capacitance", scale.caps([pin.max_capacitance])[0]))
    if pin.function is not None:
        items.append(_attr("function", pin.function))
    items += [_attr("related_power_pin", POWER_PIN), _attr("related_ground_pin", GROUND_PIN)]
    items += [_timing(timing, scale) for timing in pin.timings]
    items += [_internal_power(power, scale) for power in pin.internal_powers]
    return Group("pin", [_q(pin.name)], items)


def _pg_pin(name, pg_type, bias, connection):
    items = [_attr("pg_type", pg_type)]
    if bias is not None:
        items.append(_attr("related_bias_pin", bias))
    if connection is not None:
        items.append(_attr("physical_connection", connection))
    items.append(_attr("voltage_name", name))
    return Group("pg_pin", [_q(name)], items)


def _cell(cell, waveform_name, scale):
    items = [_attr("area", cell.area)]
    if cell.footprint is not None:
        items.append(_attr("cell_footprint", cell.footprint))
    if cell.dont_use:
        items.append(Attribute("dont_use", "true"))
    if cell.leakage_power is not None:
        items.append(_attr("cell_leakage_power", scale.powers([cell.leakage_power])[0]))
    items += [_leakage(leakage, scale) for leakage in cell.leakages]
    if waveform_name is not None:
        items += [_attr("driver_waveform_rise", waveform_name),
                  _attr("driver_waveform_fall", waveform_name)]
    items += [_pg_pin(*pg_pin) for pg_pin in PG_PINS]
    items += [_pin(pin, scale) for pin in cell.pins]
    return Group("cell", [_q(cell.name)], items)


def _header_items(library):
    header = library.header
    conditions = library.operating_conditions
    items = []

    # technology, delay model and units
    if header.technology is not None:
        items.append(ComplexAttribute("technology", [_q(header.technology)]))
    items.append(_attr("delay_model", header.delay_model))
    if header.bus_naming_style is not None:
        items.append(_attr("bus_naming_style", header.bus_naming_style))
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                 "pulling_resistance_unit"):
        items.append(_attr(name, str(getattr(header, name))))
    cap = header.capacitive_load_unit
    items.append(ComplexAttribute("capacitive_load_unit",
                                  [format_number(cap.value), _q(cap.unit)]))

    # thresholds and defaults
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                 "slew_derate_from_library", "default_max_transition"):
        items.append(_attr(name, getattr(header, name)))
    for name in ("default_fanout_load", "default_input_pin_cap", "default_output_pin_cap",
                 "default_inout_pin_cap", "default_cell_leakage_power",
                 "default_leakage_power_density"):
        if getattr(header, name) is not None:
            items.append(_attr(name, getattr(header, name)))
    if header.in_place_swap_mode is not None:
        items.append(_attr("in_place_swap_mode", header.in_place_swap_mode))

    # nominal and operating conditions
    items += [_attr("nom_process", conditions.process),
              _attr("nom_temperature", conditions.temperature),
              _attr("nom_voltage", conditions.voltage)]
    items.append(Group("operating_conditions", [_q(conditions.name)], [
        _attr("process", conditions.process),
        _attr("temperature", conditions.temperature),
        _attr("voltage", conditions.voltage),
    ]))
    items.append(_attr("default_operating_conditions", conditions.name))

    # voltages and driver waveform
    items += [ComplexAttribute("voltage_map", [_q(name), format_number(voltage)])
              for name, voltage in header.voltage_map]
    if header.driver_waveform is not None:
        items += [header.driver_waveform_template, header.driver_waveform]
    return items


def library_tree(library):
    """The library as a `Group` tree, ready to print, in the header's units."""
    header = library.header

    # pg_pin voltages
    mapped = {name for name, _ in header.voltage_map}
    missing = [name for name, *_ in PG_PINS if name not in mapped]
    if missing:
        raise ValueError(f"the header's voltage_map has no {', '.join(missing)}, which the "
                         f"cells' pg_pins name")

    # delay and power templates
    scale = _Scale(header)
    shapes = sorted({table.shape for cell in library.cells for pin in cell.pins
                     for timing in pin.timings
                     for _, table in timing.tables() + timing.sigma_tables()})
    templates = [_template(rows, columns) for rows, columns in shapes]
    power_shapes = sorted({table.shape for cell in library.cells for pin in cell.pins
                           for power in pin.internal_powers
                           for table in (power.rise_power, power.fall_power)})
    templates += [_template(rows, columns, "power") for rows, columns in power_shapes]
    taken = {group.name for group in templates}
    if header.driver_waveform_template is not None and \
            header.driver_waveform_template.name in taken:
        raise ValueError(f"the driver waveform's template {header.driver_waveform_template.name} "
                         f"has the name of a delay template")

    # header, templates and cells
    waveform_name = header.driver_waveform_name
    items = _header_items(library) + templates
    items += [_cell(cell, waveform_name, scale) for cell in library.cells]
    return Group("library", [_q(library.name)], items)


def _first_line(generator):
    generator = str(generator).strip()
    if not generator.startswith("/*"):
        generator = f"/* {generator} */"
    if "\n" in generator or generator.count("*/") != 1 or not generator.endswith("*/"):
        raise ValueError(f"the generator line must be one comment line, not {generator!r}")
    return generator


def library_text(library, generator):
    """The library's Liberty text; the first line is a comment naming the generator."""
    return _first_line(generator) + "\n" + format_liberty(library_tree(library))


def write_library(library, path, generator):
    """Write the library to path in the header's units, and return path.

    The file is replaced whole and never left half written. `generator` is the first
    line's comment, given whole (``/* generated by ...; do not edit */``) or as its text,
    which gets the comment marks.
    """
    text = library_text(library, generator)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)

        # set the usual mode, because mkstemp makes the file readable by its owner alone.
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return path
