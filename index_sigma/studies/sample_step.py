import json
import math
import sys
from pathlib import Path

from ..char import flow, samples
from ..liberty.writer import TABLES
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


def write_summary(path, library, rows, count):
    """The worst error of each cell and corner, with the count of figures and misses."""
    lines = [f"# written by python -m index_sigma study sample_step --lib {library} --summary "
             f"{path}", f"# early and late sigma of the edge transient against the same "
             f"transient at four times the points per swing run as long as the former rest, "
             f"{count} samples on the same draws",
             f"{'cell':34} {'corner':14} {'figures':>7} {'worst ps':>9} {'bound ps':>8} "
             "misses"]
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
        for group, timing in groups_of(entry, written, flow.library_file(library, corner)):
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
        write_summary(summary, library, rows, count)
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "sample_step.json").write_text(json.dumps(
        {"floor_ps": FLOOR * 1e12, "share": SHARE, "samples": count, "checked": CHECKED,
         "reference": REFERENCE, "points": rows}, indent=1))
    return rows
