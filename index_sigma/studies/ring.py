import json
import math
import re
import sys
import time
import tomllib
from pathlib import Path

from ..char.flow import library_file
from ..ring import RINGS, STAGES, predict
from ..ring.predict import read
from ..ring.report import wire_text
from ..spice import pool
from . import StudyError, ring_reference, study

BOUND = 0.10
CORNERS = ("tt_n40C_1v80", "tt_027C_1v80", "tt_125C_1v80")

# the inv_8 ring at 27 C with wire (pF): the same at every stage, then 20 fF more at stage 0
WIRE_RING = "inv_8"
WIRE_CORNER = "tt_027C_1v80"
WIRES = ([0.005] * STAGES, [0.025] + [0.005] * (STAGES - 1))

# the references cost about 460 CPU s, mux2_4's three most of it, so make lib commits them and
# CI runs the shortest one, the tied ring at 27 C, again, which must give its committed period.
COMMITTED = "ring_reference.toml"
RERUN = (("nand3_1_tied", "tt_027C_1v80"),)
RERUN_TOLERANCE = 1e-6

# a reference's stamp holds its deck with the model files by hash, its transient, the model
# section, the reference code and ngspice's version. every run that reads the committed file
# makes the stamps again, because the rerun covers one reference only.
STAMP = re.compile(r"[0-9a-f]{64}")


def judge(ring, corner, wires, predicted, simulated, bound=BOUND):
    """A predicted period (s) against its reference, within bound of the reference."""
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"ring {ring} at {corner}: no {name} period ({value!r})")
    error = (predicted - simulated) / simulated
    return {"ring": ring, "corner": corner, "wires_pf": list(wires), "predicted_s": predicted,
            "simulated_s": simulated, "error": error, "bound": bound,
            "pass": abs(error) <= bound}


def worst(rows):
    """The row with the largest error magnitude, the first of equal ones."""
    if not rows:
        raise StudyError("no ring to judge")
    return max(enumerate(rows), key=lambda pair: (abs(pair[1]["error"]), -pair[0]))[1]


def cases(rings, corners):
    """(ring name, wires, corners) of each reference run asked for."""
    runs = [(name, [0.0] * STAGES, corners) for name in rings]
    if WIRE_RING in rings and WIRE_CORNER in corners:
        runs += [(WIRE_RING, wires, [WIRE_CORNER]) for wires in WIRES]
    return runs


def chosen(cells, corners):
    unknown = sorted(set(corners or []) - set(CORNERS))
    if unknown:
        raise StudyError(f"the ring study runs at {', '.join(CORNERS)}, not {', '.join(unknown)}")
    rings = [name for name, ring in RINGS.items() if not cells or ring.cell in cells]
    known = {ring.cell for ring in RINGS.values()}
    strangers = sorted(set(cells or []) - known)
    if strangers:
        raise StudyError(f"no ring is made of {', '.join(strangers)}; the rings are made of "
                         f"{', '.join(sorted(known))}")
    return rings, [corner for corner in CORNERS if not corners or corner in corners]


def line(row):
    verdict = "pass" if row["pass"] else "MISS"
    return (f"ring {row['ring']} {row['corner']} ({wire_text(row['wires_pf'])}): predicted "
            f"{row['predicted_s'] * 1e12:.2f} ps, ngspice {row['simulated_s'] * 1e12:.2f} ps "
            f"({row['error'] * 100:+.2f}%, bound {row['bound'] * 100:.0f}%) {verdict}")


def key_of(name, corner, wires):
    return (name, corner, tuple(round(wire, 9) for wire in wires))


def simulate(runs, build, log=sys.stderr):
    """References of the runs asked for in one pool run, the longest windows first, by
    key_of."""
    jobs, keys = [], []
    for name, wires, corners in sorted(runs,
                                       key=lambda run: -ring_reference.window(RINGS[run[0]]).stop):
        jobs += ring_reference.jobs(RINGS[name], corners, build, [wire * 1e-12 for wire in wires])
        keys += [key_of(name, corner, wires) for corner in corners]
    answers = pool.run(jobs, Path(build) / "run", "ring references", log)
    return dict(zip(keys, answers))


def where_of(key):
    name, corner, wires = key
    return f"ring {name} {corner} ({wire_text(wires)})"


def write_committed(path, references, command):
    lines = [f"# written by {command}",
             "# periods of the ring references, each with the window it ran in and the stamp of "
             "its deck, models, code and ngspice"]
    for key, figures in sorted(references.items()):
        name, corner, wires = key
        span = ring_reference.window(RINGS[name])
        stamp = figures.get("stamp")
        if not isinstance(stamp, str) or not STAMP.fullmatch(stamp):
            raise StudyError(f"{where_of(key)} has no stamp to write ({stamp!r})")
        lines += ["", "[[reference]]", f'ring = "{name}"', f'corner = "{corner}"',
                  f"wires_pf = {json.dumps(list(wires))}", f"stop_s = {span.stop!r}",
                  f"step_s = {span.step!r}", f"period_s = {figures['period']!r}",
                  f"frequency_hz = {figures['frequency']!r}",
                  f"crossings = {figures['crossings']}", f"spread = {figures['spread']!r}",
                  f'stamp = "{stamp}"']
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_committed(path):
    """The committed references by key_of, each checked against the window this code runs."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no committed ring references at {path}; make lib writes them")
    try:
        entries = tomllib.loads(path.read_text()).get("reference")
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} can't be read: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise StudyError(f"{path} holds no [[reference]]")
    references = {}
    for number, entry in enumerate(entries):
        where = f"{path} reference {number}"
        try:
            name, corner, wires = entry["ring"], entry["corner"], entry["wires_pf"]
            span = ring_reference.window(RINGS[name])
            if (entry["stop_s"], entry["step_s"]) != (span.stop, span.step):
                raise StudyError(f"{where} ran in another window than this study runs; make "
                                 "lib writes it again")
            figures = {"period": float(entry["period_s"]),
                       "frequency": float(entry["frequency_hz"]),
                       "crossings": int(entry["crossings"]), "spread": float(entry["spread"]),
                       "stamp": entry.get("stamp")}
            key = key_of(name, corner, wires)
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"{where} is incomplete or garbled ({error!r})") from None

        # a missing stamp is judged with the others, so that it is named by its ring
        stamp = figures["stamp"]
        if stamp is not None and (not isinstance(stamp, str) or not STAMP.fullmatch(stamp)):
            raise StudyError(f"{where} has a garbled stamp ({stamp!r}); make lib writes it "
                             "again")
        if key in references:
            raise StudyError(f"{where}: {where_of(key)} is committed twice")
        references[key] = figures
    return references


def stamps_of(runs, build, log=sys.stderr):
    """The current stamp of every reference of the runs, by key_of, the same in a clone
    elsewhere. Workers make them, because an engine moves its process into its run folder."""
    build = Path(build).resolve()
    runs = list(runs)
    answers = pool.run([(ring_reference.job_stamps,
                         (RINGS[name], corners, build, [wire * 1e-12 for wire in wires]))
                        for name, wires, corners in runs], build / "run",
                       "ring reference stamps", log)
    return {key_of(name, corner, wires): stamp
            for (name, wires, corners), found in zip(runs, answers)
            for corner, stamp in zip(corners, found)}


def stamp_problems(references, current, known):
    """One line for each reference of current whose committed stamp is missing or differs,
    and for each committed reference outside known, which has no current stamp."""
    problems = []
    for key, stamp in sorted(current.items()):
        if key not in references:
            problems.append(f"{where_of(key)}: not committed")
        elif references[key].get("stamp") is None:
            problems.append(f"{where_of(key)}: no stamp committed")
        elif references[key]["stamp"] != stamp:
            problems.append(f"{where_of(key)}: committed stamp {references[key]['stamp'][:12]} "
                            f"differs from the current {stamp[:12]}")
    for key in sorted(set(references) - set(known)):
        problems.append(f"{where_of(key)}: no current reference to stamp")
    return problems


def check_stamps(references, runs, build, path, log=sys.stdout):
    """Raise unless every reference of the runs is committed with its current stamp and every
    committed reference is one that the whole study runs."""
    started = time.monotonic()
    current = stamps_of(runs, build)
    known = {key_of(name, corner, wires)
             for name, wires, corners in cases(list(RINGS), list(CORNERS)) for corner in corners}
    problems = stamp_problems(references, current, known)
    if problems:
        raise StudyError(f"{path} is stale; make lib writes it again:\n  " +
                         "\n  ".join(problems))
    print(f"ring: {len(current)} reference stamps as committed "
          f"({time.monotonic() - started:.1f} s)", file=log)
    return current


def rerun_rows(references, rerun, tolerance=RERUN_TOLERANCE):
    """One row per rerun reference against its committed period."""
    rows = []
    for key, figures in rerun.items():
        old = references[key]["period"]
        change = (figures["period"] - old) / old
        rows.append({"check": "rerun", "ring": key[0], "corner": key[1],
                     "committed_s": old, "rerun_s": figures["period"], "error": change,
                     "bound": tolerance, "pass": abs(change) <= tolerance})
    return rows


@study("ring")
def main(library="lib", build="build", corners=None, cells=None, summary=None, log=sys.stdout):
    whole = not cells and not corners
    rings, corners = chosen(cells, corners)
    runs = cases(rings, corners)

    # every reference, or the committed ones held to their stamps with the cheap ones run again
    rows = []
    if summary:
        stamps = stamps_of(runs, build)
        references = simulate(runs, build)
        for key, figures in references.items():
            figures["stamp"] = stamps[key]
        write_committed(summary, references, f"python -m index_sigma study ring --lib {library} "
                                             f"--summary {summary}")
    else:
        committed = Path(library) / COMMITTED
        references = read_committed(committed)
        missing = [key for name, wires, run_corners in runs for corner in run_corners
                   if (key := key_of(name, corner, wires)) not in references]
        if missing:
            raise StudyError(f"{committed} has no reference of {missing[0][0]} at "
                             f"{missing[0][1]}; make lib writes it")
        check_stamps(references, runs, build, committed, log)

        # a run cut by cell or corner, as the planted fault's, judges the committed figures only
        again = [(name, wires, [corner]) for name, wires, run_corners in runs
                 for corner in run_corners if whole and (name, corner) in RERUN
                 and not any(wires)]
        if again:
            rows = rerun_rows(references, simulate(again, build))
        for row in rows:
            print(f"ring {row['ring']} {row['corner']}: reference run again "
                  f"{row['rerun_s'] * 1e12:.4f} ps against {row['committed_s'] * 1e12:.4f} ps "
                  f"committed ({row['error']:.2g}, bound {RERUN_TOLERANCE:g}) "
                  f"{'pass' if row['pass'] else 'MISS'}", file=log)
            if not row["pass"]:
                print(f"ring MISS: {row['ring']} {row['corner']} reference run again", file=log)

    # predicted against simulated, each library parsed once
    judged = []
    trees = {corner: read(library_file(library, corner)) for corner in corners}
    for name, wires, run_corners in runs:
        for corner in run_corners:
            prediction = predict(library_file(library, corner), RINGS[name], wires,
                                 tree=trees[corner])
            reference = references[key_of(name, corner, wires)]
            row = judge(name, corner, wires, prediction.period * 1e-9, reference["period"])
            row["reference"] = reference
            judged.append(row)
            print(line(row), file=log)
            if not row["pass"]:
                print(f"ring MISS: {name} {corner} {wire_text(wires)}", file=log)

    # report
    largest = worst(judged)
    rows += judged
    print(f"ring: {len(judged)} periods, worst {largest['error'] * 100:+.2f}% "
          f"({largest['ring']} {largest['corner']}, {wire_text(largest['wires_pf'])}), "
          f"{sum(not row['pass'] for row in rows)} misses", file=log)
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "ring.json").write_text(json.dumps({"bound": BOUND, "rings": rows}, indent=1))
    return rows
