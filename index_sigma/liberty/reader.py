from .grammar import parse_file
from .header import read_unit
from .tree import LibertyError
from .writer import SIGMA_TABLES, SIGMA_TYPES, TABLES, Cell, InternalPower, Leakage, Pin, Table, Timing

TRANSITIONS = ("input_net_transition", "input_transition_time")
LOAD = "total_output_net_capacitance"


def read_library(path):
    """The library `Group` of a Liberty file (the whole file is parsed)."""
    return parse_file(path)


def cell_names(tree):
    return [group.name for group in tree.groups("cell")]


class _Context:
    def __init__(self, tree, path):
        self.path = path

        # unit factors
        time = read_unit(tree, "time_unit", path)
        cap = read_unit(tree, "capacitive_load_unit", path)
        self.ns = time.size("time_unit") / 1e-9
        self.pf = cap.size("capacitive_load_unit") / 1e-12
        volts = read_unit(tree, "voltage_unit", path).size("voltage_unit")
        self.pj = self.pf * volts * volts
        self.nw = read_unit(tree, "leakage_power_unit", path).size("leakage_power_unit") / 1e-9

        # templates by name
        self.templates = {group.name: group for group in tree.groups("lu_table_template")}
        self.templates.update({group.name: group
                               for group in tree.groups("power_lut_template")})

    def error(self, message, node):
        return LibertyError(message, self.path, node.line, node.column)


def _index(group, name, context):
    attribute = group.complex_one(name)
    return None if attribute is None else attribute.floats(context.path)


def _table(group, context, values_scale=None):
    if group.name == "scalar":
        # built-in one-value template
        return None

    # template variables
    template = context.templates.get(group.name)
    if template is None:
        raise context.error(f"{group.type} names lu_table_template {group.name}, which the "
                            f"library doesn't have", group)
    variables = [template.value("variable_1"), template.value("variable_2"),
                 template.value("variable_3")]
    kinds = [LOAD if variable == LOAD else "transition" if variable in TRANSITIONS else None
             for variable in variables[:2]]
    if variables[2] is not None or sorted(map(str, kinds)) != sorted([LOAD, "transition"]):
        raise context.error(f"{group.type}: only tables over the input transition and {LOAD} "
                            f"are read; template {group.name} has "
                            f"{', '.join(map(str, filter(None, variables)))}", group)

    # indexes and values
    index_1 = _index(group, "index_1", context) or _index(template, "index_1", context)
    index_2 = _index(group, "index_2", context) or _index(template, "index_2", context)
    values = group.complex_one("values")
    if not index_1 or not index_2 or values is None:
        raise context.error(f"{group.type} has no index_1, index_2 or values", group)
    rows = values.rows(context.path)

    # transpose [load][transition] tables
    if kinds[0] == LOAD:
        index_1, index_2 = index_2, index_1
        if len({len(row) for row in rows}) > 1:
            raise context.error(f"{group.type}: the rows of values differ in length", group)
        rows = [list(column) for column in zip(*rows)]

    # scaled table
    try:
        scale = context.ns if values_scale is None else values_scale
        return Table([value * context.ns for value in index_1],
                     [value * context.pf for value in index_2],
                     [[value * scale for value in row] for row in rows])
    except ValueError as error:
        raise context.error(f"{group.type}: {error}", group) from None


def _number(group, name, context, scale=1.0):
    attribute = group.attribute(name)
    return None if attribute is None else attribute.float(context.path) * scale


def _string(group, name):
    attribute = group.attribute(name)
    return None if attribute is None else attribute.string()


def _timing(group, context):
    tables = {}
    for name in TABLES:
        found = group.groups(name)
        tables[name] = _table(found[-1], context) if found else None
    if all(table is None for table in tables.values()):
        if any(group.groups(name) for name in SIGMA_TABLES.values()):
            raise context.error("timing has sigma tables but no delay or transition table",
                                group)
        return None

    # LVF tables
    sigmas = {}
    for name in TABLES:
        for found in group.groups(SIGMA_TABLES[name]):
            kind = _string(found, "sigma_type")
            if kind not in SIGMA_TYPES:
                raise context.error(f"{found.type} has sigma_type {kind}; only early and late "
                                    "are read", found)
            if (name, kind) in sigmas:
                raise context.error(f"{found.type} with sigma_type {kind} is given twice", found)
            table = _table(found, context)
            if table is None:
                raise context.error(f"{found.type} is a scalar table", found)
            sigmas[(name, kind)] = table
    try:
        return Timing(related_pin=_string(group, "related_pin") or "",
                      timing_sense=_string(group, "timing_sense") or "",
                      timing_type=_string(group, "timing_type") or "combinational",
                      when=_string(group, "when"), sdf_cond=_string(group, "sdf_cond"),
                      sigmas=sigmas, **tables)
    except ValueError as error:
        raise context.error(f"timing: {error}", group) from None


def _internal_power(group, context):
    tables = {}
    for name in ("rise_power", "fall_power"):
        found = group.groups(name)
        tables[name] = _table(found[-1], context, context.pj) if found else None
    if any(table is None for table in tables.values()):
        return None
    try:
        return InternalPower(related_pin=_string(group, "related_pin") or "",
                             when=_string(group, "when"), **tables)
    except ValueError as error:
        raise context.error(f"internal_power: {error}", group) from None


def _pin(group, context):
    timings = [_timing(timing, context) for timing in group.groups("timing")]
    powers = [_internal_power(power, context) for power in group.groups("internal_power")]
    try:
        return Pin(name=group.name,
                   direction=_string(group, "direction") or "",
                   capacitance=_number(group, "capacitance", context, context.pf),
                   rise_capacitance=_number(group, "rise_capacitance", context, context.pf),
                   fall_capacitance=_number(group, "fall_capacitance", context, context.pf),
                   max_transition=_number(group, "max_transition", context, context.ns),
                   max_capacitance=_number(group, "max_capacitance", context, context.pf),
                   function=_string(group, "function"),
                   timings=[timing for timing in timings if timing is not None],
                   internal_powers=[power for power in powers if power is not None])
    except ValueError as error:
        raise context.error(f"pin {group.name}: {error}", group) from None


def cell_tables(tree, cell, path=None):
    """One cell of a parsed library as a `writer.Cell`, in file order and in ns, pF, pJ
    and nW whatever the library's units.

    Only NLDM delay, transition and internal power tables and their early and late LVF sigma
    tables over the input transition and total_output_net_capacitance are read. A ``scalar`` table comes back as None, and
    timing or internal_power groups with none of those tables (setup, hold) are left out.
    """
    found = tree.groups("cell", cell)
    if not found:
        raise LibertyError(f"the library has no cell {cell}", path, tree.line, tree.column)
    group = found[0]
    context = _Context(tree, path)
    area = group.attribute("area")
    if area is None:
        raise context.error(f"cell {cell} has no area", group)
    try:
        leakages = [Leakage(_string(leakage, "when") or "",
                            _number(leakage, "value", context, context.nw))
                    for leakage in group.groups("leakage_power")]
        return Cell(name=cell, area=area.float(path),
                    pins=[_pin(pin, context) for pin in group.groups("pin")],
                    dont_use=str(group.value("dont_use", "false")).lower() == "true",
                    footprint=_string(group, "cell_footprint"),
                    leakage_power=_number(group, "cell_leakage_power", context, context.nw),
                    leakages=leakages)
    except ValueError as error:
        if isinstance(error, LibertyError):
            raise
        raise context.error(f"cell {cell}: {error}", group) from None
