import json
import math
import sys
from pathlib import Path

from ..char.flow import library_file
from ..ring import RINGS, STAGES, predict
from ..ring.report import wire_text
from . import StudyError, ring_reference, study

BOUND = 0.10
CORNERS = ("tt_n40C_1v80", "tt_027C_1v80", "tt_125C_1v80")

# the inv_8 ring at 27 C with wire (pF): the same at every stage, then 20 fF more at stage 0
WIRE_RING = "inv_8"
WIRE_CORNER = "tt_027C_1v80"
WIRES = ([0.005] * STAGES, [0.025] + [0.005] * (STAGES - 1))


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


@study("ring")
def main(library="lib", build="build", corners=None, cells=None, log=sys.stdout):
    rings, corners = chosen(cells, corners)
    rows, references = [], []
    for name, wires, run_corners in cases(rings, corners):
        simulated = ring_reference.simulate(RINGS[name], run_corners, build,
                                            [wire * 1e-12 for wire in wires])
        for corner in run_corners:
            prediction = predict(library_file(library, corner), RINGS[name], wires)
            reference = simulated[corner]
            row = judge(name, corner, wires, prediction.period * 1e-9, reference["period"])
            row["reference"] = reference
            rows.append(row)
            print(line(row), file=log)
            if not row["pass"]:
                print(f"ring MISS: {name} {corner} {wire_text(wires)}", file=log)

    # report
    largest = worst(rows)
    print(f"ring: {len(rows)} reference runs, worst {largest['error'] * 100:+.2f}% "
          f"({largest['ring']} {largest['corner']}, {wire_text(largest['wires_pf'])}), "
          f"{sum(not row['pass'] for row in rows)} misses", file=log)
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "ring.json").write_text(json.dumps({"bound": BOUND, "rings": rows}, indent=1))
    return rows
