import json
import os
import statistics
import subprocess
import sys
from pathlib import Path

from ..char import flow
from ..liberty.grammar import parse_file
from ..liberty.reader import cell_tables, read_library
from ..liberty.table import table_lookup
from ..liberty.tree import LibertyError
from ..liberty.writer import TABLES
from ..peer import config
from . import StudyError, study
from .timed_path import timing_group

# the specification's bound on the median difference
BOUND = 0.10

# python of the environment that CharLib is installed in
PYTHON_VARIABLE = "INDEX_SIGMA_PEER_PYTHON"
PYTHON = Path(".venv-peer/bin/python")

TRANSITION = "input_net_transition"
LOAD = "total_output_net_capacitance"


def charlib_tables(path):
    """{(cell, input, output): {table: (index_1 ns, index_2 pF, rows)}} of a Liberty file that
    CharLib wrote in ns and pF, with cell names as the cell list spells them."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"CharLib wrote no Liberty at {path}")
    try:
        tree = parse_file(path)
        units = (tree.value("time_unit"), tree.value("capacitive_load_unit"))
        if units != ("1ns", "1pF"):
            raise StudyError(f"{path} is in {units[0]} and {units[1]}, not in the 1ns and 1pF "
                             "that the peer run asks CharLib for")
        templates = {group.name: group for group in tree.groups("lu_table_template")}
        found = {}
        for cell in tree.groups("cell"):
            for pin in cell.groups("pin"):
                for timing in pin.groups("timing"):
                    tables = {}
                    for name in TABLES:
                        group = timing.group(name)
                        if group is None:
                            raise StudyError(f"{path}: {cell.name} {pin.name} from "
                                             f"{timing.value('related_pin')} has no {name}")
                        template = templates.get(group.name)
                        if template is None or (template.value("variable_1"),
                                                template.value("variable_2")) != (TRANSITION, LOAD):
                            raise StudyError(f"{path}: {cell.name} {name} is not a table over "
                                             f"{TRANSITION} and {LOAD}")
                        index_1 = group.complex_one("index_1").floats(path)
                        index_2 = group.complex_one("index_2").floats(path)
                        rows = group.complex_one("values").rows(path)
                        if len(rows) != len(index_1) or any(len(row) != len(index_2)
                                                            for row in rows):
                            raise StudyError(f"{path}: {cell.name} {name} has "
                                             f"{len(rows)} rows for {len(index_1)} by "
                                             f"{len(index_2)} points")
                        tables[name] = (index_1, index_2, rows)
                    key = (cell.name.lower(), timing.value("related_pin"), pin.name)
                    if key in found:
                        raise StudyError(f"{path}: {cell.name} has two timing groups from "
                                         f"{key[1]} to {key[2]}")
                    found[key] = tables
    except (LibertyError, AttributeError) as error:
        raise StudyError(f"{path} can't be read: {error}") from None
    return found


def check_arcs(charlib, entries):
    """Every input to output arc of the cell list among CharLib's tables, and no other."""
    expected = {(entry["name"], pin, output) for entry in entries for pin in entry["inputs"]
                for output in entry["outputs"]}
    missing = sorted(expected - set(charlib))
    extra = sorted(set(charlib) - expected)
    if missing or extra:
        said = [f"no arc {cell} {pin} to {output}" for cell, pin, output in missing]
        said += [f"an arc {cell} {pin} to {output} that the cell list does not give"
                 for cell, pin, output in extra]
        raise StudyError(f"CharLib's Liberty has {', '.join(said)}")


def run_charlib(folder, python=None, log=sys.stderr):
    """CharLib on folder/charlib.yml in its own environment, and its run.json."""
    python = Path(python or os.environ.get(PYTHON_VARIABLE) or PYTHON).absolute()
    if not python.is_file():
        raise StudyError(f"no CharLib environment at {python}; make lib installs it")
    root = Path(__file__).resolve().parents[2]
    environment = {**os.environ, "PYTHONPATH": str(root), "OMP_NUM_THREADS": "1"}
    done = subprocess.run([str(python), "-m", "index_sigma.peer.run", str(folder)],
                          capture_output=True, text=True, env=environment, cwd=folder)
    (Path(folder) / "charlib.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        said = [line for line in (done.stderr or done.stdout).splitlines() if line.strip()]
        raise StudyError(f"CharLib failed: {said[-1] if said else f'exit {done.returncode}'} "
                         f"(log in {Path(folder) / 'charlib.log'})")
    try:
        return json.loads((Path(folder) / "run.json").read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"CharLib's run wrote no readable run.json: {error}") from None


def median_row(cell, table, errors, bound=BOUND):
    """The median and worst of a cell's relative differences on one table."""
    if not errors:
        raise StudyError(f"{cell} {table}: no entry to compare")
    sizes = [abs(error) for error in errors]
    worst = max(errors, key=abs)
    median = statistics.median(sizes)
    return {"cell": cell, "table": table, "entries": len(errors), "error": median,
            "worst": worst, "bound": bound, "pass": median <= bound}


def compare(charlib, chosen, own_tree, library, thresholds):
    """Entry rows of every CharLib table against the project's own timing group of the same
    pin, sense and side state, looked up at the same ramp and load."""
    share = (thresholds.slew_upper_rise - thresholds.slew_lower_rise) / 100.0
    sides = {(item["cell"], item["input"], item["output"], item["edge"]): item["side"]
             for item in chosen}
    entries = []
    for (cell, pin, output), tables in sorted(charlib.items()):
        try:
            own = cell_tables(own_tree, cell, library)
        except LibertyError as error:
            raise StudyError(f"{library}: {error}") from None
        for table, (index_1, index_2, rows) in tables.items():
            edge = "rise" if "rise" in table else "fall"
            side = sides.get((cell, pin, output, edge))
            if side is None:
                raise StudyError(f"CharLib's run names no side state of {cell} {pin} to "
                                 f"{output} {edge}")
            levels = {name: value == "1" for name, value in side.items()}
            timing = timing_group(own, pin, output, levels, f"{library} {cell}")
            for i, slew in enumerate(index_1):
                for j, load in enumerate(index_2):
                    mine = table_lookup(getattr(timing, table), slew * share, load)
                    theirs = rows[i][j]
                    if not mine > 0:
                        raise StudyError(f"{cell} {table} is {mine} ns at {slew * share} ns")
                    entries.append({"cell": cell, "pin": pin, "table": table, "edge": edge,
                                    "side": side, "when": timing.when,
                                    "slew_ns": slew * share, "load_pf": load,
                                    "charlib_ns": theirs, "own_ns": mine,
                                    "error": (theirs - mine) / mine})
    return entries


@study("peer")
def main(library="lib", build="build", corners=None, log=sys.stdout):
    corners = corners or [config.CORNER]
    if corners != [config.CORNER]:
        raise StudyError(f"the peer study runs at {config.CORNER} only")
    settings, cell_entries, _ = flow.settings_for(config.CORNER, build, list(config.CELLS))
    library_path = flow.library_file(library, config.CORNER)
    if not library_path.is_file():
        raise StudyError(f"no library at {library_path}")
    tree = read_library(library_path)
    path = config.prepare(settings, cell_entries, tree, library_path, build)
    run = run_charlib(path.parent)
    charlib = charlib_tables(path.parent / f"charlib__{config.CORNER}.lib")
    check_arcs(charlib, cell_entries)
    cells = sorted({cell for cell, _, _ in charlib})
    entries = compare(charlib, run["chosen"], tree, library_path, settings.thresholds)

    # medians by cell and table
    rows = []
    for cell in cells:
        for table in TABLES:
            errors = [entry["error"] for entry in entries
                      if (entry["cell"], entry["table"]) == (cell, table)]
            rows.append(median_row(cell, table, errors))
    loads = run["load_seconds"]
    for row in rows:
        print(f"peer {row['cell']} {row['table']}: median {row['error'] * 100:.2f}%, worst "
              f"{row['worst'] * 100:+.2f}% of {row['entries']} entries (bound "
              f"{BOUND * 100:.0f}%) {'pass' if row['pass'] else 'MISS'}", file=log)
    print(f"peer: CharLib took {run['seconds']:.0f} s wall, {run['cpu_seconds']:.0f} CPU s, "
          f"{len(loads)} circuit loads from {loads[0]:.3f} s to {loads[-1]:.3f} s", file=log)
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "peer.json").write_text(json.dumps(
        {"bound": BOUND, "charlib": {key: run[key] for key in ("seconds", "cpu_seconds",
                                                                "load_seconds")},
         "figures": rows, "entries": entries}, indent=1))
    return rows
