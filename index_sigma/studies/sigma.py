import math
import sys
from pathlib import Path

from ..char import assemble, flow, nldm, samples
from ..char.bench import CellSpec
from ..liberty import reader
from ..liberty.writer import TABLES
from ..spice import pool
from . import StudyError

SAMPLES = 100
KINDS = ("early", "late")
NS = 1e9
PF = 1e12

# samples of one bench load in the study's own loop
SAMPLES_PER_JOB = 10


def early_late(values):
    """Early and late sigma of samples, in the study's own code: the root of twice the sum of
    the squared deviations below the mean over the count of all samples, and the same
    above."""
    values = list(values)
    if len(values) < 2:
        raise StudyError(f"sigma needs at least 2 samples, not {len(values)}")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"a sample is {value!r}, not a finite number")
    if all(value == values[0] for value in values):
        return 0.0, 0.0
    mean = math.fsum(values) / len(values)
    below = [mean - value for value in values if value < mean]
    above = [value - mean for value in values if value > mean]
    early = math.sqrt(2.0 * math.fsum(x * x for x in below) / len(values))
    late = math.sqrt(2.0 * math.fsum(x * x for x in above) / len(values))
    return early, late


def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and \
        math.isfinite(value)


def group_sigma(states):
    """Early and late sigma of a timing group without when at one table entry, by the study's
    own code, and whether the floor set the late sigma. states holds (nominal value, [samples])
    of each side state, with the samples in seed order.

    Both sigmas are those of the per-sample largest value over the states. The late sigma is
    never written below the largest, over the states, of the state's own late sigma plus a
    third of its nominal value less the group's, which is the largest nominal value."""
    states = [(nominal, list(values)) for nominal, values in states]
    if not states:
        raise StudyError("a group needs at least one state")
    for number, (nominal, values) in enumerate(states):
        if not finite(nominal):
            raise StudyError(f"state {number} has a nominal value of {nominal!r}, not a finite "
                             "number")
        for value in values:
            if not finite(value):
                raise StudyError(f"state {number} has a sample of {value!r}, not a finite "
                                 "number")
        if len(values) != len(states[0][1]):
            raise StudyError(f"state {number} has {len(values)} samples and state 0 has "
                             f"{len(states[0][1])}, so a sample is missing")

    # per-sample largest value
    largest = [max(column) for column in zip(*(values for _, values in states))]
    early, late = early_late(largest)

    # floor of the late sigma
    nominal = max(value for value, _ in states)
    floor = max(early_late(values)[1] + (value - nominal) / 3.0 for value, values in states)
    return early, max(late, floor), floor > late


def states_sigma(found, states, table):
    """Early and late sigma of table over a group's states at one point by the study's own
    group reduction, and whether the floor set the late sigma. found maps a point key to
    ({table: [samples]}, {table: nominal value}), as simulate() gives for one cell."""
    try:
        early, late, floored = group_sigma((found[point.key][1].get(table),
                                            found[point.key][0][table]) for point in states)
    except StudyError as error:
        at = f" at {states[0].slew} s, {states[0].load} F" if states else ""
        raise StudyError(f"{table} of {', '.join(point.arc for point in states)}{at}: "
                         f"{error}") from None
    return {"early": early, "late": late}, floored


def digit(value):
    """One unit of the tenth significant digit of a written value, the precision that the
    writer keeps."""
    value = abs(value)
    return 10.0 ** (math.floor(math.log10(value)) - 9) if value > 0 else 1e-30


def lvf_cells(library, corners):
    """Every cell with LVF tables in the library of each corner, as {(corner, cell): Cell}."""
    found = {}
    for corner in corners:
        path = flow.library_file(library, corner)
        if not path.is_file():
            raise StudyError(f"no library at {path}")
        tree = reader.read_library(path)
        for name in reader.cell_names(tree):
            cell = reader.cell_tables(tree, name, path)
            if any(timing.sigmas for pin in cell.pins for timing in pin.timings):
                found[(corner, name)] = cell
    return found


def chosen_cells(library, corners, cells=None):
    """lvf_cells() cut to the named cells, each of which must have LVF, and never empty."""
    found = lvf_cells(library, corners)
    if cells:
        missing = sorted(set(cells) - {cell for _, cell in found})
        if missing:
            raise StudyError(f"{library} has no LVF of {', '.join(missing)} at "
                             f"{', '.join(corners)}")
        found = {key: value for key, value in found.items() if key[1] in cells}
    if not found:
        raise StudyError(f"{library} has no LVF table at {', '.join(corners)}")
    return found


def left_out(cell, corner):
    """Labels of the timing groups of a cell whose LVF the pending list names as left out at a
    corner (rows lvf:CELL/CORNER/GROUP)."""
    path = Path(flow.PENDING)
    if not path.is_file():
        raise StudyError(f"no pending list at {path}")
    prefix = f"lvf:{cell}/{corner}/"
    return {key.removeprefix(prefix) for key in assemble.pending_keys(path.read_text())
            if key.startswith(prefix)}


def groups_of(entry, cell, where, corner):
    """(timing group, Timing) of every LVF timing group of a written cell. A group may lack
    LVF only where the pending list names it as left out at the corner."""
    written = {(timing.related_pin, timing.timing_sense, timing.when): timing
               for pin in cell.pins for timing in pin.timings if timing.sigmas}
    listed = left_out(entry["name"], corner)
    pairs = []
    for group in CellSpec.from_entry(entry).groups:
        timing = written.pop((group.input, group.sense, group.when), None)
        if timing is None and group.label in listed:
            continue
        if timing is None:
            raise StudyError(f"{where}: {entry['name']} has no LVF for timing group "
                             f"{group.label}")
        if group.label in listed:
            raise StudyError(f"{where}: {entry['name']} {group.label} has LVF, but "
                             f"{flow.PENDING} lists it as left out")
        for table in TABLES:
            for kind in KINDS:
                if (table, kind) not in timing.sigmas:
                    raise StudyError(f"{where}: {entry['name']} {group.label} has no {kind} "
                                     f"sigma of {table}")
        pairs.append((group, timing))
    if written:
        raise StudyError(f"{where}: {entry['name']} has LVF for timing groups that its "
                         f"function does not give: {sorted(written)}")
    return pairs


def settings_of(corner, build, names):
    """Corner settings without the result cache, because a rerun checks written figures."""
    settings, entries, _ = flow.settings_for(corner, build, names)
    return nldm.Settings(**{**settings.__dict__, "cache": None}), entries


def rerun(entry, model_path, thresholds, vdd, numbers, tasks, transient="edge", step_share=1):
    """The study's own sample loop for the samples numbered in numbers: seed, draw and measure
    each (point, settle) task on one bench of its own, with the sample transient and step share
    given. Each sample's draw depends on its seed alone, so one load serves them all."""
    cell = CellSpec.from_entry(entry)
    corner = samples.Corner(f"{samples.SECTION} study", samples.SECTION, vdd, 27.0)
    bench = samples.SampleBench(pool.engine(), cell, corner, model_path, thresholds)
    bench.load()
    arcs = {arc.label: arc for arc in cell.arcs}
    found = []
    for number in numbers:
        bench.engine.output([f"setseed {samples.SEED_BASE + number}", "mc_source"],
                            {"study sample": number})
        found.append([bench.sample_arc(arcs[point.arc], point, settle, transient, step_share)
                      for point, settle in tasks])
    return found


def simulate(points, build, log=sys.stderr, count=SAMPLES, transient="edge", step_share=1):
    """Samples 0 to count - 1 of each point, by the study's own loop, with the nominal value
    of each point. points maps cell name to (entry, settings, [Point]); the result maps cell
    name and point key to ({table: [sample values]}, nominal values). transient and
    step_share are passed to SampleBench.sample_arc."""
    # an absolute model path, because every worker runs in its own run folder
    build = Path(build).resolve()

    # nominal values and settling, without the cache
    jobs, owners = [], []
    for name, (entry, settings, cell_points) in points.items():
        by_corner = {}
        for point in cell_points:
            by_corner.setdefault(point.corner, []).append(point)
        for corner, corner_points in by_corner.items():
            corner_settings, _ = settings_of(corner, build, [name])
            jobs.append((samples.job_nominal, (entry, corner_settings, corner_points)))
            owners.append((name, corner_points))
    answers = pool.run(jobs, build / "run", "sigma study: nominal points", log)
    nominal = {name: {} for name in points}
    settle = {name: {} for name in points}
    for (name, corner_points), answer in zip(owners, answers):
        for point, (values, point_settle) in zip(corner_points, answer):
            nominal[name][point.key] = values
            settle[name][point.key] = point_settle

    # every sample of every point
    jobs, owners = [], []
    for name, (entry, settings, cell_points) in points.items():
        model_path = samples.model_file(entry, build / "models")
        tasks = [(point, settle[name][point.key]) for point in cell_points]
        for start in range(0, count, SAMPLES_PER_JOB):
            numbers = list(range(start, min(count, start + SAMPLES_PER_JOB)))
            jobs.append((rerun, (entry, str(model_path), settings.thresholds,
                                 settings.corner.vdd, numbers, tasks, transient, step_share)))
            owners.append((name, cell_points))
    label = f"sigma study: {count} samples"
    if (transient, step_share) != ("edge", 1):
        label += f" ({transient} transient, step / {step_share})"
    answers = pool.run(jobs, build / "run", label, log)
    found = {name: {} for name in points}
    for (name, cell_points), answer in zip(owners, answers):
        for sample_values in answer:
            for point, values in zip(cell_points, sample_values):
                rows = found[name].setdefault(point.key, {table: [] for table in TABLES})
                for table in TABLES:
                    rows[table].append(values[table])
    return {name: {key: (rows, nominal[name][key]) for key, rows in cell_rows.items()}
            for name, cell_rows in found.items()}
