import json
import math
import sys
from pathlib import Path

from ..char import flow, samples
from ..liberty.writer import TABLES
from ..spice import pool
from . import StudyError, study
from .sigma import KINDS, NS, PF, SAMPLES, chosen_cells, early_late, groups_of, simulate

CORNER = "tt_027C_1v80"

# a sigma of the edge transient must lie within the larger of these of the reference sigma
FLOOR = 0.05e-12
SHARE = 0.01

# the reference: the same transient from the DC state at four times the points per swing, run
# as long as the former rest after each input edge. the former transient of both edges is not
# the reference, because its second edge starts from the state that the first left (mux2_4's
# S to X sigma moves by 2.7% with it), which is no error of the step or the window.
REFERENCE = {"transient": "edge_long", "step_share": 4}
CHECKED = {"transient": "edge", "step_share": 1}


def index_points(index_1, index_2):
    """The smallest, the middle (index[len // 2]) and the largest point of an index, as
    (slew, load), without repeats."""
    for axis, index in (("index_1", index_1), ("index_2", index_2)):
        if not index:
            raise StudyError(f"an LVF {axis} is empty")
        if any(low >= high for low, high in zip(index, index[1:])):
            raise StudyError(f"an LVF {axis} does not rise: {list(index)}")
    points = []
    for i, j in ((0, 0), (len(index_1) // 2, len(index_2) // 2), (-1, -1)):
        if (index_1[i], index_2[j]) not in points:
            points.append((index_1[i], index_2[j]))
    return points


def judge(where, edge, reference):
    """A sigma of the edge transient against the reference sigma (s)."""
    for name, value in (("edge", edge), ("reference", reference)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{where}: the {name} sigma is {value!r}")
    bound = max(FLOOR, SHARE * abs(reference))
    error = edge - reference
    return {"where": where, "edge": edge, "reference": reference, "error": error,
            "bound": bound, "pass": abs(error) <= bound}


def worst_by_cell(rows):
    """The row of the largest absolute error of each (cell, corner)."""
    chosen = {}
    for row in rows:
        key = (row["cell"], row["corner"])
        if key not in chosen or abs(row["error"]) > abs(chosen[key]["error"]):
            chosen[key] = row
    return chosen


def settings_line(count):
    return (f"# settings: {count} samples, checked {json.dumps(CHECKED, sort_keys=True)}, "
            f"reference {json.dumps(REFERENCE, sort_keys=True)}, floor {FLOOR!r} s, "
            f"share {SHARE!r}")


def job_stamps(entry, settings, build):
    """The stamps of one cell's checked and reference transient, by transient, as the sample
    store makes them."""
    model_path = samples.model_file(entry, build / "models")
    bench = samples.sample_bench(entry, model_path, settings.thresholds, settings.corner.vdd)
    return {transient: samples.stamp(bench, transient)
            for transient in (CHECKED["transient"], REFERENCE["transient"])}


def stamps_of(points, build, log=sys.stderr):
    """A stamp of each cell's checked and reference transient, by (cell, transient), the same
    in a clone elsewhere. Workers compute them, because an engine moves its process into its
    run folder."""
    build = Path(build).resolve()
    cells = sorted(points)
    answers = pool.run([(job_stamps, (points[cell][0], points[cell][1], build))
                        for cell in cells], build / "run", "sample step stamps", log)
    return {(cell, transient): value for cell, found in zip(cells, answers)
            for transient, value in found.items()}


def write_summary(path, library, rows, count, stamps=None):
    """The worst error of each cell and corner, with the count of figures and misses, and the
    stamps of the transients that gave them."""
    lines = [f"# written by python -m index_sigma study sample_step --lib {library} --summary "
             f"{path}", f"# early and late sigma of the edge transient against the same "
             f"transient at four times the points per swing run as long as the former rest, "
             f"{count} samples on the same draws", settings_line(count)]
    lines += [f"# stamp {cell} {transient} {value}"
              for (cell, transient), value in sorted((stamps or {}).items())]
    lines.append(f"{'cell':34} {'corner':14} {'figures':>7} {'worst ps':>9} {'bound ps':>8} "
                 "misses")
    for (cell, corner), row in sorted(worst_by_cell(rows).items()):
        mine = [item for item in rows if (item["cell"], item["corner"]) == (cell, corner)]
        lines.append(f"{cell:34} {corner:14} {len(mine):7d} {row['error'] * 1e12:+9.4f} "
                     f"{row['bound'] * 1e12:8.4f} {sum(not item['pass'] for item in mine)}")
    Path(path).write_text("\n".join(lines) + "\n")


def sample_values(found, cell, point, table, count, source):
    """The count samples of one table at one point, each a finite number."""
    where = f"{source} {point.corner} {cell} {point.arc} {table} at {point.slew * 1e12:.4g} ps, " \
            f"{point.load * 1e15:.4g} fF"
    rows = found.get(cell, {}).get(point.key)
    if rows is None or table not in rows[0]:
        raise StudyError(f"{where}: no samples")
    values = list(rows[0][table])
    if len(values) != count:
        raise StudyError(f"{where}: {len(values)} samples, not {count}")
    for number, value in enumerate(values):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{where}: sample {number} is {value!r}, not a finite number")
    return values


def plan_points(library, build, found):
    """Cell name to (entry, settings, [Point]) and the (corner, cell, Point) of every row."""
    points, cases = {}, []
    for (corner, cell), written in sorted(found.items()):
        entry = flow.cell_entries(names=[cell])[0]
        settings, _, _ = flow.settings_for(corner, build, [cell])
        holder = points.setdefault(cell, (entry, settings, []))[2]
        where = flow.library_file(library, corner)
        for group, timing in groups_of(entry, written, where, corner):
            table = timing.sigmas[("cell_rise", "early")]
            index_1 = [value / NS for value in table.index_1]
            index_2 = [value / PF for value in table.index_2]
            for slew, load in index_points(index_1, index_2):
                for arc in group.arcs:
                    point = samples.Point(corner, settings.corner.temp, arc.label, slew, load)
                    if point not in holder:
                        holder.append(point)
                        cases.append((corner, cell, point))
    return points, cases


@study("sample_step")
def main(library="lib", build="build", corners=None, cells=None, count=SAMPLES, summary=None,
         log=None):
    corners = corners or [CORNER]
    unknown = sorted(set(corners) - set(flow.CORNERS))
    if unknown:
        raise StudyError(f"unknown corner {', '.join(unknown)}; known: "
                         f"{', '.join(flow.CORNERS)}")
    found = chosen_cells(library, corners, cells)

    # both transients on the same draws
    points, cases = plan_points(library, build, found)
    edge = simulate(points, build, sys.stderr, count, **CHECKED)
    reference = simulate(points, build, sys.stderr, count, **REFERENCE)

    # edge against reference
    rows = []
    for corner, cell, point in cases:
        for table in TABLES:
            sigmas = {source: dict(zip(KINDS, early_late(
                sample_values(answer, cell, point, table, count, source))))
                for source, answer in (("edge", edge), ("reference", reference))}
            for kind in KINDS:
                where = (f"{corner} {cell} {point.arc} {kind} {table} at "
                         f"{point.slew * 1e12:.4g} ps, {point.load * 1e15:.4g} fF")
                row = judge(where, sigmas["edge"][kind], sigmas["reference"][kind])
                row.update(cell=cell, corner=corner, arc=point.arc, table=table, kind=kind,
                           slew=point.slew, load=point.load)
                rows.append(row)

    # report
    for row in rows:
        print(f"sample_step {row['where']}: edge {row['edge'] * 1e12:.4f} ps, reference "
              f"{row['reference'] * 1e12:.4f} ps ({row['error'] * 1e12:+.4f} ps, bound "
              f"{row['bound'] * 1e12:.4f} ps) {'pass' if row['pass'] else 'MISS'}", file=log)
    for (cell, corner), row in sorted(worst_by_cell(rows).items()):
        print(f"sample_step {cell} at {corner}: worst error {row['error'] * 1e12:+.4f} ps, "
              f"bound {row['bound'] * 1e12:.4f} ps ({row['where']})", file=log)
    print(f"sample_step: {count} samples, {sum(not row['pass'] for row in rows)} misses of "
          f"{len(rows)} figures", file=log)

    # misses last, one line each
    for row in rows:
        if not row["pass"]:
            print(f"sample_step MISS: {row['where']}: edge {row['edge'] * 1e12:.4f} ps, "
                  f"reference {row['reference'] * 1e12:.4f} ps, error "
                  f"{row['error'] * 1e12:+.4f} ps, bound {row['bound'] * 1e12:.4f} ps", file=log)
    if summary:
        write_summary(summary, library, rows, count, stamps_of(points, build))
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "sample_step.json").write_text(json.dumps(
        {"floor_ps": FLOOR * 1e12, "share": SHARE, "samples": count, "checked": CHECKED,
         "reference": REFERENCE, "points": rows}, indent=1))
    return rows


def read_summary(path):
    """(settings line, stamps by (cell, transient), misses by (cell, corner)) of a summary."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no sample step summary at {path}; make lib writes it")
    settings, stamps, misses = None, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if line.startswith("# settings: "):
            settings = line
        elif line.startswith("# stamp ") and len(words) == 5:
            stamps[(words[2], words[3])] = words[4]
        elif line.startswith("#") or words[:1] == ["cell"]:
            continue
        elif len(words) == 6 and words[5].isdigit():
            misses[(words[0], words[1])] = int(words[5])
        else:
            raise StudyError(f"{path} line {number} can't be read: '{line}'")
    if settings is None or not stamps or not misses:
        raise StudyError(f"{path} lacks its settings, stamps or cells; make lib writes it again")
    return settings, stamps, misses


@study("sample_step_current")
def current(library="lib", build="build", corners=None, log=sys.stdout):
    """The committed summary of sample_step, held to the transients that this code would run:
    every cell without a miss, and every stamp equal to the one of the current deck, models,
    sample code and ngspice."""
    if corners and corners != [CORNER]:
        raise StudyError(f"the sample_step_current study runs at {CORNER} only")
    path = Path(library) / "sample_step.txt"
    settings, stamps, misses = read_summary(path)
    found = chosen_cells(library, [CORNER])
    points, _ = plan_points(library, build, found)
    now = stamps_of(points, build)

    rows = [{"check": "settings", "where": str(path), "pass": settings == settings_line(SAMPLES)}]
    for (cell, corner), count in sorted(misses.items()):
        rows.append({"check": "misses", "cell": cell, "corner": corner, "misses": count,
                     "pass": count == 0})
    for key, value in sorted(now.items()):
        rows.append({"check": "stamp", "cell": key[0], "transient": key[1],
                     "pass": stamps.get(key) == value})
    for cell in sorted({cell for _, cell in found} - {cell for cell, _ in misses}):
        rows.append({"check": "misses", "cell": cell, "corner": CORNER, "misses": None,
                     "pass": False})

    # report
    for row in rows:
        if row["check"] == "settings":
            text = "its settings are those of this code" if row["pass"] else \
                "its settings differ from this code's"
        elif row["check"] == "misses":
            text = f"{row['cell']} at {row['corner']}: " + (
                "not in the summary" if row["misses"] is None else f"{row['misses']} misses")
        else:
            text = f"{row['cell']} {row['transient']} transient: stamp " + (
                "as committed" if row["pass"] else "differs from the committed one")
        print(f"sample_step_current {path}: {text} {'pass' if row['pass'] else 'MISS'}",
              file=log)
    return rows
