import json
import sys
from pathlib import Path

from ..char import flow, lvf, samples
from ..liberty.table import lookup
from ..liberty.writer import TABLES
from . import StudyError, study
from .sigma import KINDS, NS, PF, chosen_cells, groups_of, simulate, states_sigma

# the specification's bound on an interpolated sigma (s)
BOUNDS = {"cell_rise": 1e-12, "cell_fall": 1e-12, "rise_transition": 0.5e-12,
          "fall_transition": 0.5e-12}

# where the points lie inside their index interval, as (slew, load) shares: the second
# interval of each axis, the last of both, and the last slew interval at the second load
# interval. 0.3 and 0.7 keep them a fifth of the interval from the index values and from the
# refinement probes at the centres.
SHARES = ((("second", 0.3), ("second", 0.7)),
          (("last", 0.7), ("last", 0.3)),
          (("last", 0.3), ("second", 0.3)))

# least distance from an index value or a probe, as a share of the interval
CLEARANCE = 0.1


def position(index, interval, share):
    i = 1 if interval == "second" else len(index) - 2
    if i < 0 or i + 1 >= len(index):
        raise StudyError(f"an index of {len(index)} points has no {interval} interval")
    return index[i] + share * (index[i + 1] - index[i])


def points_of(index_1, index_2):
    """The fixed off-grid (slew, load) points of a table, in seconds and farads."""
    return [(lvf.written(position(index_1, *slew), NS), lvf.written(position(index_2, *load), PF))
            for slew, load in SHARES]


def clear_of(index, value):
    """Whether value lies at least CLEARANCE of its interval from every index value and from
    every interval's centre, where the refinement probes were."""
    for low, high in zip(index, index[1:]):
        width = high - low
        for near in (low, (low + high) / 2, high):
            if abs(value - near) < CLEARANCE * width and low <= value <= high:
                return False
    return True


def judge(where, table, kind, interpolated, direct, bound=None):
    bound = BOUNDS[table] if bound is None else bound
    error = interpolated - direct
    return {"where": where, "table": table, "kind": kind, "interpolated": interpolated,
            "direct": direct, "error": error, "bound": bound, "pass": abs(error) <= bound}


def worst(rows, table_kind):
    """The row of the largest absolute error among the rows of one kind of table."""
    chosen = None
    for row in rows:
        if row["table"] in table_kind and (chosen is None or
                                           abs(row["error"]) > abs(chosen["error"])):
            chosen = row
    return chosen


def write_summary(path, library, rows, count):
    """The worst delay and transition sigma error of each cell and corner, as a short text."""
    lines = [f"# written by python -m index_sigma study sigma_off_grid --lib {library} "
             f"--summary {path}", f"# worst interpolated sigma against a same-seed direct Monte "
             f"Carlo of {count} samples, at {len(SHARES)} fixed points of every LVF timing group",
             f"{'cell':34} {'corner':14} {'points':>6} {'delay ps':>9} {'bound':>5} "
             f"{'transition ps':>13} {'bound':>5} result"]
    pairs = sorted({(row["cell"], row["corner"]) for row in rows})
    for cell, corner in pairs:
        mine = [row for row in rows if (row["cell"], row["corner"]) == (cell, corner)]
        delay = worst(mine, ("cell_rise", "cell_fall"))
        transition = worst(mine, ("rise_transition", "fall_transition"))
        points = len({(row["group"], row["slew"], row["load"]) for row in mine})
        result = "pass" if all(row["pass"] for row in mine) else "MISS"
        lines.append(f"{cell:34} {corner:14} {points:6d} {delay['error'] * 1e12:+9.4f} "
                     f"{delay['bound'] * 1e12:5.1f} {transition['error'] * 1e12:+13.4f} "
                     f"{transition['bound'] * 1e12:5.1f} {result}")
    Path(path).write_text("\n".join(lines) + "\n")


@study("sigma_off_grid")
def main(library="lib", build="build", corners=None, cells=None, summary=None, log=sys.stdout):
    corners = corners or list(flow.CORNERS)
    found = chosen_cells(library, corners, cells)

    # points of every LVF group
    points, cases = {}, []
    for (corner, cell), written in sorted(found.items()):
        entry_of = flow.cell_entries(names=[cell])[0]
        settings, _, _ = flow.settings_for(corner, build, [cell])
        temp = settings.corner.temp
        where = flow.library_file(library, corner)
        for group, timing in groups_of(entry_of, written, where, corner):
            table = timing.sigmas[("cell_rise", "early")]
            index_1 = [value / NS for value in table.index_1]
            index_2 = [value / PF for value in table.index_2]
            for slew, load in points_of(index_1, index_2):
                if not (clear_of(index_1, slew) and clear_of(index_2, load)):
                    raise StudyError(f"{corner} {cell} {group.label}: the point at {slew} s, "
                                     f"{load} F lies at an index value or a probe")
                arcs = [samples.Point(corner, temp, arc.label, slew, load) for arc in group.arcs]
                holder = points.setdefault(cell, (entry_of, settings, []))[2]
                holder += [point for point in arcs if point not in holder]
                cases.append((corner, cell, group, timing, slew, load, arcs))
    own = simulate(points, build, sys.stderr)

    # interpolated against direct
    rows = []
    for corner, cell, group, timing, slew, load, arcs in cases:
        for table in TABLES:
            sigmas, floored = states_sigma(own[cell], arcs, table)
            for kind in KINDS:
                written = timing.sigmas[(table, kind)]
                value = lookup(written.index_1, written.index_2, written.values, slew * NS,
                               load * PF) / NS
                row = judge(f"{corner} {cell} {group.label} {kind} {table} at "
                            f"{slew * 1e12:.4g} ps, {load * 1e15:.4g} fF", table, kind, value,
                            sigmas[kind])
                row.update(cell=cell, corner=corner, group=group.label, slew=slew, load=load,
                           floored=floored)
                rows.append(row)

    # report
    for row in rows:
        print(f"sigma_off_grid {row['where']}: interpolated {row['interpolated'] * 1e12:.4f} ps, "
              f"direct {row['direct'] * 1e12:.4f} ps ({row['error'] * 1e12:+.4f} ps, bound "
              f"{row['bound'] * 1e12:.1f} ps) {'pass' if row['pass'] else 'MISS'}", file=log)
    for label, names in (("delay", ("cell_rise", "cell_fall")),
                         ("transition", ("rise_transition", "fall_transition"))):
        largest = worst(rows, names)
        if largest is not None:
            print(f"sigma_off_grid: worst {label} sigma error {largest['error'] * 1e12:+.4f} ps "
                  f"({largest['where']})", file=log)
    count = len(next(iter(next(iter(own.values())).values()))[0]["cell_rise"])
    if summary:
        write_summary(summary, library, rows, count)
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "sigma_off_grid.json").write_text(json.dumps(
        {"bounds_ps": {name: value * 1e12 for name, value in BOUNDS.items()},
         "samples": count,
         "points": rows}, indent=1))
    return rows
