import functools
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..char import assemble, flow
from ..liberty.reader import cell_tables, read_library
from ..liberty.table import table_lookup
from ..liberty.tree import LibertyError
from ..liberty.writer import SIGMA_TYPES as KINDS
from ..liberty.writer import Timing
from . import StudyError, design, per_corner, study
from .timed_path import timing_group

CORNER = "tt_027C_1v80"
EDGES = ("rise", "fall")

INV = "sky130_fd_sc_hd__inv_8"
TIED = "index_sigma_nand3_1_tied"
XNOR = "sky130_fd_sc_hd__xnor2_1"

NETLIST = design.STA / "sigma_path.v"
TOP = "index_sigma_sigma_path"


@dataclass(frozen=True)
class SigmaPath:
    """A path of sta/sigma_path.v, the input ports that set_case_analysis holds on it, and its
    stages as (instance, cell, input pin, output pin, levels of the other input pins)."""

    name: str
    start: str
    end: str
    held: dict
    stages: tuple


def xnor_path(level):
    """c to z through xnor2_1's pin A, with b holding its pin B at level."""
    return SigmaPath(f"c to z, b at {level}", "c", "z", {"b": level},
                     (("u3", INV, "A", "Y", {}), ("u4", XNOR, "A", "Y", {"B": bool(level)})))


# b at 0 takes the negative unate group (when !B) and b at 1 the positive unate one (when B)
PATHS = (SigmaPath("a to y", "a", "y", {}, (("u1", INV, "A", "Y", {}),
                                             ("u2", TIED, "A", "Y", {}))),
         xnor_path(0), xnor_path(1))

# constraints (ns, pF) and OpenSTA's sta_pocv_quantile
INPUT_TRANSITION_NS = 0.1
OUTPUT_LOAD_PF = 0.005
QUANTILE = 3.0

# sigma_type that each path delay takes
SIGMA_TYPES = {"max": "late", "min": "early"}

# every timed group must hold all eight sigma tables, because OpenSTA's POCV mode times a
# missing one at sigma 0 and says nothing
SIGMA_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# pending rows of a cell whose LVF comes in a later issue
PLAN_PREFIX = "plan:lvf:"

# two units of the sixth printed digit
BOUND_NS = 2e-6

DONE = "sigma paths done"

_NUMBER = r"-?\d+\.\d+"
_SIGMA = re.compile(rf"^\s*(?P<sigma>{_NUMBER})\s+sigma$")
_PATH_TYPE = re.compile(r"^\s*Path Type: (?P<path_delay>\S+)$")
_HEADINGS = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Variation\s+Time\s+Description$")


@dataclass(frozen=True)
class Arc:
    """One stage of a path as the library writes it, in the timing group that holds for its
    side levels, with the load that its input pin puts on the driving net for each edge of that
    net (pF)."""

    instance: str
    cell: str
    pin: str
    output: str
    timing: Timing
    loads: dict


def arcs_of(tree, library, path):
    """The stages of a path from a parsed library, each with the timing group that holds for
    its side levels. A held stage whose arc has no when group raises StudyError, and the
    sigma tables are judged apart (`timed_paths`)."""
    arcs = []
    for instance, name, pin, output, side in path.stages:
        try:
            cell = cell_tables(tree, name, library)
        except LibertyError as error:
            raise StudyError(f"{library}: {error}") from None
        timing = timing_group(cell, pin, output, side, f"{library} {name}")
        if side and not timing.when:
            levels = ", ".join(f"{side_pin} {int(level)}" for side_pin, level in side.items())
            raise StudyError(f"{library}: {name} {pin} to {output} has no when group for "
                             f"{levels}")

        # OpenSTA takes the edge's own capacitance where the pin has one
        input_pin = cell.pin(pin)
        loads = {}
        for edge in EDGES:
            value = getattr(input_pin, f"{edge}_capacitance")
            loads[edge] = input_pin.capacitance if value is None else value
            if loads[edge] is None:
                raise StudyError(f"{library}: {name} pin {pin} has no {edge} capacitance")
        arcs.append(Arc(instance, name, pin, output, timing, loads))
    return arcs


def group_name(arc):
    """A stage's arc with its timing group by related pin, sense and when."""
    timing = arc.timing
    when = f"when {timing.when}" if timing.when else "without when"
    return (f"{arc.cell} {arc.pin} to {arc.output} (timing group {timing.related_pin} "
            f"{timing.timing_sense} {when})")


def missing_sigmas(timing):
    """The sigma tables that a timing group lacks, as 'late cell_fall' and the like."""
    return [f"{kind} {table}" for table in SIGMA_TABLES for kind in KINDS
            if (table, kind) not in timing.sigmas]


def planned_cells(pending):
    """Cells whose LVF the pending list puts off to a later issue (rows plan:lvf:CELL)."""
    path = Path(pending)
    if not path.is_file():
        raise StudyError(f"no pending list at {path}")
    return {key.removeprefix(PLAN_PREFIX) for key in assemble.pending_keys(path.read_text())
            if key.startswith(PLAN_PREFIX)}


def timed_paths(arcs, corner, library, pending, log):
    """The paths whose every stage has all eight sigma tables, from the arcs of each path.

    A path through a group without them is not timed, and says so, where the pending list
    holds the cell's plan:lvf row. Any other such group raises StudyError.
    """
    planned = planned_cells(pending)
    timed, unlisted = [], []
    for path in PATHS:
        lacking = [(arc, missing_sigmas(arc.timing)) for arc in arcs[path.name]]
        lacking = [(arc, missing) for arc, missing in lacking if missing]
        if not lacking:
            timed.append(path)
            continue
        for arc, missing in lacking:
            message = (f"{library}: {group_name(arc)} at {corner} has no LVF sigma table for "
                       f"{', '.join(missing)}, and {pending} has no row {PLAN_PREFIX}{arc.cell}")
            if arc.cell not in planned and message not in unlisted:
                unlisted.append(message)
        if all(arc.cell in planned for arc, _ in lacking):
            groups = ", ".join(f"{group_name(arc)} has no "
                               + ("LVF" if not arc.timing.sigmas
                                  else f"sigma table for {', '.join(missing)}")
                               for arc, missing in lacking)
            rows = ", ".join(sorted({f"{PLAN_PREFIX}{arc.cell}" for arc, _ in lacking}))
            print(f"sigma_path {corner} {path.name}: not timed, because {groups}, and "
                  f"{pending} holds {rows}", file=log)
    if unlisted:
        raise StudyError("\n".join(unlisted))
    if not timed:
        raise StudyError(f"{library}: no sigma path has LVF at every stage at {corner}")
    return timed


def output_edge(arc, edge):
    if arc.timing.timing_sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    if arc.timing.timing_sense == "positive_unate":
        return edge
    raise StudyError(f"{arc.cell} {arc.pin} to {arc.output} is {arc.timing.timing_sense}, so "
                     "its output edge does not follow from the input edge")


def hand_sum(arcs, edge, path_delay, transition=INPUT_TRANSITION_NS, load=OUTPUT_LOAD_PF,
             quantile=QUANTILE):
    """Arrival (ns) at the end of the path for an input edge, summed from the written tables,
    with each stage's figures.

    Each stage is looked up at the nominal slew of the stage before it and at the load of the
    next stage's input pin, or of the port. quantile times the root sum of squares of the
    sigmas is added to the sum of the means on a max path and taken off on a min path.
    """
    kind = SIGMA_TYPES[path_delay]
    slew, stages = transition, []
    for number, arc in enumerate(arcs):
        edge = output_edge(arc, edge)
        stage_load = arcs[number + 1].loads[edge] if number + 1 < len(arcs) else load
        table = f"cell_{edge}"
        sigma_table = arc.timing.sigmas.get((table, kind))
        if sigma_table is None:
            raise StudyError(f"{group_name(arc)} has no {kind} sigma of {table}")
        stages.append({"instance": arc.instance, "cell": arc.cell, "output": arc.output,
                       "when": arc.timing.when, "edge": edge, "slew_ns": slew,
                       "load_pf": stage_load,
                       "mean_ns": table_lookup(getattr(arc.timing, table), slew, stage_load),
                       "sigma_ns": table_lookup(sigma_table, slew, stage_load)})
        slew = table_lookup(getattr(arc.timing, f"{edge}_transition"), slew, stage_load)

    mean = math.fsum(stage["mean_ns"] for stage in stages)
    sigma = math.sqrt(math.fsum(stage["sigma_ns"] ** 2 for stage in stages))
    sign = 1.0 if path_delay == "max" else -1.0
    return {"arrival_ns": mean + sign * quantile * sigma, "mean_ns": mean, "sigma_ns": sigma,
            "stages": stages}


def parse_variation(text, path_delay, where):
    """One report_checks path with the fields slew, cap, input_pins and variation, as the
    parsed path and the sigma (ns) of each arc by its output pin.

    The sigma rows, the headings and the path type are taken out here, and the rest must be
    a path that design.parse_report reads.
    """
    kept, sigmas, types = [], {}, []
    pending = None
    for line in text.splitlines():
        match = _SIGMA.match(line)
        if match:
            if pending is not None:
                raise StudyError(f"{where}: two sigma rows in a row")
            pending = float(match["sigma"])
            continue
        match = _PATH_TYPE.match(line)
        if match:
            types.append(match["path_delay"])
            continue
        if _HEADINGS.match(line):
            continue

        # a sigma row belongs to the arc that ends on the next row
        if pending is not None:
            words = line.split()
            if len(words) < 2 or words[-2] in sigmas:
                raise StudyError(f"{where}: a sigma row is followed by {line!r}")
            sigmas[words[-2]] = pending
            pending = None
        kept.append(line)
    if pending is not None:
        raise StudyError(f"{where}: the report ends on a sigma row")
    if types != [path_delay]:
        raise StudyError(f"{where}: path type {' '.join(types) or 'missing'}, not {path_delay}")
    report = design.parse_report("\n".join(kept), where)
    return report, sigmas


def reports_of(text, where, paths=PATHS):
    """The reports of sta/sigma_path.tcl by (path name, path delay, input edge) for the paths
    given, each checked to run through the pins of the path's stages."""
    sections = design.split_reports(text, "sigma path ", DONE)
    reports = {}
    for path in paths:
        expected = [f"{instance}/{pin}" for instance, _, input_pin, output, _ in path.stages
                    for pin in (input_pin, output)]
        outputs = {f"{instance}/{output}" for instance, _, _, output, _ in path.stages}
        for path_delay in SIGMA_TYPES:
            for edge in EDGES:
                key = f"{path.name} {path_delay} {edge}"
                if key not in sections:
                    raise StudyError(f"{where}: OpenSTA gave no {key} report")
                report, sigmas = parse_variation(sections[key], path_delay, f"{where} {key}")
                if (report.start, report.end) != (path.start, path.end):
                    raise StudyError(f"{where} {key}: OpenSTA timed {report.start} to "
                                     f"{report.end}")
                pins = [point.pin for point in report.points if "/" in point.pin]
                if pins != expected:
                    raise StudyError(f"{where} {key}: OpenSTA went through {' '.join(pins)}, "
                                     f"not {' '.join(expected)}")
                if set(sigmas) != outputs:
                    raise StudyError(f"{where} {key}: sigma rows at {' '.join(sorted(sigmas))}, "
                                     f"not at {' '.join(sorted(outputs))}")
                reports[(path.name, path_delay, edge)] = report, sigmas
    return reports


def judge(corner, path, path_delay, edge, report, sigmas, hand, bound=BOUND_NS):
    """One figure: OpenSTA's arrival on a path against the hand sum, with the stage edges of
    both."""
    stages = [{**stage, "sta_edge": report.stage(stage["instance"], stage["output"]).edge,
               "sta_sigma_ns": sigmas.get(f"{stage['instance']}/{stage['output']}")}
              for stage in hand["stages"]]
    edges = all(stage["sta_edge"] == stage["edge"] for stage in stages)
    difference = report.arrival - hand["arrival_ns"]
    return {"corner": corner, "path": path.name, "held": dict(path.held),
            "path_delay": path_delay, "sigma_type": SIGMA_TYPES[path_delay], "edge": edge,
            "sta_ns": report.arrival, "hand_ns": hand["arrival_ns"], "mean_ns": hand["mean_ns"],
            "sigma_ns": hand["sigma_ns"], "difference_ns": difference, "bound_ns": bound,
            "stages": stages, "pass": edges and abs(difference) <= bound}


def run(library_path, corner_name, build="build", log=sys.stdout, pending=None):
    library_path = Path(library_path)
    if not library_path.is_file():
        raise StudyError(f"no library at {library_path}")
    tree = read_library(library_path)
    arcs = {path.name: arcs_of(tree, library_path, path) for path in PATHS}
    paths = timed_paths(arcs, corner_name, library_path,
                        flow.PENDING if pending is None else pending, log)

    # OpenSTA in normal POCV mode
    folder = Path(build) / "sigma_path" / corner_name
    variables = {"library": library_path.resolve(), "netlist": NETLIST, "top": TOP,
                 "input_transition": INPUT_TRANSITION_NS, "output_load": OUTPUT_LOAD_PF,
                 "quantile": QUANTILE, "digits": design.DIGITS,
                 "paths": [[path.name, path.start, path.end,
                            [word for port, level in path.held.items()
                             for word in (port, int(level))]] for path in paths]}
    text = design.run_sta("sigma_path.tcl", variables, folder, "sigma_path", DONE)
    reports = reports_of(text, corner_name, paths)

    # arrivals against hand sums
    results = []
    for path in paths:
        held = "".join(f", {port} at {level}" for port, level in path.held.items())
        for path_delay in SIGMA_TYPES:
            for edge in EDGES:
                report, sigmas = reports[(path.name, path_delay, edge)]
                hand = hand_sum(arcs[path.name], edge, path_delay, INPUT_TRANSITION_NS,
                                OUTPUT_LOAD_PF, QUANTILE)
                row = judge(corner_name, path, path_delay, edge, report, sigmas, hand)
                results.append(row)
                edges = ", ".join(
                    f"{stage['cell'].removeprefix('sky130_fd_sc_hd__')} {stage['edge']}"
                    + (f" when {stage['when']}" if stage["when"] else "")
                    for stage in row["stages"])
                print(f"sigma_path {corner_name} {row['sigma_type']} {edge} ({edges}{held}): "
                      f"OpenSTA {row['sta_ns'] * 1e3:.3f} ps, hand sum "
                      f"{row['hand_ns'] * 1e3:.3f} ps (mean {row['mean_ns'] * 1e3:.3f} ps, sigma "
                      f"{row['sigma_ns'] * 1e3:.3f} ps), difference "
                      f"{row['difference_ns'] * 1e3:+.4f} ps, bound "
                      f"{row['bound_ns'] * 1e3:.4f} ps {'pass' if row['pass'] else 'MISS'}",
                      file=log)
    return results


@study("sigma_path")
def main(library="lib", build="build", corners=None, pending=None):
    results = per_corner(functools.partial(run, pending=pending), library, build,
                         corners or [CORNER])
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "sigma_path.json").write_text(json.dumps(
        {"bound_ns": BOUND_NS, "quantile": QUANTILE, "input_transition_ns": INPUT_TRANSITION_NS,
         "output_load_pf": OUTPUT_LOAD_PF, "figures": results}, indent=1))
    return results
