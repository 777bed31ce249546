import json
import math
import sys
from pathlib import Path

from ..char import bench, flow, kit, logic
from ..liberty.reader import cell_tables, read_library
from ..liberty.table import table_lookup
from ..spice import goals, pool, runs
from ..spice.deck import Deck
from . import StudyError, design, per_corner, ramp_pulse, study

BOUND = 0.10

# constraints of both sides (ns, pF)
INPUT_TRANSITION_NS = 0.1
OUTPUT_LOAD_PF = 0.005

# start of the input ramp
START = 0.2e-9

# hand-summed path and its bound
HAND_PATH = "chain"
HAND_BOUND = 1e-4


def judge(corner, path, edge, sta_ns, ngspice_ns, bound=BOUND):
    for name, value in (("OpenSTA", sta_ns), ("ngspice", ngspice_ns)):
        if not isinstance(value, float) or not math.isfinite(value):
            raise StudyError(f"{corner} path {path} {edge}: no {name} delay ({value!r})")
    if ngspice_ns <= 0:
        raise StudyError(f"{corner} path {path} {edge}: ngspice delay {ngspice_ns:g} ns is not "
                         "positive")
    error = (sta_ns - ngspice_ns) / ngspice_ns
    return {"corner": corner, "path": path, "edge": edge, "sta_ns": sta_ns,
            "ngspice_ns": ngspice_ns, "error": error, "pass": abs(error) <= bound}


def worst(rows):
    """The row with the largest error magnitude."""
    if not rows:
        raise StudyError("no timed path to judge")
    return max(rows, key=lambda row: abs(row["error"]))


def timing_group(cell, pin, output, side, where):
    """The timing group of an arc that OpenSTA times with default arcs off: the one whose when
    holds for the side levels, or the only one where the arc has no when."""
    groups = [timing for timing in cell.pin(output).timings if timing.related_pin == pin]
    conditional = [timing for timing in groups if timing.when]
    if not conditional:
        if len(groups) != 1:
            raise StudyError(f"{where}: {len(groups)} timing groups from {pin} to {output}")
        return groups[0]
    holding = [timing for timing in conditional if logic.evaluate(logic.parse(timing.when), side)]
    if len(holding) != 1:
        raise StudyError(f"{where}: {len(holding)} when groups from {pin} to {output} hold "
                         f"for {side}")
    return holding[0]


def hand_sum(report, route, library_tree, library):
    """Arrival of a reported path summed from the written tables, at the input slew and load
    of each stage as OpenSTA reports them."""
    total = 0.0
    for instance, pin, output, side in route:
        cell = cell_tables(library_tree, instance.cell, library)
        start = report.stage(instance.name, pin)
        end = report.stage(instance.name, output)
        if end.cap is None:
            raise StudyError(f"the report gives no load at {instance.name}/{output}")
        timing = timing_group(cell, pin, output, side, instance.cell)
        table = timing.cell_rise if end.edge == "rise" else timing.cell_fall
        total += table_lookup(table, start.slew, end.cap)
    return total


def timing_of(reports, thresholds):
    """Step and rest (s) of a path's transient from its two reports: a step of 1/40 of the
    shortest full swing on the path, and a rest of the longer arrival and five of the longest
    full swings."""
    swings = [thresholds.full_swing(point.slew * 1e-9, point.edge)
              for report in reports for point in report.points]
    arrival = max(report.arrival for report in reports) * 1e-9
    return (min(swings) / bench.STEPS_PER_EDGE,
            arrival + bench.SETTLE_EDGES * max(swings) + bench.REST_MARGIN)


def _simulate(text, name, start, end, vdd, thresholds, temp, out_edges, step, rest):
    """Delays (s) of both input edges of one path in a transient of the deck."""
    deck = Deck.from_text(text, name)
    ramps = tuple(thresholds.full_swing(INPUT_TRANSITION_NS * 1e-9, edge)
                  for edge in ("rise", "fall"))
    waveform, fall_at, stop = ramp_pulse(vdd, START, ramps, rest)
    result = runs.tran(deck, step, stop, tmax=step, temp=temp,
                       stimuli={f"v{design.node(start)}": waveform})
    time = result.row("time")
    vin = result.row(f"v({design.node(start)})")
    vout = result.row(f"v({design.node(end)})")

    # output at its rails
    before = vout[max(0, int((time <= fall_at).sum()) - 1)]
    for value, edge, moment in ((before, out_edges["rise"], "before the input falls"),
                                (vout[-1], out_edges["fall"], "at the end")):
        rail = vdd if edge == "rise" else 0.0
        if abs(value - rail) > bench.RAIL_TOLERANCE * vdd:
            raise StudyError(f"{name}: the output is at {value:.3f} V {moment}, not at the "
                             f"{edge} rail")
    delays = {}
    for in_edge, after in (("rise", START), ("fall", fall_at)):
        out_edge = out_edges[in_edge]
        in_pct, out_pct = thresholds.delay(in_edge, out_edge)
        try:
            delays[in_edge] = goals.delay(time, vin, vout, vdd, in_edge, out_edge, in_pct,
                                          out_pct, after=after)
        except goals.GoalError as error:
            raise StudyError(f"{name}: {in_edge} input: {error}") from None
    return delays


def run(library_path, corner_name, build="build", log=sys.stdout):
    library_path = Path(library_path)
    folder = Path(build) / "timed_path" / corner_name
    netlist = design.map_design(library_path, folder)
    functions = design.functions_of(library_path)
    timed = design.paths(inputs=netlist.inputs)
    routes = {path.name: design.stages(netlist, functions, path) for path in timed}

    # cell kinds on the paths
    covered = {instance.cell for route in routes.values() for instance, *_ in route}
    missed = sorted(set(netlist.cells) - covered)
    if missed:
        raise StudyError(f"{corner_name}: no timed path passes through {', '.join(missed)}")

    # OpenSTA arrivals
    variables = {"library": library_path.resolve(), "netlist": netlist.verilog.resolve(),
                 "top": design.TOP, "input_transition": INPUT_TRANSITION_NS,
                 "output_load": OUTPUT_LOAD_PF, "digits": design.DIGITS,
                 "paths": [[path.name, path.start, path.end,
                            [word for port, level in path.levels(netlist.inputs).items()
                             for word in (port, int(level))]] for path in timed]}
    text = design.run_sta("timed_paths.tcl", variables, folder, "timed_paths",
                          "timed paths done")
    sections = design.split_reports(text, "timed path ", "timed paths done")
    reports = {}
    for path in timed:
        for edge in ("rise", "fall"):
            key = f"{path.name} {edge}"
            if key not in sections:
                raise StudyError(f"{corner_name}: OpenSTA gave no report of path {key}")
            report = design.parse_report(sections[key], f"{corner_name} path {key}")
            if (report.start, report.end) != (path.start, path.end):
                raise StudyError(f"{corner_name} path {key}: OpenSTA timed {report.start} to "
                                 f"{report.end}")
            pins = [point.pin for point in report.points if "/" in point.pin]
            expected = [f"{instance.name}/{pin}" for instance, input_pin, output, _ in
                        routes[path.name] for pin in (input_pin, output)]
            if pins != expected:
                raise StudyError(f"{corner_name} path {key}: OpenSTA went through "
                                 f"{' '.join(pins)}, not {' '.join(expected)}")
            reports[key] = report

    # hand sum of one path
    tree = read_library(library_path)
    hand = {}
    for edge in ("rise", "fall"):
        report = reports[f"{HAND_PATH} {edge}"]
        value = hand_sum(report, routes[HAND_PATH], tree, library_path)
        hand[edge] = value
        if abs(value - report.arrival) > HAND_BOUND * report.arrival:
            raise StudyError(f"{corner_name} path {HAND_PATH} {edge}: OpenSTA arrival "
                             f"{report.arrival:.6f} ns against {value:.6f} ns summed from the "
                             "written tables")

    # ngspice delays
    settings, _, _ = flow.settings_for(corner_name, build)
    models = bench.model_line(settings.models, settings.corner.section)
    jobs = []
    for path in timed:
        held = path.levels(netlist.inputs)
        deck = design.deck_text(netlist, models, settings.corner.vdd, held, path.start,
                                OUTPUT_LOAD_PF * 1e-12, kit.subcircuit)
        pair = [reports[f"{path.name} {edge}"] for edge in ("rise", "fall")]
        out_edges = {edge: report.points[-1].edge for edge, report in zip(("rise", "fall"), pair)}
        step, rest = timing_of(pair, settings.thresholds)
        jobs.append((_simulate, (deck, f"{design.TOP} {path.name} at {corner_name}",
                                 path.start, path.end, settings.corner.vdd,
                                 settings.thresholds, settings.corner.temp, out_edges, step,
                                 rest)))
    simulated = pool.run(jobs, Path(build) / "run", f"timed paths at {corner_name}",
                         sys.stderr)

    # arrivals against delays
    results = []
    for path, delays in zip(timed, simulated):
        cells = [instance.cell for instance, *_ in routes[path.name]]
        for edge in ("rise", "fall"):
            row = judge(corner_name, path.name, edge, reports[f"{path.name} {edge}"].arrival,
                        delays[edge] * 1e9)
            row["cells"] = cells
            results.append(row)
            print(f"timed_path {corner_name} {path.name} {edge} ({' '.join(cells)}): OpenSTA "
                  f"{row['sta_ns'] * 1e3:.2f} ps, ngspice {row['ngspice_ns'] * 1e3:.2f} ps "
                  f"({row['error'] * 100:+.2f}%, bound {BOUND * 100:.0f}%) "
                  f"{'pass' if row['pass'] else 'MISS'}", file=log)
    for edge in ("rise", "fall"):
        print(f"timed_path {corner_name} {HAND_PATH} {edge}: OpenSTA arrival "
              f"{reports[f'{HAND_PATH} {edge}'].arrival * 1e3:.3f} ps, written tables summed "
              f"by hand {hand[edge] * 1e3:.3f} ps", file=log)
    return results


@study("timed_path")
def main(library="lib", build="build", corners=None):
    results = per_corner(run, library, build, corners)
    largest = worst(results)
    print(f"timed_path: {len(results)} path edges, worst {largest['error'] * 100:+.2f}% "
          f"({largest['corner']} {largest['path']} {largest['edge']}); wires are not modelled "
          "on either side", file=sys.stdout)
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "timed_path.json").write_text(json.dumps(
        {"bound": BOUND, "input_transition_ns": INPUT_TRANSITION_NS,
         "output_load_pf": OUTPUT_LOAD_PF, "wires": "not modelled", "paths": results},
        indent=1))
    return results
