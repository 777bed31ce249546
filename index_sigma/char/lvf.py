import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..liberty.header import format_number
from ..liberty.table import lookup
from ..spice import pool
from . import nldm
from .bench import CellSpec
from .samples import Point, job_nominal, job_sample, model_file, store_folder

SAMPLES = 100

# sigma error allowed between index points (s)
BOUNDS = {"cell_rise": 1e-12, "cell_fall": 1e-12, "rise_transition": 0.5e-12,
          "fall_transition": 0.5e-12}
KINDS = ("early", "late")

# a probe misses where it passes the bound itself. the nominal tables refine at 0.7 of theirs,
# but a sigma table costs 100 transients a point, and the off-grid points lie where the
# bilinear error of a smooth table is 0.84 times that at a centre.
PROBE_SHARE = 1.0

# nominal points in one job
NOMINAL_PART = 8

# Liberty units of the written index
NS = 1e9
PF = 1e12


class LvfError(nldm.CharacterisationError):
    pass


def early_late(values):
    """Early and late sigma of samples: the root of twice the sum of the squared deviations
    below the sample mean over the count of all samples, and the same above.

    The count of all samples is the divisor, so that a sample crossing the mean moves
    neither sigma by a jump.
    """
    values = list(values)
    if not all(isinstance(value, (int, float, np.floating)) for value in values):
        raise LvfError("a sample is not a number")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise LvfError(f"sigma needs at least 2 samples, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise LvfError("a sample is not finite")
    # equal samples have no spread, though their float mean can differ from them in the last bit
    if np.all(values == values[0]):
        return 0.0, 0.0
    deviations = values - values.mean()
    below = deviations[deviations < 0]
    above = deviations[deviations > 0]
    early = math.sqrt(2.0 * float(np.sum(below * below)) / values.size)
    late = math.sqrt(2.0 * float(np.sum(above * above)) / values.size)
    return early, late


def written(value, scale):
    """A time or load as it reads back from Liberty text that holds value * scale.

    Points are simulated at these values, so that a rebuild on the index read back from a
    committed library simulates the very same floats.
    """
    return float(format_number(value * scale)) / scale


def base_index(settings, max_load):
    slews = [written(value, NS) for value in nldm.geometric(*settings.slew_range,
                                                            settings.points)]
    loads = [written(value, PF) for value in nldm.geometric(settings.min_load, max_load,
                                                            settings.points)]
    return slews, loads


def probes(slews, loads):
    """Centres of the index's cells at written values, with the interval pair that each
    splits.

    A centre is off the grid in both axes, where the bilinear error of a smooth table is
    largest, so each probe costs one point where the nominal grid checks take three.
    """
    return [((written((slews[i] + slews[i + 1]) / 2, NS),
              written((loads[j] + loads[j + 1]) / 2, PF)), (i, j))
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


# sigma tables

def group_early_late(states):
    """Early and late sigma of a timing group at one entry, whether the floor set the late
    one, and the gap between the samples' mean and the nominal value, from (nominal value,
    samples) of each of its side states.

    Sample by sample the group takes the largest value over its states, as its nominal value
    does. The spread of that largest value is narrower than a state's where states tie, so the
    late sigma is never below the largest, over the states, of the state's own late sigma plus
    a third of its nominal value less the group's, which keeps the group's late bound at three
    sigma at or above every state's own. A group of one state gives that state's sigma.
    """
    if not states:
        raise LvfError("a timing group has no side state to take sigma from")
    counts = {len(samples) for _, samples in states}
    if len(counts) != 1:
        raise LvfError(f"the side states of a timing group have {sorted(counts)} samples, not "
                       "one count")
    nominals = [nominal for nominal, _ in states]
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value)
               for value in nominals):
        raise LvfError(f"a nominal value of a side state is not a finite number: {nominals}")
    own = [early_late(samples) for _, samples in states]
    largest = np.max(np.array([np.asarray(samples, dtype=float) for _, samples in states]),
                     axis=0)
    early, late = early_late(largest)
    nominal = max(nominals)
    floor = max(state_late + (value - nominal) / 3.0
                for value, (_, state_late) in zip(nominals, own))
    return {"early": early, "late": max(late, floor), "floored": floor > late,
            "mean_gap": float(largest.mean()) - nominal}


def group_sigmas(group, corner, temp, slews, loads, samples, nominal):
    """{(table, kind): values[i][j]} of a timing group in seconds, with {table: values[i][j]}
    of where the floor set the late sigma and of the samples' mean less the nominal value."""
    sigmas, floored, gaps = {}, {}, {}
    for table in nldm.TABLES:
        shape = (len(slews), len(loads))
        early, late, gap = np.zeros(shape), np.zeros(shape), np.zeros(shape)
        floors = [[False] * len(loads) for _ in slews]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                keys = [Point(corner, temp, arc.label, slew, load).key for arc in group.arcs]
                # a group of one state needs no nominal value, because its floor is its own
                # late sigma
                found = group_early_late([(nominal[key][table] if len(keys) > 1 else 0.0,
                                           samples[key][table]) for key in keys])
                early[i, j], late[i, j], gap[i, j] = found["early"], found["late"], \
                    found["mean_gap"]
                floors[i][j] = found["floored"]
        sigmas[(table, "early")] = early.tolist()
        sigmas[(table, "late")] = late.tolist()
        floored[table] = floors
        gaps[table] = gap.tolist()
    return sigmas, floored, gaps


def point_sigmas(group, corner, temp, slew, load, samples, nominal):
    sigmas, _, _ = group_sigmas(group, corner, temp, [slew], [load], samples, nominal)
    return {key: values[0][0] for key, values in sigmas.items()}


@dataclass
class LvfResult:
    """Sigma tables of one timing group at one corner, in seconds, on their own index."""

    cell: str
    corner: str
    group: object
    index_1: list
    index_2: list
    sigmas: dict = field(default_factory=dict)
    floored: dict = field(default_factory=dict)
    gaps: dict = field(default_factory=dict)
    probes: list = field(default_factory=list)
    worst: dict = field(default_factory=dict)
    added: list = field(default_factory=list)
    miss: str = None
    fixed: bool = False
    suspects: set = field(default_factory=set)
    start: str = None


def edge_probes(slews, loads, cell):
    """Midpoints of the four edges of an index cell at written values, with the axis that a
    miss there splits."""
    i, j = cell
    slew = written((slews[i] + slews[i + 1]) / 2, NS)
    load = written((loads[j] + loads[j + 1]) / 2, PF)
    return [((slew, loads[j]), "slew"), ((slew, loads[j + 1]), "slew"),
            ((slews[i], load), "load"), ((slews[i + 1], load), "load")]


def _share(result, temp, samples, nominal, slew, load):
    """Worst share of the bound over the sigma tables at one point, with its details."""
    direct = point_sigmas(result.group, result.corner, temp, slew, load, samples, nominal)
    worst = {"share": 0.0}
    for (table, kind), value in direct.items():
        interpolated = lookup(result.index_1, result.index_2, result.sigmas[(table, kind)],
                              slew, load)
        share = abs(interpolated - value) / BOUNDS[table]
        if share > worst["share"]:
            worst = {"share": share, "table": table, "kind": kind, "slew": slew, "load": load,
                     "direct": value, "interpolated": interpolated}
    return worst


def splits(result, temp, samples, nominal, failed):
    """Slew and load intervals to split for the index cells whose centre missed, from the
    probes at their edge midpoints: an edge that misses splits its own axis, and a cell whose
    edges all pass is split in both."""
    add_slews, add_loads = set(), set()
    for cell in failed:
        axes = {axis for (slew, load), axis in edge_probes(result.index_1, result.index_2, cell)
                if _share(result, temp, samples, nominal, slew, load)["share"] >
                PROBE_SHARE}
        if "slew" in axes or not axes:
            add_slews.add(cell[0])
        if "load" in axes or not axes:
            add_loads.add(cell[1])
    return add_slews, add_loads


def _probe_check(result, temp, samples, nominal):
    """Worst share of the bound over the centre probes, and the index cells whose centre
    misses by more than PROBE_SHARE of it."""
    failed = set()
    worst = {"share": 0.0}
    for (slew, load), cell in probes(result.index_1, result.index_2):
        found = _share(result, temp, samples, nominal, slew, load)
        if found["share"] > worst["share"]:
            worst = found
        if found["share"] > PROBE_SHARE:
            failed.add(cell)
    return worst, failed


class Plan:
    """Timing groups that get LVF at one corner: (settings, entry, max_loads) of each cell."""

    def __init__(self):
        self.cells = []

    def add(self, settings, entry, max_loads):
        self.cells.append((settings, entry, max_loads))


def lead_corners(plan):
    """The corner of each cell that refines first: the one of median temperature, the
    cooler of the middle two."""
    temps = {}
    for settings, entry, _ in plan.cells:
        temps.setdefault(entry["name"], []).append((settings.corner.temp, settings.corner.name))
    return {name: sorted(found)[(len(found) - 1) // 2][1] for name, found in temps.items()}


def scaled_loads(loads, max_from, max_to):
    """A load axis moved to another corner: every load above the least scaled by the ratio of
    the two corners' max_capacitance over the least, so that the axis ends at max_to."""
    least = loads[0]
    if not max_from > least or not max_to > least:
        raise LvfError(f"max_capacitance {max_from:g} F or {max_to:g} F is not above the least "
                       f"load {least:g} F")
    # the last load is max_to as written, because the scaled value can round a digit away
    ratio = (max_to - least) / (max_from - least)
    return ([least] + [written(least + (load - least) * ratio, PF) for load in loads[1:-1]] +
            [written(max_to, PF)])


@dataclass
class _Run:
    """State of one characterise() call. Cells are keyed by name, their settings and max loads
    by (cell, corner), nominal values and samples by cell and then point key, and timing groups
    by (corner, cell, group label)."""

    build: Path
    folder: Path
    count: int
    transient: str
    started: float
    entries: dict = field(default_factory=dict)
    settings: dict = field(default_factory=dict)
    max_loads: dict = field(default_factory=dict)
    model_paths: dict = field(default_factory=dict)
    temps: dict = field(default_factory=dict)
    nominal: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    spent: dict = field(default_factory=dict)
    simulated: dict = field(default_factory=dict)
    results: dict = field(default_factory=dict)
    waiting: dict = field(default_factory=dict)
    active: set = field(default_factory=set)
    rounds: int = 0


def characterise(plan, run_root, build, log, fixed=None, count=SAMPLES, store=None,
                 transient="edge", lead=True):
    """Sigma tables of every timing group of the plan by (corner, cell, group label), a
    summary of the run, and the samples of every point by cell and point key.

    fixed maps (corner, cell, group label) to a committed (index_1, index_2), which is then
    simulated as it is. Otherwise each cell's lead corner starts on the base grid, and with
    lead its other corners start from the lead corner's final index once that is done. An
    index cell whose same-seed probe at its centre misses the bound by more than PROBE_SHARE
    gets probes at its edge midpoints in the next round, and is then split as splits() says.
    Samples are stored under store_folder(build, store).
    """
    started = time.monotonic()
    build = Path(build).resolve()
    run = _Run(build, store_folder(build, store), count, transient, started)
    fixed = fixed or {}
    _start(run, plan, fixed, lead_corners(plan) if lead else {})

    # one model file and settings per cell
    run.model_paths = {name: model_file(entry, build / "models")
                       for name, entry in run.entries.items()}
    run.temps = {corner: settings.corner.temp for (_, corner), settings in run.settings.items()}
    # samples and nominal values by cell, then by point key, because cells share arc labels
    run.nominal = {name: {} for name in run.entries}
    run.values = {name: {} for name in run.entries}
    run.spent = {name: {"cpu_seconds": 0.0, "transients": 0, "time_points": 0}
                 for name in run.entries}
    run.active = set(run.results)

    while run.active:
        _round(run, log)
    return run.results, _summary(run), run.values


def _start(run, plan, fixed, leads):
    """The cells of the plan, and the starting index of each timing group or the lead group
    that it waits for."""
    for settings, entry, max_loads in plan.cells:
        name, corner = entry["name"], settings.corner.name
        run.entries[name] = entry
        run.settings[(name, corner)] = settings
        run.max_loads[(name, corner)] = max_loads
        for group in CellSpec.from_entry(entry).groups:
            key = (corner, name, group.label)
            if key in fixed:
                slews, loads = fixed[key]
            elif leads.get(name, corner) != corner:
                run.waiting[key] = (leads[name], name, group.label)
                continue
            else:
                slews, loads = base_index(settings, max_loads[group.output])
            run.results[key] = LvfResult(name, corner, group, list(slews), list(loads),
                                         fixed=key in fixed)
    for key, lead_key in run.waiting.items():
        if lead_key not in run.results or lead_key in fixed:
            raise LvfError(f"{key[1]} at {key[0]} waits for {lead_key[0]}, which is not refined "
                           "in this run")


def _round(run, log):
    """Nominal values and samples of the points that the active groups lack, then the tables
    and probes of each active group."""
    run.rounds += 1
    needed = _needed_points(run)
    for (cell, corner), points in needed.items():
        run.simulated[(cell, corner)] = run.simulated.get((cell, corner), 0) + len(points)
    settle = _nominal_jobs(run, needed, log)
    _sample_jobs(run, needed, settle, log)
    for key in sorted(run.active):
        if _tables_and_probes(run, run.results[key], log):
            run.active.discard(key)
    _start_waiting(run)

    shares = [result.worst.get("share", 0.0) for result in run.results.values()
              if not result.fixed]
    if shares:
        print(f"LVF round {run.rounds}: {len(run.active)} timing groups still refining, worst "
              f"probe {max(shares):.2f} of the bound, {time.monotonic() - run.started:.0f} s",
              file=log, flush=True)


def _needed_points(run):
    """Points that the active groups need and that their cell has no samples of yet, by
    (cell, corner) and point key."""
    needed = {}
    for key in run.active:
        result = run.results[key]
        temp = run.temps[result.corner]
        positions = [(slew, load) for slew in result.index_1 for load in result.index_2]
        if not result.fixed:
            positions += [point for point, _ in probes(result.index_1, result.index_2)]
            positions += [point for cell in sorted(result.suspects)
                          for point, _ in edge_probes(result.index_1, result.index_2, cell)]
        for arc in result.group.arcs:
            for slew, load in positions:
                point = Point(result.corner, temp, arc.label, slew, load)
                if point.key not in run.values[result.cell]:
                    needed.setdefault((result.cell, result.corner), {})[point.key] = point
    return needed


def _nominal_jobs(run, needed, log):
    """Nominal values of the new points, kept in the run, and their settling by cell and point
    key."""
    # parts, so that one cell's many points do not hold up the round on one worker
    jobs, owners = [], []
    for (cell, corner), points in sorted(needed.items()):
        points = list(points.values())
        for start in range(0, len(points), NOMINAL_PART):
            part = points[start:start + NOMINAL_PART]
            jobs.append((job_nominal, (run.entries[cell], run.settings[(cell, corner)], part)))
            owners.append((cell, part))
    answers = pool.run(jobs, run.build / "run", f"LVF round {run.rounds}: nominal points", log)

    settle = {name: {} for name in run.entries}
    for (cell, part), answer in zip(owners, answers):
        for point, (point_values, point_settle) in zip(part, answer):
            run.nominal[cell][point.key] = point_values
            settle[cell][point.key] = point_settle
    return settle


def _sample_jobs(run, needed, settle, log):
    """Every sample of every new point, kept in the run with the cost of the samples."""
    tasks = {}
    for (cell, corner), points in needed.items():
        tasks.setdefault(cell, []).extend((point, settle[cell][point.key])
                                          for point in points.values())
    order = sorted(tasks, key=lambda cell: -len(tasks[cell]))
    jobs, owners = [], []
    for cell in order:
        settings = run.settings[next(key for key in run.settings if key[0] == cell)]
        for number in range(run.count):
            jobs.append((job_sample, (run.entries[cell], run.model_paths[cell],
                                      settings.thresholds, settings.corner.vdd, number,
                                      tasks[cell], str(run.folder), run.transient)))
            owners.append(cell)
    answers = pool.run(jobs, run.build / "run", f"LVF round {run.rounds}: "
                       f"{sum(len(items) for items in tasks.values())} points x {run.count} "
                       "samples", log)

    gathered = {name: {} for name in run.entries}
    for cell, (sample_values, cost) in zip(owners, answers):
        for name in run.spent[cell]:
            run.spent[cell][name] += cost[name]
        for (point, _), point_values in zip(tasks[cell], sample_values):
            gathered[cell].setdefault(point.key, []).append(point_values)
    for cell, points in gathered.items():
        for key, rows in points.items():
            run.values[cell][key] = {name: np.array([row[name] for row in rows])
                                     for name in nldm.TABLES}


def _tables_and_probes(run, result, log):
    """Sigma tables of an active group from its samples, and whether the group is done: fixed,
    passed at every centre probe, or out of index points. A group that misses probes the edges
    of its missed cells first, and splits their intervals the round after."""
    temp = run.temps[result.corner]
    samples, nominals = run.values[result.cell], run.nominal[result.cell]
    result.sigmas, result.floored, result.gaps = group_sigmas(
        result.group, result.corner, temp, result.index_1, result.index_2, samples, nominals)
    if result.fixed:
        return True
    worst, failed = _probe_check(result, temp, samples, nominals)
    result.worst = worst
    if not failed:
        result.probes += [point for point, _ in probes(result.index_1, result.index_2)]
        return True

    print(f"LVF round {run.rounds}: {result.cell} {result.group.label} at {result.corner} "
          f"misses at {len(failed)} centres, worst {worst['share']:.2f} of the bound on "
          f"{worst['kind']} {worst['table']} at {worst['slew'] * 1e12:.4g} ps, "
          f"{worst['load'] * 1e15:.4g} fF ({worst['direct'] * 1e12:.3f} ps direct, "
          f"{worst['interpolated'] * 1e12:.3f} ps interpolated)", file=log)

    # the edge probes of the missed cells come first
    if failed != result.suspects:
        result.suspects = failed
        return False
    add_slews, add_loads = splits(result, temp, samples, nominals, failed)
    result.probes += [point for point, _ in probes(result.index_1, result.index_2)]
    result.probes += [point for cell in sorted(failed)
                      for point, _ in edge_probes(result.index_1, result.index_2, cell)]
    result.suspects = set()
    if len(result.index_1) + len(add_slews) > nldm.MAX_INDEX_POINTS or \
            len(result.index_2) + len(add_loads) > nldm.MAX_INDEX_POINTS:
        result.miss = (f"sigma between points {worst['share']:.2f} of the bound on "
                       f"{worst['table']} {worst['kind']} after {len(result.index_1)} by "
                       f"{len(result.index_2)} points")
        return True
    _split_intervals(result, add_slews, add_loads)
    return False


def _split_intervals(result, add_slews, add_loads):
    """Split the missed slew and load intervals of a group's index at their probes."""
    slews, loads = result.index_1, result.index_2
    new_slews = [written((slews[i] + slews[i + 1]) / 2, NS) for i in sorted(add_slews)]
    new_loads = [written((loads[j] + loads[j + 1]) / 2, PF) for j in sorted(add_loads)]
    result.added += [("index_1", value) for value in new_slews]
    result.added += [("index_2", value) for value in new_loads]
    result.index_1 = sorted(slews + new_slews)
    result.index_2 = sorted(loads + new_loads)


def _start_waiting(run):
    """Start each waiting group whose lead group is done from that group's final index, with
    the loads moved to its own corner."""
    for key, (lead_corner, name, label) in sorted(run.waiting.items()):
        lead_key = (lead_corner, name, label)
        if lead_key in run.active:
            continue
        del run.waiting[key]
        source = run.results[lead_key]
        output = source.group.output
        loads = scaled_loads(source.index_2, run.max_loads[(name, lead_corner)][output],
                             run.max_loads[(name, key[0])][output])
        run.results[key] = LvfResult(name, key[0], source.group, list(source.index_1), loads,
                                     start=lead_corner)
        run.active.add(key)


def _summary(run):
    spent = run.spent
    return {"rounds": run.rounds, "samples": run.count, "transient": run.transient,
            "cpu_seconds": {name: cost["cpu_seconds"] for name, cost in spent.items()},
            "transients": {name: cost["transients"] for name, cost in spent.items()},
            "time_points": {name: cost["time_points"] for name, cost in spent.items()},
            "points_simulated": {f"{cell} {corner}": number
                                 for (cell, corner), number in sorted(run.simulated.items())},
            "seconds": time.monotonic() - run.started}


def largest_entry(results):
    """The entry of one cell and corner with the largest sigma, with its group, the labels of
    the group's side states, its table, point and early and late sigma."""
    best = None
    for result in results:
        for (table, kind), rows in result.sigmas.items():
            for i, row in enumerate(rows):
                for j, value in enumerate(row):
                    if best is None or value > best[0]:
                        best = (value, result.group.label, table, i, j)
    if best is None:
        raise LvfError("no sigma table to pick the largest entry of")
    _, label, table, i, j = best
    result = next(result for result in results if result.group.label == label)
    return {"group": label, "states": [arc.label for arc in result.group.arcs], "table": table,
            "slew": result.index_1[i], "load": result.index_2[j],
            "early": result.sigmas[(table, "early")][i][j],
            "late": result.sigmas[(table, "late")][i][j]}


def largest_entries(results):
    """largest_entry() of each cell over its groups that are written, from results keyed by
    (cell, group label). A group that missed is left out of the library, so a cell whose
    groups all missed has no entry."""
    kept = {}
    for (cell, _), result in sorted(results.items(), key=lambda item: item[0]):
        if not result.miss:
            kept.setdefault(cell, []).append(result)
    return {cell: largest_entry(found) for cell, found in kept.items()}
