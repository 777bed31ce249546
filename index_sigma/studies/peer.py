import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from ..char import flow
from ..liberty.grammar import parse_file
from ..liberty.reader import cell_tables, read_library
from ..liberty.table import table_lookup
from ..liberty.tree import LibertyError
from ..liberty.writer import TABLES
from ..peer import config
from ..spice import stamp as spice_stamp
from . import StudyError, study
from .timed_path import timing_group

# the specification's bound on the median difference
BOUND = 0.10

# python of the environment that CharLib is installed in
PYTHON_VARIABLE = "INDEX_SIGMA_PEER_PYTHON"
PYTHON = Path(".venv-peer/bin/python")

TRANSITION = "input_net_transition"
LOAD = "total_output_net_capacitance"

# make lib commits the result, and CI runs CharLib again on this one arc at the middle of its
# grid, on the same ngspice and deck
COMMITTED = "peer.toml"
POINT = {"cell": "sky130_fd_sc_hd__xnor2_1", "input": "A", "output": "Y", "edge": "rise",
         "slew_index": 2, "load_index": 2}

# ngspice prints a measurement to 7 significant digits, and the same deck on the same ngspice
# gives the same digits, so the bound allows one to ten units of the last one. a step or model
# change moves the delay by far more.
RERUN_TOLERANCE = 1e-6

# stamps: the installed versions, and SHA-256 of the code, the configuration with its paths cut
# to names, the wrapper netlists, the model section and the compared groups
ROOT = Path(__file__).resolve().parents[2]
VERSIONS = {"charlib": "CharLib", "pyspice": "PySpice"}
VERSION_KEYS = (*VERSIONS, "ngspice")
STAMP = re.compile(r"[0-9a-f]{64}")
ARC_KEYS = ("cell", "input", "output", "edge")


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


def run_charlib(folder, python=None, arc=None):
    """CharLib on folder/charlib.yml in its own environment, and its run.json, or on one arc
    at one point of it, and its arc.json."""
    python = Path(python or os.environ.get(PYTHON_VARIABLE) or PYTHON).absolute()
    if not python.is_file():
        raise StudyError(f"no CharLib environment at {python}; make lib installs it")
    folder = Path(folder)
    environment = {**os.environ, "PYTHONPATH": str(ROOT), "OMP_NUM_THREADS": "1"}
    words = [str(python), "-m", "index_sigma.peer.run", str(folder)]
    answer = folder / "run.json"
    if arc is not None:
        words += ["--arc", json.dumps(arc)]
        answer = folder / "arc.json"
    answer.unlink(missing_ok=True)
    done = subprocess.run(words, capture_output=True, text=True, env=environment, cwd=folder)
    (folder / "charlib.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        said = [line for line in (done.stderr or done.stdout).splitlines() if line.strip()]
        raise StudyError(f"CharLib failed: {said[-1] if said else f'exit {done.returncode}'} "
                         f"(log in {folder / 'charlib.log'})")
    try:
        return json.loads(answer.read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"CharLib's run wrote no readable {answer.name}: {error}") from None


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


def tables_of(edge):
    """CharLib's delay and transition table of an output edge."""
    return f"cell_{edge}", f"{edge}_transition"


# stamps

def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def code_stamps(root=None):
    """SHA-256 of the bytes of the peer package and of this study, by path under root (the
    project's own folder for None)."""
    root = Path(root or ROOT)
    files = sorted((root / "index_sigma" / "peer").glob("*.py"))
    files.append(root / "index_sigma" / "studies" / "peer.py")
    stamps = {}
    for path in files:
        try:
            data = path.read_bytes()
        except OSError as error:
            raise StudyError(f"the peer code {path} can't be read: {error}") from None
        stamps[f"code {path.relative_to(root).as_posix()}"] = hashlib.sha256(data).hexdigest()
    return stamps


def setup_stamps(path, models):
    """Stamps of the charlib.yml at path, with its paths cut to file names, of each wrapper
    netlist that it names, and of the model section file."""
    try:
        data = json.loads(Path(path).read_text())
        stamps = {"configuration": digest(json.dumps(config.portable(data), sort_keys=True))}
        for name, cell in sorted(data["cells"].items()):
            netlist = Path(cell["netlist"])
            stamps[f"netlist {name}"] = spice_stamp.stamp(netlist.read_text(),
                                                          folder=netlist.parent)
        stamps["models"] = spice_stamp.file_hash(models)
    except (OSError, ValueError, KeyError, TypeError, AttributeError,
            spice_stamp.StampError) as error:
        raise StudyError(f"the CharLib run folder of {path} can't be stamped: {error}") from None
    return stamps


def group_stamps(tree, library, arcs):
    """A stamp of each cell's timing groups that CharLib's tables are held to: the when and the
    delay and transition tables of the group of each arc's side state, as the library gives
    them."""
    texts, cells = {}, {}
    for arc in sorted(arcs, key=lambda arc: tuple(arc[key] for key in ARC_KEYS)):
        cell = arc["cell"]
        if cell not in cells:
            try:
                cells[cell] = cell_tables(tree, cell, library)
            except LibertyError as error:
                raise StudyError(f"{library}: {error}") from None
        own = cells[cell]
        levels = {name: value == "1" for name, value in arc["side"].items()}
        timing = timing_group(own, arc["input"], arc["output"], levels, f"{library} {cell}")
        for table in tables_of(arc["edge"]):
            found = getattr(timing, table)
            if found is None:
                raise StudyError(f"{library} {cell}: the group of {arc['input']} to "
                                 f"{arc['output']} when {timing.when} has no {table}")
            texts.setdefault(cell, []).append(
                f"{arc['input']} {arc['output']} {table} when {timing.when}: "
                f"{found.index_1!r} {found.index_2!r} {found.values!r}")
    return {f"groups {cell}": digest("\n".join(lines)) for cell, lines in texts.items()}


def version_stamps(run):
    """The installed versions of CharLib and PySpice and ngspice's, as CharLib's run gave
    them."""
    try:
        stamps = {key: run["versions"][name] for key, name in VERSIONS.items()}
        stamps["ngspice"] = run["ngspice"]
    except (KeyError, TypeError) as error:
        raise StudyError(f"CharLib's run gave no version of {error}") from None
    for key, value in stamps.items():
        if not isinstance(value, str) or not value:
            raise StudyError(f"CharLib's run gave {key} version {value!r}")
    return stamps


def stamp_problems(committed, current):
    """One line for each current stamp that is not committed or differs from the committed
    one, and for each committed stamp that the current code makes no longer."""
    problems = []
    for key, value in sorted(current.items()):
        if key not in committed:
            problems.append(f"{key}: no stamp committed")
        elif committed[key] != value:
            width = None if key in VERSION_KEYS else 12
            problems.append(f"{key}: committed {committed[key][:width]} differs from the "
                            f"current {value[:width]}")
    for key in sorted(set(committed) - set(current)):
        problems.append(f"{key}: committed, and no longer made")
    return problems


# committed result

def chosen_point(chosen, data, point=POINT):
    """The arc and point of point, with CharLib's side state, slew (ns), load (pF) and
    measured values (s) there from the run's chosen harnesses and its configuration data."""
    matches = [item for item in chosen if all(item[key] == point[key] for key in ARC_KEYS)]
    if len(matches) != 1:
        raise StudyError(f"CharLib's run recorded {len(matches)} harnesses of "
                         f"{' '.join(point[key] for key in ARC_KEYS)}")
    item = matches[0]
    slew, load = point["slew_index"], point["load_index"]
    try:
        cell = data["cells"][point["cell"]]
        found = {"slew_ns": cell["slews"][slew], "load_pf": cell["loads"][load],
                 "delay_s": item["delay_s"][slew][load],
                 "transition_s": item["transition_s"][slew][load]}
    except (KeyError, IndexError, TypeError) as error:
        raise StudyError(f"CharLib's run or configuration has no point {slew}, {load} of "
                         f"{point['cell']} ({error!r})") from None
    return {**{key: point[key] for key in ARC_KEYS}, "side": item["side"],
            "slew_index": slew, "load_index": load, **found}


def _quoted(value):
    return json.dumps(value)


def _inline(mapping):
    return "{ " + ", ".join(f"{_quoted(key)} = {_quoted(value)}"
                            for key, value in sorted(mapping.items())) + " }"


def write_result(path, command, rows, arcs, point, stamps):
    lines = [f"# written by {command}",
             "# CharLib against the library's own group of the same side state: the median and "
             "worst",
             "# relative difference of each cell and table, the side state of each arc, CharLib's "
             "values",
             "# at one point and the stamps of what gave them",
             "", f'corner = "{config.CORNER}"', f"bound = {BOUND!r}"]
    for row in rows:
        lines += ["", "[[table]]", f"cell = {_quoted(row['cell'])}",
                  f"table = {_quoted(row['table'])}", f"entries = {row['entries']}",
                  f"median = {row['error']!r}", f"worst = {row['worst']!r}",
                  f"pass = {'true' if row['pass'] else 'false'}"]
    for arc in sorted(arcs, key=lambda arc: tuple(arc[key] for key in ARC_KEYS)):
        lines += ["", "[[arc]]", *(f"{key} = {_quoted(arc[key])}" for key in ARC_KEYS),
                  f"side = {_inline(arc['side'])}"]
    lines += ["", "[point]", *(f"{key} = {_quoted(point[key])}" for key in ARC_KEYS),
              f"side = {_inline(point['side'])}",
              *(f"{key} = {point[key]!r}" for key in ("slew_index", "load_index", "slew_ns",
                                                       "load_pf", "delay_s", "transition_s"))]
    lines += ["", "[stamps]", *(f"{_quoted(key)} = {_quoted(value)}"
                                for key, value in sorted(stamps.items()))]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def _text(entry, key):
    value = entry[key]
    if not isinstance(value, str) or not value:
        raise ValueError(f"{key} is {value!r}, not a name")
    return value


def _number(entry, key, positive=False):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or \
            not math.isfinite(value) or (positive and not value > 0):
        raise ValueError(f"{key} is {value!r}, not a {'positive ' if positive else ''}number")
    return float(value)


def _index(entry, key):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{key} is {value!r}, not an index")
    return value


def _arc(entry):
    side = entry["side"]
    if not isinstance(side, dict) or not all(isinstance(value, str) and value in ("0", "1")
                                             for value in side.values()):
        raise ValueError(f"side is {side!r}, not pin levels of 0 and 1")
    if entry["edge"] not in ("rise", "fall"):
        raise ValueError(f"edge is {entry['edge']!r}")
    return {**{key: _text(entry, key) for key in ARC_KEYS}, "side": dict(side)}


def read_result(path):
    """The committed result: its table rows, arcs, point and stamps."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no committed peer result at {path}; make lib writes it")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path} can't be read: {error}") from None
    try:
        if data["corner"] != config.CORNER:
            raise ValueError(f"corner is {data['corner']!r}, not {config.CORNER}")
        rows = [{"cell": _text(entry, "cell"), "table": _text(entry, "table"),
                 "entries": _index(entry, "entries"), "median": _number(entry, "median"),
                 "worst": _number(entry, "worst")} for entry in data["table"]]
        arcs = [_arc(entry) for entry in data["arc"]]
        entry = data["point"]
        point = {**_arc(entry), "slew_index": _index(entry, "slew_index"),
                 "load_index": _index(entry, "load_index"),
                 **{key: _number(entry, key, positive=True)
                    for key in ("slew_ns", "load_pf", "delay_s", "transition_s")}}
        stamps = dict(data["stamps"])
        for key, value in stamps.items():
            if not isinstance(value, str) or \
                    not (value if key in VERSION_KEYS else STAMP.fullmatch(value)):
                raise ValueError(f"stamp {key} is {value!r}")
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path} is incomplete or garbled ({error}); make lib writes it "
                         "again") from None
    if not rows or not arcs:
        raise StudyError(f"{path} holds no [[table]] or no [[arc]]")
    return {"tables": rows, "arcs": arcs, "point": point, "stamps": stamps}


def check_listing(result, entries, path):
    """Raise unless the result has one table row of each cell and table, one arc of each input,
    output and edge of the cell list, and its point on one of those arcs."""
    tables = sorted((row["cell"], row["table"]) for row in result["tables"])
    expected = sorted((entry["name"], table) for entry in entries for table in TABLES)
    if tables != expected:
        raise StudyError(f"{path} has table rows {tables}, not one of each cell and table")
    arcs = sorted(tuple(arc[key] for key in ARC_KEYS) for arc in result["arcs"])
    expected = sorted((entry["name"], pin, output, edge) for entry in entries
                      for pin in entry["inputs"] for output in entry["outputs"]
                      for edge in ("rise", "fall"))
    if arcs != expected:
        raise StudyError(f"{path} has arcs {arcs}, not one of each input, output and edge of "
                         "the cell list")
    point = result["point"]
    if not any(arc == {key: point[key] for key in (*ARC_KEYS, "side")}
               for arc in result["arcs"]):
        raise StudyError(f"{path}: the point's arc and side state are not among its arcs")


def committed_rows(result):
    """A row of each committed median against the bound."""
    return [{"check": "median", "cell": row["cell"], "table": row["table"],
             "entries": row["entries"], "error": row["median"], "worst": row["worst"],
             "bound": BOUND, "pass": row["median"] <= BOUND} for row in result["tables"]]


def rerun_rows(point, found, tolerance=RERUN_TOLERANCE):
    """The delay and transition of CharLib's run of the point against the committed ones."""
    rows = []
    for table, key in zip(tables_of(point["edge"]), ("delay_s", "transition_s")):
        value = found.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or \
                not math.isfinite(value) or not value > 0:
            raise StudyError(f"CharLib's run of {point['cell']} {point['input']} to "
                             f"{point['output']} gave {table} {value!r}")
        change = (value - point[key]) / point[key]
        rows.append({"check": "rerun", "cell": point["cell"], "pin": point["input"],
                     "table": table, "committed_s": point[key], "rerun_s": value,
                     "error": change, "bound": tolerance, "pass": abs(change) <= tolerance})
    return rows


def prepared(settings, entries, tree, library_path, build):
    try:
        return config.prepare(settings, entries, tree, library_path, build)
    except config.PeerError as error:
        raise StudyError(str(error)) from None


def check_committed(path, entries, settings, tree, library_path, yml, log=sys.stdout):
    """The committed result held to its stamps and to CharLib run again on its point."""
    result = read_result(path)
    check_listing(result, entries, path)
    current = {**code_stamps(), **setup_stamps(yml, settings.models),
               **group_stamps(tree, library_path, result["arcs"])}

    # one arc at one point
    point = result["point"]
    arc = {key: point[key] for key in (*ARC_KEYS, "side", "slew_index", "load_index")}
    found = run_charlib(yml.parent, arc=arc)
    current.update(version_stamps(found))
    problems = stamp_problems(result["stamps"], current)
    for key in ("slew_ns", "load_pf"):
        if found.get(key) != point[key]:
            problems.append(f"point {key}: committed {point[key]!r} differs from the "
                            f"configuration's {found.get(key)!r}")
    for problem in problems:
        print(f"peer MISS: {path} {problem}", file=log)
    if problems:
        raise StudyError(f"{path} is not the result of this code, CharLib and library: "
                         f"{'; '.join(problems)}; make lib writes it again")
    print(f"peer {path}: {len(current)} stamps as committed (CharLib {current['charlib']}, "
          f"PySpice {current['pyspice']}, ngspice {current['ngspice']})", file=log)

    # report
    rows = committed_rows(result) + rerun_rows(point, found)
    side = " ".join(f"{pin}={level}" for pin, level in sorted(point["side"].items()))
    for row in rows:
        verdict = "pass" if row["pass"] else "MISS"
        if row["check"] == "median":
            print(f"peer {row['cell']} {row['table']}: committed median "
                  f"{row['error'] * 100:.2f}% (bound {BOUND * 100:.0f}%) {verdict}", file=log)
        else:
            print(f"peer {row['cell']} {row['pin']} to {point['output']} ({side}) at "
                  f"{point['slew_ns']:.4g} ns, {point['load_pf']:.4g} pF: CharLib gives "
                  f"{row['table']} {row['rerun_s'] * 1e12:.4f} ps against "
                  f"{row['committed_s'] * 1e12:.4f} ps committed ({row['error']:.2g}, bound "
                  f"{row['bound']:g}) {verdict}", file=log)
    print(f"peer: CharLib's one arc took {found['seconds']:.1f} s wall, "
          f"{found['cpu_seconds']:.1f} CPU s", file=log)
    return rows


@study("peer")
def main(library="lib", build="build", corners=None, summary=None, log=sys.stdout):
    corners = corners or [config.CORNER]
    if corners != [config.CORNER]:
        raise StudyError(f"the peer study runs at {config.CORNER} only")
    settings, cell_entries, _ = flow.settings_for(config.CORNER, build, list(config.CELLS))
    library_path = flow.library_file(library, config.CORNER)
    if not library_path.is_file():
        raise StudyError(f"no library at {library_path}")
    tree = read_library(library_path)
    path = prepared(settings, cell_entries, tree, library_path, build)

    # the committed result, or every arc run and the result written
    if summary is None:
        return check_committed(Path(library) / COMMITTED, cell_entries, settings, tree,
                               library_path, path, log)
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

    # committed result with its stamps
    arcs = [{key: item[key] for key in (*ARC_KEYS, "side")} for item in run["chosen"]]
    point = chosen_point(run["chosen"], json.loads(path.read_text()))
    stamps = {**code_stamps(), **setup_stamps(path, settings.models),
              **group_stamps(tree, library_path, arcs), **version_stamps(run)}
    write_result(summary, f"python -m index_sigma study peer --lib {library} --summary "
                          f"{summary}", rows, arcs, point, stamps)
    return rows
