import math
import time
from dataclasses import dataclass, field

import numpy as np

from ..liberty.table import lookup
from ..spice import cache as result_cache
from ..spice.engine import SimulationError
from ..spice import pool
from .bench import Bench, CellSpec, Corner, Thresholds
from .logic import truth_table

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# internal energy per output edge
ENERGIES = ("rise_energy", "fall_energy")

# midpoints are held to a share of the sign-off bound, so that points away from them stay
# inside the full bound.
BETWEEN_SHARE = 0.7
MAX_INDEX_POINTS = 20


@dataclass(frozen=True)
class Settings:
    """Times in seconds and loads in farads."""

    corner: Corner
    thresholds: Thresholds
    models: str
    cache: str = None
    max_transition: float = 1.5e-9
    slew_range: tuple = (10e-12, 1.5e-9)
    min_load: float = 0.5e-15
    points: int = 5
    error_pct: float = 5.0
    error_abs: float = 2e-12


class CharacterisationError(RuntimeError):
    pass


def geometric(start, stop, count):
    if count < 2 or start <= 0 or stop <= start:
        raise ValueError(f"no geometric index from {start} to {stop} in {count} points")
    return [float(value) for value in np.geomspace(start, stop, count)]


def tolerance(value, settings, share=1.0):
    """Error bound of a value, the larger of error_pct of it and error_abs, times share."""
    return share * max(settings.error_pct / 100.0 * abs(value), settings.error_abs)


# benches per cell and settings
_benches = {}


def bench(entry, settings):
    key = (entry["name"], settings)
    if key not in _benches:
        cell = CellSpec.from_entry(entry)
        cache = result_cache.Cache(settings.cache)
        _benches[key] = Bench(pool.engine(), cell, settings.corner, settings.models,
                              settings.thresholds, cache)
    return _benches[key]


def job_logic(entry, settings):
    """Check that every input vector gives each output within 10% of the rail that the
    function says, and return the number of vectors."""
    deck = bench(entry, settings)
    vdd = settings.corner.vdd
    for vector, expected in truth_table(deck.cell.inputs, deck.cell.outputs):
        levels = deck.dc_levels(vector)
        for pin, high in expected.items():
            target = vdd if high else 0.0
            if abs(levels[pin] - target) > 0.1 * vdd:
                raise CharacterisationError(
                    f"{entry['name']}: {pin} is {levels[pin]:.3f} V for {vector}, "
                    f"but the function gives {int(high)}")
    return len(truth_table(deck.cell.inputs, deck.cell.outputs))


def job_max_capacitance(entry, settings):
    """Load (F) of each output at which, at the largest slew, the slowest output edge of any
    arc reaches the maximum transition."""
    deck = bench(entry, settings)
    slew = settings.slew_range[1]
    target = settings.max_transition
    result = {}
    for output in deck.cell.outputs:
        arcs = [arc for arc in deck.cell.arcs if arc.output == output]

        def worst(load):
            values = [deck.arc_point(arc, slew, load) for arc in arcs]
            return max(max(value["rise_transition"], value["fall_transition"]) for value in values)

        result[output] = _solve_load(worst, target, entry["name"], output)
    return result


def _solve_load(worst, target, name, output):
    """Load where worst(load) reaches target, by bracketing and the Illinois method."""
    # bracket the target
    low, low_value = 0.0, None
    high = 10e-15
    for _ in range(20):
        high_value = worst(high)
        if high_value >= target:
            break
        low, low_value = high, high_value
        high *= 4
    else:
        raise CharacterisationError(f"{name}: {output} stays below a {target:g} s transition "
                                    f"up to {high:g} F")
    if low_value is None:
        raise CharacterisationError(f"{name}: {output} passes a {target:g} s transition at "
                                    f"{high:g} F already")

    # Illinois steps
    side = 0
    for _ in range(40):
        guess = high - (high_value - target) * (high - low) / (high_value - low_value)
        value = worst(guess)
        if abs(value - target) <= 0.002 * target:
            return guess
        if value > target:
            high, high_value = guess, value
            if side == -1:
                low_value = target + (low_value - target) / 2
            side = -1
        else:
            low, low_value = guess, value
            if side == 1:
                high_value = target + (high_value - target) / 2
            side = 1
    raise CharacterisationError(f"{name}: no load found for a {target:g} s transition on {output}")


@dataclass
class ArcResult:
    """Tables of one timing group in SI units, on index_1 slews and index_2 loads."""

    cell: str
    group: object
    index_1: list
    index_2: list
    tables: dict
    checked: int = 0
    worst: dict = field(default_factory=dict)
    added: list = field(default_factory=list)
    miss: str = None
    runs: int = 0
    cpu_seconds: float = 0.0


def slowest(points):
    """Each table's largest value over the side states' points, without the energies."""
    if not points:
        raise CharacterisationError("no side state to take the slowest of")
    return {name: max(point[name] for point in points) for name in TABLES}


def group_point(deck, group, slew, load):
    """A timing group's entries at one point: its state's, or the slowest of its states."""
    points = [deck.arc_point(arc, slew, load) for arc in group.arcs]
    return points[0] if len(points) == 1 else slowest(points)


def _grid(deck, group, slews, loads):
    values = {}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            point = group_point(deck, group, slew, load)
            for name in TABLES + ENERGIES:
                if name in point:
                    values.setdefault(name, np.zeros((len(slews), len(loads))))[i, j] = point[name]
    return values


def _between_error(deck, group, slews, loads, values, settings, slew, load):
    """Worst (share of the bound, table, simulated, interpolated) over the tables at a point."""
    point = group_point(deck, group, slew, load)
    worst = (0.0, None, 0.0, 0.0)
    for name in TABLES:
        table = lookup(slews, loads, values[name].tolist(), slew, load)
        error = abs(table - point[name])
        share = error / tolerance(point[name], settings)
        if share > worst[0]:
            worst = (share, name, point[name], table)
    return worst


def job_arc(entry, settings, label, loads):
    """Grid of one timing group, with index points added where a direct run between points
    misses."""
    started = time.process_time()
    deck = bench(entry, settings)
    groups = {group.label: group for group in deck.cell.groups}
    if label not in groups:
        raise CharacterisationError(f"{entry['name']} has no timing group {label}")
    group = groups[label]
    slews = geometric(*settings.slew_range, settings.points)
    loads = list(loads)
    runs_before = deck.runs
    checked = set()
    result = ArcResult(entry["name"], group, slews, loads, {})
    worst_seen = (0.0, None, 0.0, 0.0, 0.0, 0.0)

    while True:
        # grid and midpoint checks
        values = _grid(deck, group, slews, loads)
        failed = {"slew": set(), "load": set(), "both": set()}
        for i in range(len(slews) - 1):
            for j in range(len(loads)):
                for slew, load, axis, cell in _checks(slews, loads, i, j):
                    share, name, simulated, table = _between_error(deck, group, slews, loads,
                                                                   values, settings, slew, load)
                    checked.add((slew, load))
                    if share > worst_seen[0]:
                        worst_seen = (share, name, simulated, table, slew, load)
                    if share > BETWEEN_SHARE:
                        failed[axis].add(cell)

        # a centre miss splits both axes of its cell, unless an edge miss already splits one.
        add_slews = {i for i, _ in failed["slew"]}
        add_loads = {j for _, j in failed["load"]}
        for i, j in failed["both"]:
            if i not in add_slews and j not in add_loads:
                add_slews.add(i)
                add_loads.add(j)
        if not add_slews and not add_loads:
            break
        if len(slews) + len(add_slews) > MAX_INDEX_POINTS or \
                len(loads) + len(add_loads) > MAX_INDEX_POINTS:
            result.miss = (f"between-point error {worst_seen[0]:.2f} of the bound on "
                           f"{worst_seen[1]} after {len(slews)} by {len(loads)} points")
            break

        # split the missed intervals
        new_slews = [(slews[i] + slews[i + 1]) / 2 for i in sorted(add_slews)]
        new_loads = [(loads[j] + loads[j + 1]) / 2 for j in sorted(add_loads)]
        result.added += [("index_1", value) for value in new_slews]
        result.added += [("index_2", value) for value in new_loads]
        slews = sorted(slews + new_slews)
        loads = sorted(loads + new_loads)
        # every midpoint is checked again, because a changed grid changes the interpolation.
        checked = set()
        worst_seen = (0.0, None, 0.0, 0.0, 0.0, 0.0)

    result.index_1, result.index_2 = slews, loads
    result.tables = {name: table.tolist() for name, table in values.items()}
    result.checked = len(checked)
    result.worst = {"share": worst_seen[0], "table": worst_seen[1], "simulated": worst_seen[2],
                    "interpolated": worst_seen[3], "slew": worst_seen[4], "load": worst_seen[5]}
    result.runs = deck.runs - runs_before
    result.cpu_seconds = time.process_time() - started
    return result


def _checks(slews, loads, i, j):
    """Midpoints of slew interval i on load line j, and of the cell to its right.

    Each comes with the axis that it tests and the grid cell (slew interval,
    load interval) that an added point would split.
    """
    slew = (slews[i] + slews[i + 1]) / 2
    below = min(j, len(loads) - 2)
    yield slew, loads[j], "slew", (i, below)
    if j + 1 < len(loads):
        load = (loads[j] + loads[j + 1]) / 2
        yield slews[i], load, "load", (i, j)
        yield slew, load, "both", (i, j)
        if i + 2 == len(slews):
            yield slews[i + 1], load, "load", (i, j)


def job_leakage(entry, settings):
    """Static power (W) of every input state, as (state, power) pairs."""
    deck = bench(entry, settings)
    return [(vector, deck.leakage(vector)["leakage_power"])
            for vector, _ in truth_table(deck.cell.inputs, deck.cell.outputs)]


def job_capacitance(entry, settings, pin, loads):
    """Rise and fall capacitance of an input, with the side inputs at its first sensitising
    state, the middle slew and the first load."""
    deck = bench(entry, settings)
    arcs = [arc for arc in deck.cell.arcs if arc.input == pin]
    if not arcs:
        raise CharacterisationError(f"{entry['name']}: input {pin} has no arc")
    slews = geometric(*settings.slew_range, settings.points)
    return deck.capacitance(pin, arcs[0].side, slews[len(slews) // 2], loads[0])
