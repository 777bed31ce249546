import functools
import json
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..liberty import header as liberty_header
from ..liberty import reader
from ..spice import pool
from . import assemble, kit, lvf, models, nldm, samples
from .bench import Bench, CellSpec, Corner, Thresholds, cell_netlist

CELLS = Path(__file__).with_name("cells.toml")
SAMPLE = Path(__file__).with_name("sample.toml")
PENDING = Path(__file__).resolve().parents[2] / "signoff" / "pending"

CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.8, 25.0),
    "tt_100C_1v80": Corner("tt_100C_1v80", "tt", 1.8, 100.0),
    "tt_n40C_1v80": Corner("tt_n40C_1v80", "tt", 1.8, -40.0),
    "tt_027C_1v80": Corner("tt_027C_1v80", "tt", 1.8, 27.0),
    "tt_125C_1v80": Corner("tt_125C_1v80", "tt", 1.8, 125.0),
}

# shipped header of every library
HEADER_CORNER = "tt_025C_1v80"

FIELDS = {"name", "inputs", "outputs", "derived_from", "netlist", "dont_use", "lvf"}


def cell_entries(path=CELLS, names=None):
    data = tomllib.loads(Path(path).read_text())
    entries = data.get("cell")
    if not entries:
        raise nldm.CharacterisationError(f"{path} lists no [[cell]]")
    for entry in entries:
        for field in ("name", "inputs", "outputs"):
            if field not in entry:
                raise nldm.CharacterisationError(f"{path}: a cell has no '{field}'")
        unknown = sorted(set(entry) - FIELDS)
        if unknown:
            raise nldm.CharacterisationError(f"{path}: cell {entry['name']} has unknown "
                                             f"fields {', '.join(unknown)}")
        if ("netlist" in entry) != ("derived_from" in entry):
            raise nldm.CharacterisationError(f"{path}: cell {entry['name']} needs both netlist "
                                             "and derived_from, or neither")
        if not entry["outputs"]:
            raise nldm.CharacterisationError(f"{path}: cell {entry['name']} has no output")
        lvf = entry.get("lvf", False)
        if not (isinstance(lvf, bool) or isinstance(lvf, list) and lvf and
                all(isinstance(corner, str) and corner in CORNERS for corner in lvf)):
            raise nldm.CharacterisationError(f"{path}: cell {entry['name']} takes lvf = true, "
                                             f"false or a list of corners, not {lvf!r}")
    if names:
        known = {entry["name"] for entry in entries}
        unknown = sorted(set(names) - known)
        if unknown:
            raise nldm.CharacterisationError(f"cells not in {path}: {', '.join(unknown)}")
        entries = [entry for entry in entries if entry["name"] in names]
    return entries


def lvf_at(entry, corner_name):
    """Whether a listed cell gets LVF at a corner: lvf = true, or a list that names it."""
    lvf = entry.get("lvf", False)
    return lvf is True or isinstance(lvf, list) and corner_name in lvf


def thresholds_of(header):
    return Thresholds(
        input_rise=header.input_threshold_pct_rise, input_fall=header.input_threshold_pct_fall,
        output_rise=header.output_threshold_pct_rise, output_fall=header.output_threshold_pct_fall,
        slew_lower_rise=header.slew_lower_threshold_pct_rise,
        slew_upper_rise=header.slew_upper_threshold_pct_rise,
        slew_lower_fall=header.slew_lower_threshold_pct_fall,
        slew_upper_fall=header.slew_upper_threshold_pct_fall,
        slew_derate=header.slew_derate_from_library)


def compare_sections(entry, settings, whole_library):
    """One arc point simulated with the cut-down section and with the whole library."""
    cut = nldm.bench(entry, settings)
    arc = cut.cell.arcs[0]
    slews = nldm.geometric(*settings.slew_range, settings.points)
    whole = Bench(pool.engine(), cut.cell, settings.corner, whole_library, settings.thresholds)
    started = time.monotonic()
    whole_value = whole.measure_arc(arc, slews[1], 10e-15, {"check": "whole library"})
    whole_seconds = time.monotonic() - started
    started = time.monotonic()
    cut_value = cut.measure_arc(arc, slews[1], 10e-15, {"check": "cut-down section"})
    cut_seconds = time.monotonic() - started
    return {"arc": arc.label, "whole": whole_value, "cut": cut_value,
            "whole_seconds": whole_seconds, "cut_seconds": cut_seconds}


@functools.lru_cache(maxsize=1)
def shipped_header():
    """The shipped tt header that every written library follows, read once per process."""
    return liberty_header.read_header(kit.shipped_liberty(HEADER_CORNER))


def settings_for(corner_name, build="build", names=None):
    """Settings, cell entries and shipped header of a corner.

    The corner's cut-down model section is written to build/models on the way.
    """
    if corner_name not in CORNERS:
        raise nldm.CharacterisationError(f"unknown corner {corner_name}; "
                                         f"known: {', '.join(CORNERS)}")
    corner = CORNERS[corner_name]
    build = Path(build).resolve()
    entries = cell_entries(names=names)
    header = shipped_header()
    devices = set()
    for entry in entries:
        text, _ = cell_netlist(entry)
        devices.update(kit.devices_of(text))
    model_file = models.write_cut_down(corner.section, sorted(devices), build / "models")
    settings = nldm.Settings(corner, thresholds_of(header), str(model_file),
                             str(build / "cache"), header.default_max_transition * 1e-9)
    return settings, entries, header


def sections_agree(whole, cut, relative=1e-6):
    for name in nldm.TABLES:
        if name not in whole or name not in cut:
            raise nldm.CharacterisationError(f"the model section check has no {name}")
        if abs(whole[name] - cut[name]) > relative * abs(whole[name]):
            raise nldm.CharacterisationError(
                f"the cut-down section gives {name} {cut[name]:.9g} s against "
                f"{whole[name]:.9g} s from the whole library")


def write_netlists(entries, folder):
    """Each derived cell's subcircuit with the kit cell it uses, for sign-off to include."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for entry in entries:
        if "netlist" in entry:
            text, _ = cell_netlist(entry)
            (folder / f"{entry['name']}.sp").write_text(
                f"* {entry['name']}: {entry['netlist']} around {entry['derived_from']} from the "
                f"kit, written by python -m index_sigma char\n{text}")


def library_file(folder, corner_name):
    """The Liberty file of one corner under a library folder (lib, build/lib/sample)."""
    return Path(folder) / corner_name / f"index_sigma__{corner_name}.lib"


def report_path(build, out_folder, corner_name):
    """Report of one corner of a char run, in a folder named after the library folder, so
    that the CI sample never replaces the reports of make lib."""
    return Path(build) / "reports" / Path(out_folder).resolve().name / f"char_{corner_name}.json"


def sample_plan(path=SAMPLE, lvf_only=False, cells=CELLS):
    """Cells that CI rebuilds whole, by corner name, or only those rebuilt with LVF, as the
    cell list cells gives them."""
    data = tomllib.loads(Path(path).read_text())
    plan = {}
    for part in data.get("sample", []):
        unknown = sorted(set(part) - {"cells", "corners", "lvf"})
        if unknown or not part.get("cells") or not part.get("corners") or \
                not isinstance(part.get("lvf", False), bool):
            raise nldm.CharacterisationError(f"{path}: a [[sample]] takes cells, corners and "
                                             f"lvf = true or false, not {sorted(part)}")
        if lvf_only and not part.get("lvf", False):
            continue
        for corner in part["corners"]:
            if corner not in CORNERS:
                raise nldm.CharacterisationError(f"{path}: unknown corner {corner}")
            plan.setdefault(corner, [])
            plan[corner] += [cell for cell in part["cells"] if cell not in plan[corner]]
    if not plan:
        if lvf_only:
            return {}
        raise nldm.CharacterisationError(f"{path} lists no [[sample]]")
    if lvf_only:
        without = sorted({f"{entry['name']} at {corner}" for corner, names in plan.items()
                          for entry in cell_entries(cells, names) if not lvf_at(entry, corner)})
        if without:
            raise nldm.CharacterisationError(f"{path}: {', '.join(without)} has no LVF in "
                                             f"{cells}, so the sample can't rebuild it")
    else:
        cell_entries(cells, sorted({name for names in plan.values() for name in names}))
    return plan


def committed_lvf_index(folder, plan):
    """Index of every LVF table of the plan's cells in the libraries under folder, by
    (corner, cell, group label), in seconds and farads.

    The four sigma tables of a timing group share one index, and a group of the plan's
    cells without LVF is an error.
    """
    found = {}
    for corner_name, names in plan.items():
        path = library_file(folder, corner_name)
        if not path.is_file():
            raise nldm.CharacterisationError(f"no committed library at {path} to take the LVF "
                                             "index from")
        tree = reader.read_library(path)
        for entry in cell_entries(names=names):
            cell = reader.cell_tables(tree, entry["name"], path)
            timings = {(timing.related_pin, timing.timing_sense, timing.when): timing
                       for pin in cell.pins for timing in pin.timings}
            for group in CellSpec.from_entry(entry).groups:
                timing = timings.get((group.input, group.sense, group.when))
                if timing is None or not timing.sigmas:
                    raise nldm.CharacterisationError(f"{path}: {entry['name']} has no LVF for "
                                                     f"timing group {group.label}")
                indexes = {(tuple(table.index_1), tuple(table.index_2))
                           for table in timing.sigmas.values()}
                if len(indexes) != 1:
                    raise nldm.CharacterisationError(f"{path}: the sigma tables of "
                                                     f"{entry['name']} {group.label} differ in "
                                                     "index")
                index_1, index_2 = indexes.pop()
                found[(corner_name, entry["name"], group.label)] = (
                    [value / lvf.NS for value in index_1], [value / lvf.PF for value in index_2])
    return found


def write_sigma_entries(path, corner_name, largest):
    """Add the largest sigma entry of each cell to the list that the sigma grid study reruns,
    keeping the rows of cells that this run did not write."""
    rows = {}
    if path.is_file():
        rows = tomllib.loads(path.read_text()).get("entry", {})
    rows.update(largest)
    lines = [f"# written by python -m index_sigma char: the largest sigma entry of each cell at "
             f"{corner_name}", "# when the library was written, which the sigma grid study "
             "reruns with the same seeds", ""]
    for cell in sorted(rows):
        row = rows[cell]
        lines.append(f'[entry."{cell}"]')
        for name in ("group", "table"):
            lines.append(f'{name} = "{row[name]}"')
        lines.append(f"states = {json.dumps(row['states'])}")
        for name in ("slew", "load", "early", "late"):
            lines.append(f"{name} = {row[name]!r}")
        lines.append("")
    path.write_text("\n".join(lines))


@dataclass
class _Run:
    """State of one characterise() call. corners holds (settings, entries, header) by corner
    name, checks the model section checks by section, results the logic, max loads and
    leakage by (corner, kind, cell), and measured the timing groups and capacitances."""

    build: Path
    run_root: Path
    log: object
    started: float
    corners: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)
    results: dict = field(default_factory=dict)
    measured: dict = field(default_factory=dict)
    sigma_results: dict = field(default_factory=dict)
    sigma_summary: dict = None


def characterise(plan, out_folder, build="build", log=sys.stderr, lvf_plan=None,
                 lvf_index=None):
    """Write the library of each corner of plan, a mapping of corner name to cell names
    (None for every listed cell), and return each path with its report.

    LVF is written for the cells of lvf_plan (corner name to cell names), by default for
    every planned cell marked lvf in the cell list. lvf_index names a library folder whose
    LVF index is simulated as it is, instead of refining a new one.

    Every phase hands the jobs of all corners to the pool at once, so the corners share the
    cores.
    """
    started = time.monotonic()
    build = Path(build).resolve()
    run = _Run(build, build / "run", log, started)
    run.corners = _corner_settings(plan, build)
    run.checks = _section_checks(run)
    run.results = _logic_loads_leakage(run)
    run.measured = _timing_groups_and_capacitances(run)
    write_netlists([entry for _, entries, _ in run.corners.values() for entry in entries],
                   build / "netlists")
    _lvf(run, lvf_plan, lvf_index)
    return _write_libraries(run, out_folder)


def _corner_settings(plan, build):
    """(settings, entries, header) of each corner of the plan, by corner name."""
    return {corner_name: settings_for(corner_name, build, names)
            for corner_name, names in plan.items()}


def _section_checks(run):
    """One model section check of each process section, by section."""
    sections = {}
    for settings, entries, _ in run.corners.values():
        sections.setdefault(settings.corner.section, (entries[0], settings))
    checks = pool.run([(compare_sections, (entry, settings, str(kit.combined_library())))
                       for entry, settings in sections.values()], run.run_root,
                      "model section check", run.log)
    for section, check in zip(sections, checks):
        sections_agree(check["whole"], check["cut"])
        print(f"model section check of {section}: {check['arc']} equal to 1e-6, whole library "
              f"{check['whole_seconds']:.1f} s, cut-down {check['cut_seconds']:.1f} s",
              file=run.log)
    return dict(zip(sections, checks))


def _logic_loads_leakage(run):
    """Logic, maximum loads and leakage of every cell by (corner, kind, cell)."""
    jobs, keys = [], []
    for corner_name, (settings, entries, _) in run.corners.items():
        for kind, job in (("logic", nldm.job_logic), ("max_load", nldm.job_max_capacitance),
                          ("leakage", nldm.job_leakage)):
            for entry in entries:
                jobs.append((job, (entry, settings)))
                keys.append((corner_name, kind, entry["name"]))
    return dict(zip(keys, pool.run(jobs, run.run_root, "logic, maximum loads and leakage",
                                   run.log)))


def _timing_groups_and_capacitances(run):
    """Tables of every timing group and input capacitances, by (corner, "arc", cell, group
    label) and (corner, "capacitance", cell, pin)."""
    # timing groups of one state and capacitances run first, because the groups over several
    # states then find their first grid and first midpoints in the cache.
    single, several = [], []
    for corner_name, (settings, entries, _) in run.corners.items():
        for entry in entries:
            name = entry["name"]
            max_loads = run.results[(corner_name, "max_load", name)]
            for group in CellSpec.from_entry(entry).groups:
                loads = nldm.geometric(settings.min_load, max_loads[group.output],
                                       settings.points)
                job = ((nldm.job_arc, (entry, settings, group.label, loads)),
                       (corner_name, "arc", name, group.label))
                (several if len(group.arcs) > 1 else single).append(job)
            first_loads = nldm.geometric(settings.min_load, min(max_loads.values()),
                                         settings.points)
            for pin in entry["inputs"]:
                single.append(((nldm.job_capacitance, (entry, settings, pin, first_loads)),
                               (corner_name, "capacitance", name, pin)))

    measured = {}
    for label, batch in (("timing groups of one state and capacitances", single),
                         ("timing groups over several states", several)):
        if not batch:
            continue
        # longest jobs first
        batch.sort(key=lambda job: job[1][1] != "arc")
        done = pool.run([job for job, _ in batch], run.run_root, label, run.log)
        measured.update({key: result for (_, key), result in zip(batch, done)})
    return measured


def _lvf(run, lvf_plan, lvf_index):
    """Sigma tables of the cells of lvf_plan, by default those marked lvf in the cell list,
    kept in the run with the summary of their samples."""
    if lvf_plan is None:
        lvf_plan = {corner_name: [entry["name"] for entry in entries
                                  if lvf_at(entry, corner_name)]
                    for corner_name, (_, entries, _) in run.corners.items()}
    sigma_plan = lvf.Plan()
    for corner_name, (settings, entries, _) in run.corners.items():
        for entry in entries:
            if entry["name"] in (lvf_plan.get(corner_name) or []):
                sigma_plan.add(settings, entry,
                               run.results[(corner_name, "max_load", entry["name"])])
    if not sigma_plan.cells:
        return

    check = _mismatch_section_check(run, sigma_plan)
    fixed = None
    if lvf_index is not None:
        fixed = committed_lvf_index(lvf_index, {corner: names for corner, names
                                                in lvf_plan.items() if names})
    run.sigma_results, run.sigma_summary, _ = lvf.characterise(sigma_plan, run.run_root,
                                                               run.build, run.log, fixed)
    run.sigma_summary["section_check"] = check
    _lvf_cost_lines(run)


def _mismatch_section_check(run, sigma_plan):
    """The mismatch section check on the first cell of the LVF plan."""
    settings, entry, _ = sigma_plan.cells[0]
    path = samples.model_file(entry, run.build / "models")
    (check,) = pool.run([(samples.job_section_check, (entry, settings, str(path),
                                                      str(kit.combined_library())))],
                        run.run_root, "mismatch section check", run.log)
    sections_agree(check["whole"], check["cut"])
    print(f"model section check of {samples.SECTION}: {check['arc']} on sample "
          f"{check['sample']} equal to 1e-6, whole library {check['whole_seconds']:.1f} s, "
          f"cut-down {check['cut_seconds']:.1f} s", file=run.log)
    return check


def _lvf_cost_lines(run):
    summary = run.sigma_summary
    for name, seconds in summary["cpu_seconds"].items():
        groups = [result for (_, cell, _), result in run.sigma_results.items() if cell == name]
        points = sum(len(result.index_1) * len(result.index_2) for result in groups)
        transients = summary["transients"][name]
        per_transient = summary["time_points"][name] / transients if transients else 0
        print(f"LVF of {name}: {len(groups)} timing groups, {points} index points, "
              f"{seconds:.0f} CPU s of samples, {transients} transients of "
              f"{per_transient:.0f} time points on average", file=run.log)


def _write_libraries(run, out_folder):
    """Library and report of each corner, as (path, report) of each."""
    written = []
    pending = PENDING.read_text() if PENDING.is_file() else ""
    for corner_name in run.corners:
        written.append(_write_corner(run, out_folder, corner_name, pending))
    return written


def _write_corner(run, out_folder, corner_name, pending):
    """Write the library, the report and the largest sigma entries of one corner, and fail on
    a left-out table that the pending list does not name."""
    settings, entries, header = run.corners[corner_name]
    max_loads = {entry["name"]: run.results[(corner_name, "max_load", entry["name"])]
                 for entry in entries}
    leakages = {entry["name"]: run.results[(corner_name, "leakage", entry["name"])]
                for entry in entries}
    mine = {key[1:]: result for key, result in run.measured.items() if key[0] == corner_name}
    sigmas = {key[1:]: result for key, result in run.sigma_results.items()
              if key[0] == corner_name}
    library, misses = assemble.library(settings.corner, header, entries, max_loads, mine,
                                       leakages, sigmas)
    path = library_file(out_folder, corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    assemble.write(library, path)

    report = assemble.report(settings.corner, entries, max_loads, mine, misses,
                             run.checks[settings.corner.section], time.monotonic() - run.started,
                             leakages)
    if sigmas:
        report["lvf"] = assemble.lvf_report(sigmas, run.sigma_summary)
        largest = lvf.largest_entries(sigmas)
        write_sigma_entries(library_file(out_folder, corner_name).with_name(
            "sigma_entries.toml"), corner_name, largest)
    path = report_path(run.build, out_folder, corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1, default=str))
    print(f"{corner_name}: wrote {path} at {time.monotonic() - run.started:.0f} s", file=run.log)

    for key, reason in misses:
        print(f"left out: {key} {reason}", file=run.log)
    missing = assemble.unlisted(misses, pending)
    if missing:
        rows = "\n".join(f"  {key}  {reason}" for key, reason in missing)
        raise nldm.CharacterisationError(f"these were left out of {path} and are not in "
                                         f"{PENDING}:\n{rows}")
    return path, report
