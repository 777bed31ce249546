import math
import sys
from pathlib import Path

from ..spice import pool, runs
from . import StudyError, study

DECK = Path(__file__).resolve().parents[2] / "decks" / "resistor.sp"

# step values with 1 V / R by hand
CASES = (("1k", 1e-3), ("10M", 100e-9))
BOUND_PCT = 1.0


def judge(text, measured, expected, bound_pct=BOUND_PCT):
    if not (isinstance(measured, float) and math.isfinite(measured)):
        raise StudyError(f"rload = {text} has no measured current ({measured!r})")
    error_pct = 100.0 * (measured - expected) / expected
    return {"rload": text, "current": measured, "expected": expected, "error_pct": error_pct,
            "pass": abs(error_pct) <= bound_pct}


def _measure(deck, values):
    result = runs.op(deck, step={"param": "rload", "method": "list", "values": values})
    # a source's branch current flows into its positive node.
    return [-float(current) for current in result.array("i(vsupply)")[:, 0]]


@study("stepped_resistor")
def main(library=None, build="build", corners=None):
    if corners:
        raise StudyError("the stepped_resistor study takes no corner")
    return run(build)


def run(build="build", deck=DECK, log=sys.stdout):
    if not Path(deck).is_file():
        raise StudyError(f"no deck at {deck}")
    values = [text for text, _ in CASES]
    [currents] = pool.run([(_measure, (str(deck), values))], Path(build) / "run",
                          "stepped_resistor study", sys.stderr)
    if len(currents) != len(CASES):
        raise StudyError(f"{len(CASES)} steps gave {len(currents)} currents")
    results = [judge(text, current, expected)
               for (text, expected), current in zip(CASES, currents)]
    for row in results:
        verdict = "pass" if row["pass"] else "MISS"
        print(f"stepped_resistor rload = {row['rload']}: {row['current']:.6g} A against "
              f"{row['expected']:.6g} A by hand ({row['error_pct']:+.3f}%, bound "
              f"{BOUND_PCT:g}%) {verdict}", file=log)
        if not row["pass"]:
            print(f"stepped_resistor: rload = {row['rload']} misses its hand value", file=log)
    return results
