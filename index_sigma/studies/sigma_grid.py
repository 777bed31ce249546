import json
import sys
import tempfile
import tomllib
from pathlib import Path

from ..char import flow, lvf, samples
from ..char.assemble import sigma_tables
from ..liberty.writer import TABLES
from . import StudyError, study
from .sigma import (KINDS, NS, PF, SAMPLES, chosen_cells, digit, early_late, groups_of,
                    lvf_cells, simulate, states_sigma)

# a same-seed rerun of a committed entry draws the same devices, so 1% leaves room for
# nothing but a changed method.
RERUN_BOUND = 0.01

# samples that the characteriser stored and the study's own loop must agree to this share
SAMPLE_BOUND = 1e-9

# entry of each table rerun sample by sample where CI has just simulated the cell
FIXED_ENTRY = (0, 0)


def judge_written(where, written, own, source):
    """A written sigma (s) against the study's own reduction at the written precision."""
    error = abs(written - own)
    allowed = digit(written * NS) / NS
    return {"check": "entry", "where": where, "source": source, "written": written,
            "own": own, "error": error, "bound": allowed, "pass": error <= allowed}


def judge_rerun(where, written, own):
    """A written sigma (s) against a same-seed rerun, within RERUN_BOUND of the entry."""
    error = abs(written - own)
    return {"check": "rerun", "where": where, "written": written, "own": own, "error": error,
            "bound": RERUN_BOUND * written, "pass": error <= RERUN_BOUND * written}


def judge_samples(where, stored, own):
    """The characteriser's samples of one table at one point against the study's own loop,
    sample by sample; the worst sample decides."""
    if len(stored) != len(own):
        return {"check": "samples", "where": where, "error": float("inf"),
                "detail": f"{len(stored)} samples against {len(own)}", "pass": False}
    worst = (0.0, None)
    for number, (first, second) in enumerate(zip(stored, own)):
        error = abs(first - second) / max(abs(second), 1e-30)
        if error > worst[0] or worst[1] is None:
            worst = (error, number)
    return {"check": "samples", "where": where, "error": worst[0], "sample": worst[1],
            "bound": SAMPLE_BOUND, "pass": worst[0] <= SAMPLE_BOUND}


def stored_samples(build, cell, keys):
    """{key: {table: [values of samples 0 to 99]}} from the characteriser's sample store."""
    found = {key: {table: [] for table in TABLES} for key in keys}
    for number in range(SAMPLES):
        path = samples.store_path(samples.store_folder(build), cell, number)
        if not path.is_file():
            raise StudyError(f"no stored sample {path}; the CI sample's char run writes it")
        try:
            points = json.loads(path.read_text())["points"]
        except (ValueError, KeyError, TypeError) as error:
            raise StudyError(f"{path} can't be read: {error}") from None
        for key in keys:
            if key not in points:
                raise StudyError(f"{path} has no sample of {key}")
            for table in TABLES:
                found[key][table].append(points[key][table])
    return found


def point_of(corner, temp, group, slew, load):
    if len(group.arcs) != 1:
        raise StudyError(f"{group.label} covers {len(group.arcs)} side states; entries are held "
                         "to stored samples for groups of one state only")
    return samples.Point(corner, temp, group.arcs[0].label, slew, load)


def entries_of(corner, temp, pairs, entry=None):
    """(where, point, table, kind, written sigma in s) of every entry of every LVF table, or of
    entry (i, j) alone."""
    rows = []
    for group, timing in pairs:
        for (table, kind), values in timing.sigmas.items():
            cells = [entry] if entry else [(i, j) for i in range(len(values.index_1))
                                           for j in range(len(values.index_2))]
            for i, j in cells:
                if i >= len(values.index_1) or j >= len(values.index_2):
                    raise StudyError(f"{group.label} {table} has no entry {i},{j}")
                point = point_of(corner, temp, group, values.index_1[i] / NS,
                                 values.index_2[j] / PF)
                rows.append((f"{corner} {group.label} {kind} {table} [{i},{j}]", point, table,
                             kind, values.values[i][j] / NS))
    return rows


def sampled(corner, entry_of, build, pairs, temp, log):
    """Rows of a cell and corner that CI has just simulated."""
    cell = entry_of["name"]
    rows = []
    built_path = flow.library_file(Path(build) / "lib" / "sample", corner)
    built = lvf_cells(Path(build) / "lib" / "sample", [corner]) if built_path.is_file() else {}
    if (corner, cell) not in built:
        raise StudyError(f"{built_path} has no LVF of {cell}; the CI sample's char run writes it")
    built_pairs = groups_of(entry_of, built[(corner, cell)], built_path, corner)

    # every entry against the stored samples
    committed = entries_of(corner, temp, pairs)
    rebuilt = entries_of(corner, temp, built_pairs)
    stored = stored_samples(build, cell, sorted({point.key for _, point, *_ in committed}))
    for source, items in (("committed", committed), ("rebuilt", rebuilt)):
        for where, point, table, kind, value in items:
            if point.key not in stored:
                raise StudyError(f"{where}: the {source} index has no stored samples")
            early, late = early_late(stored[point.key][table])
            rows.append(judge_written(where, value, early if kind == "early" else late, source))

    # one entry of each table by the study's own loop
    settings, _, _ = flow.settings_for(corner, build, [cell])
    fixed = entries_of(corner, temp, pairs, FIXED_ENTRY)
    points = {point.key: point for _, point, *_ in fixed}
    own = simulate({cell: (entry_of, settings, list(points.values()))}, build, log)[cell]
    for key, point in points.items():
        for table in TABLES:
            rows.append(judge_samples(f"{corner} {point.arc} {table} at {point.slew * 1e12:.4g} "
                                      f"ps, {point.load * 1e15:.4g} fF", stored[key][table],
                                      own[key][0][table]))
    return rows


def reran(pairs_by_cell, library, build, log):
    """Rows of the cells and corners that CI has not simulated, each at the committed entry
    of the largest sigma. A group without when is rerun in every state that the list names and
    reduced by the study's own group reduction."""
    points, expected = {}, []
    for cell, corners in pairs_by_cell.items():
        entry = flow.cell_entries(names=[cell])[0]
        for corner, pairs in corners:
            listed = flow.library_file(library, corner).with_name("sigma_entries.toml")
            if not listed.is_file():
                raise StudyError(f"no list of largest sigma entries at {listed}")
            rows = tomllib.loads(listed.read_text()).get("entry", {})
            if cell not in rows:
                raise StudyError(f"{listed} has no entry of {cell}")
            row = rows[cell]
            group, timing = next(((group, timing) for group, timing in pairs
                                  if group.label == row["group"]), (None, None))
            if timing is None:
                raise StudyError(f"{listed}: {cell} has no LVF group {row['group']}")

            # states in group order
            labels = [arc.label for arc in group.arcs]
            if "states" not in row:
                raise StudyError(f"{listed}: {cell} {row['group']} lists no states")
            if row["states"] != labels:
                raise StudyError(f"{listed}: {cell} {row['group']} lists the states "
                                 f"{row['states']!r}, but the group has {labels!r}")

            written = {}
            for kind in KINDS:
                table = timing.sigmas[(row["table"], kind)]
                slews = [value / NS for value in table.index_1]
                loads = [value / PF for value in table.index_2]
                if row["slew"] not in slews or row["load"] not in loads:
                    raise StudyError(f"{listed}: {cell} {row['group']} has no index point at "
                                     f"{row['slew']} s, {row['load']} F")
                value = table.values[slews.index(row["slew"])][loads.index(row["load"])] / NS
                if abs(value - row[kind]) > digit(value * NS) / NS:
                    raise StudyError(f"{listed}: {cell} {row['group']} {kind} is {row[kind]} "
                                     f"in the list and {value} in the library")
                written[kind] = value
            temp = flow.CORNERS[corner].temp
            states = [samples.Point(corner, temp, label, row["slew"], row["load"])
                      for label in labels]
            settings, _, _ = flow.settings_for(corner, build, [cell])
            points.setdefault(cell, (entry, settings, []))[2].extend(states)
            expected.append((cell, corner, f"{corner} {row['group']} {row['table']} at "
                             f"{row['slew'] * 1e12:.4g} ps, {row['load'] * 1e15:.4g} fF",
                             states, row["table"], written))
    if not points:
        return []
    own = simulate(points, build, log)
    results = []
    for cell, corner, where, states, table, written in expected:
        sigmas, floored = states_sigma(own[cell], states, table)
        for kind in KINDS:
            row = judge_rerun(f"{where} {kind}", written[kind], sigmas[kind])
            results.append({**row, "cell": cell, "corner": corner,
                            "states": [point.arc for point in states], "floored": floored})
    return results


def product_entry(cell, corner, pairs, build, entry, log):
    """Rows of one entry rebuilt through the characteriser's own sample loop, reduction and
    table assembly, against the study's own loop and reduction and the committed values."""
    entry_of = flow.cell_entries(names=[cell])[0]
    settings, _, _ = flow.settings_for(corner, build, [cell])
    settings = type(settings)(**{**settings.__dict__, "cache": None})
    plan = lvf.Plan()
    max_loads = {}
    plan.add(settings, entry_of, max_loads)
    fixed = {}
    committed = {}
    i, j = entry
    for group, timing in pairs:
        table = timing.sigmas[("cell_rise", "early")]
        if i >= len(table.index_1) or j >= len(table.index_2):
            raise StudyError(f"{cell} {group.label} has no entry {i},{j}")
        fixed[(corner, cell, group.label)] = ([table.index_1[i] / NS], [table.index_2[j] / PF])
        committed[group.label] = {key: values.values[i][j] / NS
                                  for key, values in timing.sigmas.items()}
    with tempfile.TemporaryDirectory(prefix="sigma_grid_", dir=build) as store:
        results, _, values = lvf.characterise(plan, Path(build) / "run", build, log, fixed,
                                              store=store)
    values = values[cell]

    # the study's own loop at the same points
    temp = settings.corner.temp
    points = {}
    for group, _ in pairs:
        (slew,), (load,) = fixed[(corner, cell, group.label)]
        for arc in group.arcs:
            point = samples.Point(corner, temp, arc.label, slew, load)
            points[point.key] = point
    own = simulate({cell: (entry_of, settings, list(points.values()))}, build, log)[cell]

    rows = []
    for key, point in points.items():
        for table in TABLES:
            rows.append(judge_samples(f"{corner} {point.arc} {table} [{i},{j}]",
                                      list(values[key][table]), own[key][0][table]))
    for group, _ in pairs:
        written = sigma_tables(results[(corner, cell, group.label)])
        point = point_of(corner, temp, group, *[axis[0] for axis in
                                                fixed[(corner, cell, group.label)]])
        for table in TABLES:
            early, late = early_late(own[point.key][0][table])
            for kind, value in zip(KINDS, (early, late)):
                where = f"{corner} {group.label} {kind} {table} [{i},{j}]"
                rows.append(judge_written(where, written[(table, kind)].values[0][0] / NS,
                                          value, "characteriser"))
                rows.append(judge_written(where, committed[group.label][(table, kind)], value,
                                          "committed"))
    return rows


@study("sigma_grid")
def main(library="lib", build="build", corners=None, cells=None, entry=None, log=sys.stdout):
    corners = corners or list(flow.CORNERS)
    unknown = sorted(set(corners) - set(flow.CORNERS))
    if unknown:
        raise StudyError(f"unknown corner {', '.join(unknown)}")
    found = chosen_cells(library, corners, cells)
    simulated = flow.sample_plan(lvf_only=True)

    # cells and corners by how they are held
    rows, checked = [], []
    later = {}
    for (corner, cell), written in sorted(found.items()):
        entry_of = flow.cell_entries(names=[cell])[0]
        pairs = groups_of(entry_of, written, flow.library_file(library, corner), corner)
        temp = flow.CORNERS[corner].temp
        if entry is not None:
            held = "characteriser and own loop at one entry"
            part = product_entry(cell, corner, pairs, build, entry, sys.stderr)
        elif cell in (simulated.get(corner) or []):
            held = "every entry against the CI samples"
            part = sampled(corner, entry_of, build, pairs, temp, sys.stderr)
        else:
            held = "largest entry against a same-seed rerun"
            later.setdefault(cell, []).append((corner, pairs))
            checked.append({"cell": cell, "corner": corner, "held": held})
            continue
        for row in part:
            row.update(cell=cell, corner=corner)
        rows += part
        checked.append({"cell": cell, "corner": corner, "held": held})
    rows += reran(later, library, build, sys.stderr)

    # report
    for item in checked:
        print(f"sigma_grid {item['cell']} at {item['corner']}: {item['held']}", file=log)
    for row in rows:
        if not row["pass"] or row["check"] != "entry":
            print(f"sigma_grid {row['check']} {row['where']}: error {row['error']:.3g} "
                  f"(bound {row.get('bound', 0):.3g}) {'pass' if row['pass'] else 'MISS'}",
                  file=log)
    entries = [row for row in rows if row["check"] == "entry"]
    print(f"sigma_grid: {len(entries)} written entries held at the written precision, "
          f"{sum(not row['pass'] for row in rows)} misses of {len(rows)} figures", file=log)

    # misses last, one line each
    for row in rows:
        if not row["pass"]:
            print(f"sigma_grid MISS: {row['check']} {row['where']}", file=log)
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "sigma_grid.json").write_text(json.dumps(
        {"checked": checked, "rerun_bound": RERUN_BOUND, "sample_bound": SAMPLE_BOUND,
         "figures": rows}, indent=1, default=str))
    return rows
