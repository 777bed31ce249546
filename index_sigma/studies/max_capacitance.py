import sys
from pathlib import Path

from ..char import flow, nldm
from ..liberty import reader
from ..spice import pool
from . import StudyError, per_corner, study

# the search stops within 0.2%, so a 1% bound leaves room for nothing but a wrong load.
BOUND = 0.01


def judge(cell, pin, written_pf, worst_ns, target_ns, bound=BOUND):
    if written_pf is None:
        raise StudyError(f"{cell}/{pin} has no max_capacitance")
    error = (worst_ns - target_ns) / target_ns
    return {"cell": cell, "pin": pin, "max_capacitance_pf": written_pf, "worst_ns": worst_ns,
            "target_ns": target_ns, "error": error, "pass": abs(error) <= bound}


def _simulate(entry, settings, output, load):
    # the second simulation bypasses the cache, because it checks a written figure.
    settings = nldm.Settings(**{**settings.__dict__, "cache": None})
    deck = nldm.bench(entry, settings)
    slew = settings.slew_range[1]
    values = [deck.arc_point(arc, slew, load) for arc in deck.cell.arcs if arc.output == output]
    if not values:
        raise StudyError(f"{entry['name']} has no arc to {output}")
    return max(max(value["rise_transition"], value["fall_transition"]) for value in values)


@study("max_capacitance")
def main(library="build/lib", build="build", corners=None):
    results = per_corner(run, library, build, corners)
    return results


def run(library_path, corner_name, build="build", log=sys.stdout):
    library_path = Path(library_path)
    if not library_path.is_file():
        raise StudyError(f"no library at {library_path}")
    settings, entries, _ = flow.settings_for(corner_name, build)
    tree = reader.read_library(library_path)
    jobs, rows = [], []
    for entry in entries:
        cell = reader.cell_tables(tree, entry["name"], library_path)
        for pin in cell.pins:
            if pin.direction != "output":
                continue
            if pin.max_capacitance is None:
                raise StudyError(f"{entry['name']}/{pin.name} has no max_capacitance")
            jobs.append((_simulate, (entry, settings, pin.name, pin.max_capacitance * 1e-12)))
            rows.append((entry["name"], pin.name, pin.max_capacitance))
    if not jobs:
        raise StudyError(f"{library_path} has no output pin to check")
    worst = pool.run(jobs, Path(build) / "run", "max_capacitance study", sys.stderr)
    results = [judge(cell, pin, written, value * 1e9, settings.max_transition * 1e9)
               for (cell, pin, written), value in zip(rows, worst)]
    for row in results:
        print(f"max_capacitance {row['cell']}/{row['pin']}: {row['max_capacitance_pf'] * 1e3:.2f} fF "
              f"gives {row['worst_ns'] * 1e3:.1f} ps against {row['target_ns'] * 1e3:.0f} ps "
              f"({row['error'] * 100:+.2f}%, bound {BOUND * 100:.0f}%) "
              f"{'pass' if row['pass'] else 'MISS'}", file=log)
    return results
