import json
import math
import sys
import tomllib
from pathlib import Path

from ..char.flow import library_file
from ..ring import RINGS, predict
from . import StudyError, ring_reference, study
from .sigma import early_late

RING = "inv_8"
CORNER = "tt_027C_1v80"
SAMPLES = 100
BOUND = 0.25

# the whole Monte Carlo costs about 4 CPU s a sample, so make lib commits its periods and CI
# runs the first samples again, each of which must give its committed period.
RERUN = 2
RERUN_TOLERANCE = 1e-6
COMMITTED = "ring_sigma.toml"


def spread_of(periods):
    """Mean, early and late sigma and the sigma with divisor n of sampled periods (s)."""
    if len(periods) < 2:
        raise StudyError(f"a ring Monte Carlo of {len(periods)} samples has no spread")
    for period in periods:
        if not isinstance(period, float) or not math.isfinite(period) or period <= 0:
            raise StudyError(f"a ring Monte Carlo sample has period {period!r}")
    early, late = early_late(periods)
    return {"mean": math.fsum(periods) / len(periods), "early": early, "late": late,
            "sigma": math.sqrt((early * early + late * late) / 2)}


def judge(predicted, sampled, bound=BOUND):
    """The predicted period sigma (s) against the Monte Carlo's, within bound of it."""
    if not isinstance(predicted, float) or not math.isfinite(predicted) or predicted <= 0:
        raise StudyError(f"ring {RING} at {CORNER}: the predicted sigma is {predicted!r}")
    if not isinstance(sampled, float) or not math.isfinite(sampled) or sampled <= 0:
        raise StudyError(f"ring {RING} at {CORNER}: the Monte Carlo sigma is {sampled!r}")
    error = (predicted - sampled) / sampled
    return {"check": "sigma", "ring": RING, "corner": CORNER, "predicted_s": predicted,
            "sampled_s": sampled, "error": error, "bound": bound, "pass": abs(error) <= bound}


def rerun_rows(committed, rerun, tolerance=RERUN_TOLERANCE):
    """One row per rerun sample against its committed period."""
    rows = []
    for number, (old, new) in enumerate(zip(committed, rerun)):
        change = (new - old) / old
        rows.append({"check": "rerun", "sample": number, "seed": ring_reference.SEED_BASE + number,
                     "committed_s": old, "rerun_s": new, "error": change, "bound": tolerance,
                     "pass": abs(change) <= tolerance})
    return rows


def header():
    window = ring_reference.monte_carlo_window(RINGS[RING])
    return {"ring": RING, "corner": CORNER, "seed_base": ring_reference.SEED_BASE,
            "stop_s": window.stop, "step_s": window.step,
            "periods": ring_reference.MONTE_CARLO_PERIODS}


def read_committed(path):
    """The committed periods (s), checked against the Monte Carlo that this code runs."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no committed ring Monte Carlo at {path}; make lib writes it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} can't be read: {error}") from None
    expected = header()
    differing = [key for key, value in expected.items() if data.get(key) != value]
    if differing:
        raise StudyError(f"{path} holds a Monte Carlo of other {', '.join(differing)} than this "
                         "study runs; make lib writes it again")
    periods = data.get("periods_s")
    if not isinstance(periods, list) or len(periods) != SAMPLES:
        raise StudyError(f"{path} holds {len(periods) if isinstance(periods, list) else 'no'} "
                         f"periods, not {SAMPLES}")
    spread_of(periods)
    return periods


def write_committed(path, periods, command):
    lines = [f"# written by {command}", "# periods of the whole ring on the mismatch section, "
             "sample k drawn with seed seed_base + k"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in header().items()]
    lines.append("periods_s = [")
    lines += [f"  {period!r}," for period in periods]
    lines.append("]")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


@study("ring_sigma")
def main(library="lib", build="build", corners=None, summary=None, log=sys.stdout):
    if corners and corners != [CORNER]:
        raise StudyError(f"the ring_sigma study runs at {CORNER} only")
    prediction = predict(library_file(library, CORNER), RINGS[RING])
    committed = Path(library) / COMMITTED

    # the whole Monte Carlo, or its first samples again
    if summary:
        periods, seconds = ring_reference.monte_carlo(RINGS[RING], CORNER, SAMPLES, build)
        rows = []
    else:
        periods = read_committed(committed)
        rerun, seconds = ring_reference.monte_carlo(RINGS[RING], CORNER, RERUN, build)
        rows = rerun_rows(periods, rerun)
        for row in rows:
            if not row["pass"]:
                print(f"ring_sigma MISS: sample {row['sample']} (seed {row['seed']}) gives "
                      f"{row['rerun_s'] * 1e12:.4f} ps against {row['committed_s'] * 1e12:.4f} ps "
                      f"committed in {committed}", file=log)
        print(f"ring_sigma {RING} {CORNER}: samples 0 to {RERUN - 1} run again, largest change "
              f"{max(abs(row['error']) for row in rows):.2g} of the committed period, "
              f"bound {RERUN_TOLERANCE:g}", file=log)

    # predicted against sampled sigma
    sampled = spread_of(periods)
    row = judge(prediction.sigma * 1e-9, sampled["sigma"])
    row.update({"samples": len(periods), "predicted_period_s": prediction.period * 1e-9,
                "sampled": sampled, "cpu_per_sample": math.fsum(seconds) / len(seconds)})
    rows.append(row)
    print(f"ring_sigma {RING} {CORNER}: predicted period {prediction.period * 1e3:.2f} ps with "
          f"sigma {row['predicted_s'] * 1e12:.3f} ps; {len(periods)} samples (seeds "
          f"{ring_reference.SEED_BASE} to {ring_reference.SEED_BASE + len(periods) - 1}) mean "
          f"{sampled['mean'] * 1e12:.2f} ps, sigma {sampled['sigma'] * 1e12:.3f} ps (early "
          f"{sampled['early'] * 1e12:.3f}, late {sampled['late'] * 1e12:.3f}); "
          f"{row['error'] * 100:+.1f}%, bound {BOUND * 100:.0f}% "
          f"{'pass' if row['pass'] else 'MISS'}", file=log)

    # report
    if summary:
        write_committed(summary, periods, f"python -m index_sigma study ring_sigma --lib "
                                          f"{library} --summary {summary}")
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "ring_sigma.json").write_text(json.dumps(rows, indent=1))
    return rows
