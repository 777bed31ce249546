import re
from fractions import Fraction
from pathlib import Path

from . import grammar
from .header import format_number
from .tree import (Attribute, ComplexAttribute, Group, LibertyError, as_float, as_floats,
                   as_string, format_liberty, is_quoted)

__all__ = ["subset", "subset_file", "merge", "scale"]


# tree helpers

def _copy(item):
    if isinstance(item, Group):
        return Group(item.type, list(item.args), [_copy(child) for child in item.items],
                     item.line, item.column)
    if isinstance(item, ComplexAttribute):
        return ComplexAttribute(item.name, list(item.args), item.line, item.column)
    return Attribute(item.name, item.value_text, item.line, item.column)


def _is_cell(item):
    return isinstance(item, Group) and item.type == "cell"


def _is_template(item):
    return isinstance(item, Group) and item.type.endswith("_template")


def _cells(library):
    return [item for item in library.items if _is_cell(item)]


def _library_name(library):
    return library.name or "(unnamed)"


def _references(items):
    """Names that items may use a template by: first group arguments and simple values."""
    names = set()
    stack = list(items)
    while stack:
        item = stack.pop()
        if isinstance(item, Group):
            if item.args:
                names.add(as_string(item.args[0]))
            stack.extend(item.items)
        elif isinstance(item, Attribute):
            names.add(item.string())
    return names


def _last_index(items, test):
    found = [index for index, item in enumerate(items) if test(item)]
    return found[-1] if found else None


def _first_index(items, test):
    return next((index for index, item in enumerate(items) if test(item)), None)


# cell subset

def _without_sigma(item):
    """A copy of item without its LVF (ocv_sigma_*) groups."""
    if not isinstance(item, Group):
        return _copy(item)
    kept = [_without_sigma(child) for child in item.items
            if not (isinstance(child, Group) and child.type.startswith("ocv_sigma_"))]
    return Group(item.type, list(item.args), kept, item.line, item.column)


def subset(library, cells, lvf=True):
    """A new library with only the named cells (in library order) and the templates they use.

    lvf is True to keep every LVF table, False to drop them all, or the names of the cells
    that keep theirs.
    """
    if isinstance(cells, str):
        cells = [cells]
    wanted = list(cells)
    if not wanted:
        raise LibertyError(f"subset of library {_library_name(library)} names no cell")
    present = {cell.name for cell in _cells(library)}
    missing = [name for name in wanted if name not in present]
    if missing:
        raise LibertyError(f"library {_library_name(library)} has no cell "
                           f"{', '.join(missing)}")

    # kept cells and used templates
    wanted = set(wanted)
    kept = [item for item in library.items if not _is_cell(item) or item.name in wanted]
    if lvf is not True:
        keep = set(lvf or ())
        kept = [_without_sigma(item) if _is_cell(item) and item.name not in keep else item
                for item in kept]
    used = _references(item for item in kept if not _is_template(item))
    kept = [item for item in kept if not _is_template(item) or item.name in used]
    return Group(library.type, list(library.args), [_copy(item) for item in kept],
                 library.line, library.column)


# library merge

SIMPLE_UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                "leakage_power_unit")


def _capacitive_unit(library):
    attribute = library.complex_one("capacitive_load_unit")
    if attribute is None:
        return None
    if len(attribute.args) != 2:
        raise LibertyError(f"library {_library_name(library)}: capacitive_load_unit needs "
                           f"(value, unit), not ({', '.join(attribute.args)})")
    try:
        value = as_float(attribute.args[0])
    except ValueError as error:
        raise LibertyError(f"library {_library_name(library)}: capacitive_load_unit: "
                           f"{error}") from None
    return value, as_string(attribute.args[1]).lower()


def _check_units(base, other):
    # simple unit attributes
    for name in SIMPLE_UNITS:
        mine, theirs = base.attribute(name), other.attribute(name)
        mine = mine.string() if mine is not None else None
        theirs = theirs.string() if theirs is not None else None
        if mine != theirs:
            raise LibertyError(
                f"{name} differs: library {_library_name(base)} has {mine or 'none'}, "
                f"library {_library_name(other)} has {theirs or 'none'}")

    # capacitive load unit
    mine, theirs = _capacitive_unit(base), _capacitive_unit(other)
    if mine != theirs:
        def show(unit):
            return f"({format_number(unit[0])}, {unit[1]})" if unit else "none"
        raise LibertyError(
            f"capacitive_load_unit differs: library {_library_name(base)} has {show(mine)}, "
            f"library {_library_name(other)} has {show(theirs)}")


def _normal_value(text):
    try:
        return tuple(as_floats(text))
    except ValueError:
        return as_string(text)


def _normal(item):
    """An item in a form that ignores quotes and number spelling, to compare templates."""
    if isinstance(item, Group):
        return ("group", item.type, tuple(as_string(arg) for arg in item.args),
                tuple(_normal(child) for child in item.items))
    if isinstance(item, ComplexAttribute):
        return ("complex", item.name, tuple(_normal_value(arg) for arg in item.args))
    return ("simple", item.name, _normal_value(item.value_text))


def _merge_cells(result, other, replace):
    positions = {item.name: index for index, item in enumerate(result.items) if _is_cell(item)}
    added, appended, seen = [], [], set()
    for cell in _cells(other):
        if cell.name in seen:
            raise LibertyError(f"library {_library_name(other)} has cell {cell.name} twice")
        seen.add(cell.name)
        copy = _copy(cell)
        if cell.name in positions:
            if not replace:
                raise LibertyError(f"cell {cell.name} is already in library "
                                   f"{_library_name(result)} (replace=True replaces it)")
            result.items[positions[cell.name]] = copy
        else:
            appended.append(copy)
        added.append(copy)

    # append after last cell
    last = _last_index(result.items, _is_cell)
    place = len(result.items) if last is None else last + 1
    result.items[place:place] = appended
    return added


def _timing_key(timing):
    key = []
    for name in ("related_pin", "timing_type", "timing_sense", "when"):
        attribute = timing.attribute(name)
        key.append(attribute.string() if attribute is not None else None)
    return tuple(key)


def _describe(key):
    names = ("related_pin", "timing_type", "timing_sense", "when")
    return ", ".join(f"{name} {value}" for name, value in zip(names, key) if value is not None)


def _merge_timing(result, other, cell_names, replace):
    cell_names = [cell_names] if isinstance(cell_names, str) else list(cell_names)
    if not cell_names:
        raise LibertyError("timing_of names no cell")
    added = []
    for name in cell_names:
        base_cell = result.group("cell", name)
        other_cell = other.group("cell", name)
        for cell, library in ((base_cell, result), (other_cell, other)):
            if cell is None:
                raise LibertyError(f"cell {name} of timing_of is not in library "
                                   f"{_library_name(library)}")

        # timing groups by key
        for pin in other_cell.groups("pin"):
            base_pin = base_cell.group("pin", pin.name)
            if base_pin is None:
                raise LibertyError(f"cell {name} has no pin {pin.name} in library "
                                   f"{_library_name(result)}")
            seen = set()
            for timing in pin.groups("timing"):
                key = _timing_key(timing)
                if key in seen:
                    raise LibertyError(f"cell {name} pin {pin.name} of library "
                                       f"{_library_name(other)} has the timing group "
                                       f"({_describe(key)}) twice")
                seen.add(key)
                copy = _copy(timing)
                index = _first_index(base_pin.items, lambda item: isinstance(item, Group)
                                     and item.type == "timing" and _timing_key(item) == key)
                if index is None:
                    base_pin.items.append(copy)
                elif replace:
                    base_pin.items[index] = copy
                else:
                    raise LibertyError(f"cell {name} pin {pin.name} already has the timing "
                                       f"group ({_describe(key)}) (replace=True replaces it)")
                added.append(copy)
    return added


def _bring_templates(result, other, added, replace):
    used = _references(added)
    brought = []
    for template in other.items:
        if not _is_template(template) or template.name not in used:
            continue
        index = _first_index(result.items, lambda item: _is_template(item)
                             and item.type == template.type and item.name == template.name)
        if index is None:
            brought.append(_copy(template))
        elif _normal(result.items[index]) != _normal(template):
            if not replace:
                raise LibertyError(f"{template.type} {template.name} differs between library "
                                   f"{_library_name(result)} and library "
                                   f"{_library_name(other)} (replace=True takes the second)")
            result.items[index] = _copy(template)

    # insert after last template
    if brought:
        last = _last_index(result.items, _is_template)
        if last is not None:
            place = last + 1
        else:
            first_cell = _first_index(result.items, _is_cell)
            place = len(result.items) if first_cell is None else first_cell
        result.items[place:place] = brought


def merge(base, other, replace=False, timing_of=None):
    """A new library, base with the cells of other added, or with only their timing groups
    when timing_of names cells. The templates they use come along."""
    _check_units(base, other)
    result = _copy(base)
    if timing_of is None:
        added = _merge_cells(result, other, replace)
    else:
        added = _merge_timing(result, other, timing_of, replace)
    _bring_templates(result, other, added, replace)
    return result


# unit scaling

_UNIT_TEXT = re.compile(
    r"\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*")

# unit sizes (s, F, W)
TIME_UNITS = {"1ps": Fraction(1, 10**12), "10ps": Fraction(1, 10**11),
              "100ps": Fraction(1, 10**10), "1ns": Fraction(1, 10**9),
              "1us": Fraction(1, 10**6)}
CAPACITANCE_UNITS = {"ff": Fraction(1, 10**15), "pf": Fraction(1, 10**12),
                     "nf": Fraction(1, 10**9)}
POWER_UNITS = {"1pW": Fraction(1, 10**12), "1nW": Fraction(1, 10**9),
               "1uW": Fraction(1, 10**6), "1mW": Fraction(1, 10**3), "1W": Fraction(1)}

# scaled quantities
TIME = "time"
CAPACITANCE = "capacitance"
LEAKAGE = "leakage"

# quantity of each attribute
ATTRIBUTE_UNITS = {
    **dict.fromkeys(("max_transition", "min_transition", "default_max_transition",
                     "min_period", "min_pulse_width_high", "min_pulse_width_low",
                     "reference_time"), TIME),
    **dict.fromkeys(("capacitance", "rise_capacitance", "fall_capacitance",
                     "max_capacitance", "min_capacitance", "default_input_pin_cap",
                     "default_output_pin_cap", "default_inout_pin_cap", "miller_cap_rise",
                     "miller_cap_fall"), CAPACITANCE),
    **dict.fromkeys(("cell_leakage_power", "default_cell_leakage_power",
                     "default_leakage_power_density"), LEAKAGE),
}
RANGE_UNITS = {"rise_capacitance_range": CAPACITANCE, "fall_capacitance_range": CAPACITANCE}

# quantity of each template variable
VARIABLE_UNITS = {
    **dict.fromkeys(("input_net_transition", "constrained_pin_transition",
                     "related_pin_transition", "input_transition_time", "time",
                     "input_noise_width"), TIME),
    **dict.fromkeys(("total_output_net_capacitance",
                     "related_out_total_output_net_capacitance",
                     "equal_or_opposite_output_net_capacitance"), CAPACITANCE),
    **dict.fromkeys(("input_voltage", "output_voltage", "input_noise_height",
                     "normalized_voltage"), None),
}

# scale internal power with the capacitance unit, because OpenSTA reads the energy as
# capacitance times voltage squared.
TABLE_UNITS = {
    **dict.fromkeys(("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                     "rise_constraint", "fall_constraint", "normalized_driver_waveform"), TIME),
    **dict.fromkeys(("rise_power", "fall_power", "power"), CAPACITANCE),
    **dict.fromkeys(("dc_current", "output_voltage_rise", "output_voltage_fall",
                     "propagated_noise_high", "propagated_noise_low", "output_current_rise",
                     "output_current_fall"), None),
}

_INDEX = re.compile(r"index_([0-9]+)")
_VARIABLE = re.compile(r"variable_([0-9]+)")


def _table_unit(kind):
    if kind in TABLE_UNITS:
        return True, TABLE_UNITS[kind]
    if kind.startswith("ocv_sigma_"):
        return True, TIME
    if kind.startswith("receiver_capacitance"):
        return True, CAPACITANCE
    return False, None


def _read_unit(text, units, what, any_number=False):
    """The size of a unit such as "1ns" in seconds, farads or watts, from `units`.

    With any_number, `units` holds bare units (ff, pf) and any positive number may go
    before one."""
    shown = repr(as_string(text)) if isinstance(text, str) else repr(text)
    match = _UNIT_TEXT.fullmatch(as_string(text)) if isinstance(text, str) else None
    if match is None:
        raise LibertyError(f"{what} {shown} is not a number and a unit")
    number, unit = match.groups()
    number = Fraction(number)
    sizes = {name.lower(): size for name, size in units.items()}
    if any_number:
        if unit.lower() not in sizes or not number > 0:
            raise LibertyError(f"{what} {shown} is not a known unit (a positive number and "
                               f"one of {', '.join(units)})")
        return number * sizes[unit.lower()]
    key = f"{format_number(float(number))}{unit.lower()}"
    if key not in sizes:
        raise LibertyError(f"{what} {shown} is not a known unit (one of "
                           f"{', '.join(units)}, in any case)")
    return sizes[key]


def _read_capacitance(value, what):
    if isinstance(value, (tuple, list)) and len(value) == 2:
        number, unit = value
        if isinstance(unit, str) and isinstance(number, (int, float, str)) \
                and not isinstance(number, bool):
            return _read_unit(f"{as_string(str(number))}{as_string(unit)}", CAPACITANCE_UNITS,
                              what, any_number=True)
    raise LibertyError(f"{what} {value!r} is not (number, unit)")


def _where(where, group):
    """Where a group is, for error messages (cell X pin Y timing (related_pin A) cell_rise)."""
    words = [where, group.type]
    if group.type == "timing" and group.attribute("related_pin") is not None:
        words.append(f"(related_pin {group.attribute('related_pin').string()})")
    elif group.name:
        words.append(group.name)
    return " ".join(word for word in words if word)


class _Scaler:
    def __init__(self, library, factors):
        self.factors = factors
        self.templates = {}
        for item in library.items:
            if _is_template(item):
                self.templates.setdefault(item.name, []).append(item)

    def factor(self, unit):
        return Fraction(1) if unit is None else self.factors[unit]

    # number scaling

    def number(self, value, factor):
        # multiply or divide by a whole number where the factor allows, because the result
        # is then rounded once.
        if factor.denominator == 1:
            value *= factor.numerator
        elif factor.numerator == 1:
            value /= factor.denominator
        else:
            value *= float(factor)
        return format_number(value)

    def text(self, text, factor, where):
        """A value or an argument (one number or a quoted list) times factor."""
        if factor == 1:
            return text
        try:
            numbers = as_floats(text)
        except ValueError as error:
            raise LibertyError(f"{where}: {error}") from None
        body = ", ".join(self.number(value, factor) for value in numbers)
        return f'"{body}"' if is_quoted(text) else body

    # group scaling

    def template(self, template, where):
        where = _where(where, template)
        variables = self.variables(template, where)
        items = [self.index(item, variables, where) for item in template.items]
        return Group(template.type, list(template.args), items, template.line, template.column)

    def variables(self, template, where):
        variables = {}
        for attribute in template.attributes():
            match = _VARIABLE.fullmatch(attribute.name)
            if match is None:
                continue
            variable = attribute.string()
            if variable not in VARIABLE_UNITS:
                raise LibertyError(f"{where}: {attribute.name} is {variable}, a variable "
                                   f"whose unit is not known")
            variables[int(match.group(1))] = VARIABLE_UNITS[variable]
        return variables

    def index(self, item, variables, where):
        """An index_N scaled by the unit of variable_N; any other item as it is."""
        match = _INDEX.fullmatch(item.name) if isinstance(item, ComplexAttribute) else None
        if match is None:
            return _copy(item)
        number = int(match.group(1))
        if variables is None:
            raise LibertyError(f"{where}: a scalar table can't have {item.name}")
        if number not in variables:
            raise LibertyError(f"{where}: {item.name} has no matching variable_{number}")
        factor = self.factor(variables[number])
        args = [self.text(arg, factor, f"{where} {item.name}") for arg in item.args]
        return ComplexAttribute(item.name, args, item.line, item.column)

    def lookup(self, group, where):
        """The variables of the template a table group names, or None for ``scalar``."""
        if not group.args:
            raise LibertyError(f"{where}: the table names no template")
        name = group.name
        found = self.templates.get(name, [])
        if not found and name == "scalar":
            return None
        if not found:
            raise LibertyError(f"{where}: the table names template {name}, which is not in "
                               f"the library")

        # take the template of the table's own kind, because a delay template and a power
        # template may share a name.
        if len(found) > 1:
            preferred = "power_lut_template" if group.type in ("rise_power", "fall_power",
                                                              "power") else "lu_table_template"
            found = [template for template in found if template.type == preferred] or found
        return self.variables(found[0], f"{where} template {name}")

    def table(self, group, parent, where):
        kind = parent.type if group.type == "vector" else group.type
        known, unit = _table_unit(kind)
        if not known:
            what = f"vector in {kind}" if group.type == "vector" else kind
            raise LibertyError(f"{where}: {what} holds a table whose unit is not known")
        variables = self.lookup(group, where)
        factor = self.factor(unit)
        items = []
        for item in group.items:
            if isinstance(item, ComplexAttribute) and item.name == "values":
                args = [self.text(arg, factor, f"{where} values") for arg in item.args]
                items.append(ComplexAttribute(item.name, args, item.line, item.column))
            elif isinstance(item, Group):
                items.append(self.group(item, group, where))
            elif isinstance(item, ComplexAttribute):
                items.append(self.index(item, variables, where))
            else:
                items.append(self.attribute(item, group, where))
        return Group(group.type, list(group.args), items, group.line, group.column)

    def attribute(self, item, group, where):
        if isinstance(item, Attribute):
            unit = ATTRIBUTE_UNITS.get(item.name)
            if item.name == "value" and group.type == "leakage_power":
                unit = LEAKAGE
            if unit is None:
                return _copy(item)
            text = self.text(item.value_text, self.factor(unit), f"{where} {item.name}")
            return Attribute(item.name, text, item.line, item.column)
        unit = RANGE_UNITS.get(item.name)
        if unit is None:
            return _copy(item)
        args = [self.text(arg, self.factor(unit), f"{where} {item.name}") for arg in item.args]
        return ComplexAttribute(item.name, args, item.line, item.column)

    def group(self, group, parent, where):
        where = _where(where, group)
        if any(isinstance(item, ComplexAttribute) and
               (item.name == "values" or _INDEX.fullmatch(item.name)) for item in group.items):
            return self.table(group, parent, where)
        items = [self.group(item, group, where) if isinstance(item, Group)
                 else self.attribute(item, group, where) for item in group.items]
        return Group(group.type, list(group.args), items, group.line, group.column)

    def library(self, library):
        where = f"library {_library_name(library)}"
        items = []
        for item in library.items:
            if _is_template(item):
                items.append(self.template(item, where))
            elif isinstance(item, Group):
                items.append(self.group(item, library, "" if _is_cell(item) else where))
            else:
                items.append(self.attribute(item, library, where))
        return Group(library.type, list(library.args), items, library.line, library.column)


def _old_unit(library, name, units, any_number=False):
    where = f"library {_library_name(library)}"
    if name == "capacitive_load_unit":
        attribute = library.complex_one(name)
        if attribute is None:
            raise LibertyError(f"{where} has no {name}, so it can't be rescaled")
        if len(attribute.args) != 2:
            raise LibertyError(f"{where}: {name} needs (value, unit), not "
                               f"({', '.join(attribute.args)})")
        text = f"{as_string(attribute.args[0])}{as_string(attribute.args[1])}"
        return _read_unit(text, units, f"{where} {name}", any_number=True)
    attribute = library.attribute(name)
    if attribute is None:
        raise LibertyError(f"{where} has no {name}, so it can't be rescaled")
    return _read_unit(attribute.value_text, units, f"{where} {name}", any_number)


def _unit_name(units, size):
    return next(name for name, known in units.items() if known == size)


def _quoted_like(old_text, text):
    return f'"{text}"' if is_quoted(old_text) else text


def scale(library, time_unit=None, capacitive_load_unit=None, leakage_power_unit=None):
    """A new library in new units, with every value that carries one of them rescaled.

    Values that are not rescaled keep their source text.
    """
    # old over new unit sizes
    factors = {TIME: Fraction(1), CAPACITANCE: Fraction(1), LEAKAGE: Fraction(1)}
    rewrites = {}
    if time_unit is not None:
        new = _read_unit(time_unit, TIME_UNITS, "time_unit")
        factors[TIME] = _old_unit(library, "time_unit", TIME_UNITS) / new
        rewrites["time_unit"] = _unit_name(TIME_UNITS, new)
    if capacitive_load_unit is not None:
        new = _read_capacitance(capacitive_load_unit, "capacitive_load_unit")
        factors[CAPACITANCE] = _old_unit(library, "capacitive_load_unit", CAPACITANCE_UNITS,
                                         any_number=True) / new
        rewrites["capacitive_load_unit"] = capacitive_load_unit
    if leakage_power_unit is not None:
        new = _read_unit(leakage_power_unit, POWER_UNITS, "leakage_power_unit")
        factors[LEAKAGE] = _old_unit(library, "leakage_power_unit", POWER_UNITS) / new
        rewrites["leakage_power_unit"] = _unit_name(POWER_UNITS, new)

    # rescaled values
    result = _Scaler(library, factors).library(library)

    # new unit attributes
    for index, item in enumerate(result.items):
        if isinstance(item, Group) or item.name not in rewrites:
            continue
        if isinstance(item, Attribute):
            text = _quoted_like(item.value_text, rewrites[item.name])
            result.items[index] = Attribute(item.name, text, item.line, item.column)
        elif isinstance(item, ComplexAttribute) and len(item.args) == 2:
            number, unit = rewrites[item.name]
            number = number if isinstance(number, str) else format_number(number)
            args = [number, _quoted_like(item.args[1], as_string(unit))]
            result.items[index] = ComplexAttribute(item.name, args, item.line, item.column)
    return result


def subset_file(path, cells, out, lvf=True):
    """Write the named cells of a Liberty file, with its header, to out, and return out.

    The first line says which file and cells it was cut from.
    """
    library = grammar.parse_file(path)
    text = format_liberty(subset(library, cells, lvf))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tables = ("" if lvf is True else " without LVF" if not lvf else
              f" with LVF of {', '.join(sorted(lvf))} only")
    out.write_text(f"/* {', '.join(cells)} cut from {path}{tables} by python -m index_sigma "
                   "subset */\n" + text)
    return out
