import csv
import json
import math
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .char.flow import CORNERS, library_file, sample_plan
from .liberty.reader import cell_names, cell_tables, read_library
from .liberty.tree import LibertyError
from .liberty.writer import SIGMA_TYPES, TABLES

STUDY_FOLDER = "studies"
SIGNOFF_FOLDER = Path("signoff") / "index_sigma"

# the studies each run makes, and those whose per-point errors get a histogram
AFTER = {
    "lib": ["sigma_off_grid", "sample_step", "ring", "ring_sigma", "peer"],
    "test": ["stepped_resistor", "round_trip", "power", "max_capacitance", "timed_path", "sdf",
             "sigma_grid", "sigma_off_grid", "sample_step_current", "sigma_deck", "sigma_path",
             "ring", "ring_sigma", "peer"],
}
HISTOGRAMS = ["power", "max_capacitance", "timed_path", "sigma_grid", "sigma_off_grid", "ring",
              "ring_sigma", "peer"]

# fields that name a row's point in the list of misses, in this order
NAMING = ("corner", "cell", "pin", "ring", "path", "where", "group", "arc", "figure", "check",
          "table", "kind", "edge", "sample")

# signoff's bounds, the specification's: arcs within 5% or 2 ps, and the median of a corner
# against the kit's plain tables within 25%, where the kit ships the corner
ARC_PCT = 5.0
ARC_PS = 2.0
MEDIAN_CORNERS = {"tt_025C_1v80": 25.0, "tt_027C_1v80": 25.0, "tt_100C_1v80": 25.0}
BINS = 40


class ReportError(ValueError):
    """A report that can't be drawn from: missing, empty, unreadable or of an unknown form."""


@dataclass
class Check:
    """The errors of one check, each with its bound, in one unit, and its misses."""

    name: str
    title: str
    unit: str
    errors: list
    bounds: list
    misses: list = field(default_factory=list)
    note: str = ""


def commit_of(root="."):
    """The short hash of the checked-out commit, marked -dirty where the work tree differs from
    it, or 'no commit' outside a git work tree."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                                cwd=root, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "no commit"
    return result.stdout.strip()


def plain(value):
    """A numpy scalar as its Python number or bool, anything else as its text."""
    return value.item() if isinstance(value, np.generic) else str(value)


def write_study(build, name, rows, command, commit=None):
    """The rows of one study run under build/reports/studies, for the report step."""
    folder = Path(build) / "reports" / STUDY_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.json"
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps({"study": name, "command": command,
                                     "commit": commit or commit_of(), "rows": rows},
                                    indent=1, default=plain))
    temporary.replace(path)
    return path


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{path} is empty")
    try:
        return json.loads(text)
    except ValueError as error:
        raise ReportError(f"{path} can't be read: {error}") from None


def read_study(build, name):
    """(command, commit, rows) of one study's run."""
    path = Path(build) / "reports" / STUDY_FOLDER / f"{name}.json"
    data = read_json(path)
    if not isinstance(data, dict) or data.get("study") != name:
        raise ReportError(f"{path} is not the report of study {name}")
    rows = data.get("rows")
    if not isinstance(rows, list) or not rows:
        raise ReportError(f"{path} holds no rows")
    for number, row in enumerate(rows):
        if not isinstance(row, dict) or not isinstance(row.get("pass"), bool):
            raise ReportError(f"{path}: row {number} has no pass or fail")
    return str(data.get("command", "")), str(data.get("commit", "")), rows


def point_of(row):
    return " ".join(f"{key} {row[key]}" for key in NAMING if row.get(key) not in (None, ""))


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{where} is {value!r}, not a number")
    return float(value)


def study_check(name, rows, command, commit, default_bound=None):
    """A Check of a study's rows. Rows of one bound are drawn in the study's own unit, rows of
    several bounds as a share of their bound."""
    errors, bounds, misses = [], [], []
    for number_of_row, row in enumerate(rows):
        where = f"study {name} row {number_of_row}"
        error = number(row.get("error"), f"{where} error")
        bound = row.get("bound", default_bound)
        bound = number(bound, f"{where} bound")
        if not bound > 0:
            raise ReportError(f"{where} has bound {bound}")
        errors.append(error)
        bounds.append(bound)
        if not row["pass"]:
            misses.append(f"{name}: {point_of(row)} error {error:.6g} against {bound:.6g}")
    if len(set(bounds)) == 1:
        unit = "as reported"
    else:
        errors = [error / bound for error, bound in zip(errors, bounds)]
        bounds = [1.0] * len(errors)
        unit = "share of bound"
    title = f"study {name} ({command}, commit {commit})"
    return Check(name, title, unit, errors, bounds, misses)


def misses_of(name, rows):
    return [f"{name}: {point_of(row)}" + (f" error {row['error']:.6g}"
                                           if isinstance(row.get("error"), (int, float))
                                           else "")
            for row in rows if not row["pass"]]


# signoff's figures

def _share(table, ngspice, where):
    """A table value's distance from ngspice's value, or from the nearer end of ngspice's range
    where signoff gives one, as a share of signoff's bound there (5% of that value or 2 ps,
    whichever is larger)."""
    values = ngspice if isinstance(ngspice, list) else [ngspice]
    values = [number(value, f"{where} ngspice_ps") for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ReportError(f"{where} has ngspice_ps {ngspice!r}")
    low, high = min(values), max(values)
    if low <= table <= high:
        return 0.0
    reference = low if table < low else high
    return (table - reference) / max(ARC_PCT / 100 * abs(reference), ARC_PS)


def arc_checks(report_path, commit):
    """Errors (%) of signoff's arcs items at grid points and between them."""
    data = read_json(report_path)
    try:
        items = data["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"{report_path} holds no arcs items") from None
    errors = {"grid": [], "between": []}
    misses = {"grid": [], "between": []}
    for number_of_item, item in enumerate(items):
        if not isinstance(item, dict) or "table_ps" not in item:
            continue
        where = f"{report_path} arcs item {item.get('name', number_of_item)}"
        table = number(item["table_ps"], f"{where} table_ps")
        place = "between" if str(item.get("name", "")).endswith("/between") else "grid"
        errors[place].append(_share(table, item.get("ngspice_ps"), where))
        if item.get("status") != "pass":
            misses[place].append(f"signoff arcs: {item.get('name')} {item.get('text', '')}")
    if not errors["grid"] or not errors["between"]:
        raise ReportError(f"{report_path} holds no arcs items with table_ps at grid points and "
                          "between them")
    return [Check(f"signoff_arcs_{place}",
                  f"signoff arcs {'at grid points' if place == 'grid' else 'between grid points'}"
                  f", table against ngspice, bound 5% or 2 ps (commit {commit})",
                  "share of bound", errors[place], [1.0] * len(errors[place]), misses[place])
            for place in ("grid", "between")]


def median_check(csv_path, corner, bound_pct, commit):
    """Errors (%) of one corner's entries against the kit's tables, whose median signoff
    bounds."""
    path = Path(csv_path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    with path.open(newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ReportError(f"{path} is empty")
    if not {"own_ps", "kit_ps"} <= set(rows[0]):
        raise ReportError(f"{path} has no own_ps and kit_ps columns ({', '.join(rows[0])})")
    errors = []
    for number_of_row, row in enumerate(rows, start=2):
        own, kit = (_float(row[key], f"{path} line {number_of_row}") for key in ("own_ps",
                                                                                "kit_ps"))
        if kit == 0:
            raise ReportError(f"{path} line {number_of_row} has kit_ps 0")
        errors.append((own - kit) / abs(kit) * 100)
    median = float(np.median(np.abs(errors)))
    return Check(f"kit_median_{corner}", f"kit tables at {corner}, median bound "
                 f"{bound_pct:g}% (commit {commit})", "%", errors, [bound_pct] * len(errors),
                 note=f"median {median:.3f}%")


def _float(text, path):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{path} holds '{text}', not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path} holds {value}")
    return value


# histogram

def histogram(errors, bound, bins=BINS):
    """Bin edges and counts over a symmetric range that holds every finite error and the
    bound."""
    finite = [value for value in errors if math.isfinite(value)]
    reach = max([abs(value) for value in finite] + [bound]) * 1.05
    edges = np.linspace(-reach, reach, bins + 1)
    counts, _ = np.histogram(finite, bins=edges)
    return edges, counts


def draw(check, folder, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    bound = max(check.bounds)
    edges, counts = histogram(check.errors, bound)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    axes.stairs(counts, edges, fill=True, color="0.55")
    for side in (-bound, bound):
        axes.axvline(side, color="firebrick", linewidth=1.2)
    axes.set_xlabel(f"error ({check.unit})")
    axes.set_ylabel("points")
    axes.set_title(f"{check.title}\n{run}: {len(check.errors)} points, "
                   f"{check.note or f'{len(check.misses)} misses'}", fontsize=8)
    figure.tight_layout()
    path = Path(folder) / f"{check.name}.png"
    figure.savefig(path, dpi=80)
    pyplot.close(figure)
    return path


# timing groups without sigma

def libraries(build, after, library="lib"):
    """(folder, corners) of each library that a run reads: the committed one, and after make
    test also the CI sample rebuilt whole."""
    found = [(Path(library), list(CORNERS))]
    if after == "test":
        found.append((Path(build) / "lib" / "sample", list(sample_plan())))
    return found


def lacking_sigma(pin, timing):
    """A timing group without some of its sigma tables, by its arc, sense and when, or None
    for a group that has them all."""
    missing = [f"{kind} {table}" for table in TABLES if getattr(timing, table) is not None
               for kind in SIGMA_TYPES if (table, kind) not in timing.sigmas]
    if not missing:
        return None
    when = f"when {timing.when}" if timing.when else "without when"
    text = f"{timing.related_pin} to {pin.name} {timing.timing_sense} {when}"
    if timing.sigmas:
        text += f" (no {', '.join(missing)})"
    return text


def without_sigma(path):
    """(cell, groups) of each cell of a library that has timing groups without sigma, which
    OpenSTA's POCV mode times at sigma 0."""
    try:
        tree = read_library(path)
        cells = [cell_tables(tree, name, path) for name in cell_names(tree)]
    except LibertyError as error:
        raise ReportError(f"groups without sigma: {error}") from None
    found = []
    for cell in cells:
        groups = [lacking_sigma(pin, timing) for pin in cell.pins for timing in pin.timings]
        groups = [group for group in groups if group]
        if groups:
            found.append((cell.name, groups))
    return found


def unsigma_rows(build, after, library="lib"):
    """(library folder, corner, cell, groups) of every cell with groups without sigma in the
    libraries of one run, and the libraries that can't be read."""
    rows, failures = [], []
    for folder, corners in libraries(build, after, library):
        for corner in corners:
            try:
                found = without_sigma(library_file(folder, corner))
            except ReportError as error:
                failures.append(str(error))
                continue
            rows += [(folder, corner, cell, groups) for cell, groups in found]
    return rows, failures


# the step

def study_bounds():
    from .studies import max_capacitance, power, ring, timed_path
    return {"power": power.BOUND, "max_capacitance": max_capacitance.BOUND,
            "timed_path": timed_path.BOUND, "ring": ring.BOUND}


def pending_rows(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return [line.rstrip() for line in path.read_text().splitlines() if line.strip()]


def gather(build, after):
    """(checks to draw, misses, reports that can't be read) of one run."""
    if after not in AFTER:
        raise ReportError(f"a report follows {' or '.join(AFTER)}, not {after!r}")
    bounds = study_bounds()
    checks, misses, failures = [], [], []
    for name in AFTER[after]:
        try:
            command, commit, rows = read_study(build, name)
            misses += misses_of(name, rows)
            if name in HISTOGRAMS:
                checks.append(study_check(name, rows, command, commit, bounds.get(name)))
        except ReportError as error:
            failures.append(str(error))
    if after == "test":
        folder = Path(build) / SIGNOFF_FOLDER
        commit = commit_of()
        try:
            for check in arc_checks(folder / "report.json", commit):
                checks.append(check)
                misses += check.misses
        except ReportError as error:
            failures.append(str(error))
        for corner, bound in MEDIAN_CORNERS.items():
            try:
                checks.append(median_check(folder / "models" / f"reference.{corner}.csv", corner,
                                           bound, commit))
            except ReportError as error:
                failures.append(str(error))
    return checks, misses, failures


def run(build="build", after="test", pending="signoff/pending", log=sys.stdout,
        library="lib"):
    """Draw each check's histogram into build/reports, print the timing groups without sigma
    of the libraries read and print the list of misses last. Returns the count of misses and
    of reports and libraries that can't be read."""
    checks, misses, failures = gather(build, after)
    unsigma, unread = unsigma_rows(build, after, library)
    failures += unread
    folder = Path(build) / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    drawn = [draw(check, folder, f"make {after}") for check in checks]
    rows = pending_rows(pending)
    print(f"report: {len(drawn)} histograms in {folder}", file=log)

    # groups without sigma, a list and not a miss
    count = sum(len(groups) for _, _, _, groups in unsigma)
    print(f"timing groups without sigma, which OpenSTA times at sigma 0 ({count}):", file=log)
    for library_folder, corner, cell, groups in unsigma:
        print(f"  {library_folder} {corner} {cell}: {', '.join(groups)}", file=log)

    # the list, last
    print(f"misses ({len(misses) + len(failures)}):", file=log)
    for line in misses + [f"unread: {failure}" for failure in failures]:
        print(f"  {line}", file=log)
    print(f"open items of {pending} ({len(rows)}):", file=log)
    for row in rows:
        print(f"  {row}", file=log)
    return len(misses) + len(failures)
