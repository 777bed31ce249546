import json
import math
import re
import sys
import time
from pathlib import Path
from string import Template

from ..char import flow, kit, samples
from ..char.bench import model_line
from ..liberty import reader
from ..liberty.header import header_from_tree
from ..spice import pool
from ..spice.notation import spice
from . import StudyError, ramp_pulse, study
from .sigma import early_late

DECK = Path(__file__).resolve().parents[2] / "decks" / "sigma_check.sp"
CELL = "sky130_fd_sc_hd__inv_8"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
CORNER = "tt_027C_1v80"
TABLES = ("cell_rise", "cell_fall")
KINDS = ("early", "late")
NS = 1e9
PF = 1e12

# entry (index_1, index_2) of the delay sigma tables
ENTRY = (2, 2)

# 100 samples estimate a sigma within about 15% at one standard error, so 30% is about two
SAMPLES = 100
BOUND = 0.30

# the check draws with seeds of its own, because the characteriser's 1000 + k on the same cell
# and model file can draw the very devices that the written figure came from.
SEED_BASE = 5000

# each rest of the input lasts the longer ramp, the load times 20 kOhm and 100 ps, and the
# output must then lie within 1% of its rail.
START = 50e-12
REST_OHMS = 20e3
REST_MARGIN = 100e-12
RAIL_TOLERANCE = 0.01

# 100 steps per input ramp kept both delays within 0.01 ps of a run with a step ten times
# smaller, at 122 ps and 23.8 fF.
STEPS_PER_RAMP = 100

# the run goes on for a few steps past the last rest, because meas finds no value at the
# stop time itself.
TAIL_STEPS = 10


def seed(number):
    return SEED_BASE + number


def measured(lines, names, where=None):
    """Values of the named meas results in ngspice's stdout lines ("name = value ...").

    A result that is missing, given twice or not a finite number raises StudyError.
    """
    values = {}
    for name in names:
        found = []
        for line in lines:
            match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line)
            if match:
                found.append(match.group(1))
        if len(found) != 1:
            raise StudyError(f"{where}: ngspice gave {len(found)} results of meas {name}, not 1")
        try:
            value = float(found[0])
        except ValueError:
            raise StudyError(f"{where}: meas {name} gave '{found[0]}', not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{where}: meas {name} gave {value}")
        values[name] = value
    return values


class Check:
    """The sigma check deck of one entry, with its transient and its meas commands."""

    def __init__(self, slew, load, thresholds, corner, models):
        self.vdd = corner.vdd
        netlist, ports = kit.subcircuit(CELL)
        if ports != PORTS:
            raise StudyError(f"{CELL} has ports {ports}; the sigma check deck places {PORTS}")

        # input pulse and transient
        ramps = tuple(thresholds.full_swing(slew, edge) for edge in ("rise", "fall"))
        rest = max(ramps) + REST_OHMS * load + REST_MARGIN
        waveform, self.fall_at, self.end = ramp_pulse(self.vdd, START, ramps, rest)
        self.step = min(ramps) / STEPS_PER_RAMP
        self.stop = self.end + TAIL_STEPS * self.step
        self.text = Template(DECK.read_text()).substitute(
            cell=CELL, models=model_line(models, samples.SECTION), netlist=netlist.rstrip(),
            temp=spice(corner.temp), vdd=spice(self.vdd), load=spice(load),
            input="pwl(" + " ".join(spice(value) for value in waveform[1:]) + ")")

        # delays and settled levels
        self.measures = {}
        for table, in_edge, out_edge in (("cell_fall", "rise", "fall"),
                                         ("cell_rise", "fall", "rise")):
            trigger, target = (spice(self.vdd * pct / 100)
                               for pct in thresholds.delay(in_edge, out_edge))
            self.measures[table] = (f"meas tran {table} trig v(a) val={trigger} {in_edge}=1 "
                                    f"targ v(y) val={target} {out_edge}=1")
        self.measures["low"] = f"meas tran low find v(y) at={spice(self.fall_at)}"
        self.measures["high"] = f"meas tran high find v(y) at={spice(self.end)}"

    def sample(self, engine, number):
        """Delays (s) of one sample by table."""
        point = {"cell": CELL, "sample": number, "seed": seed(number)}
        if engine.text != self.text:
            engine.load(self.text, f"{CELL} sigma check")
        engine.output([f"setseed {seed(number)}", "mc_source"], point)
        engine.run([f"tran {spice(self.step)} {spice(self.stop)} 0 {spice(self.step)}"], point)
        values = measured(engine.output(list(self.measures.values()), point), self.measures,
                          point)
        for name, rail in (("low", 0.0), ("high", self.vdd)):
            if abs(values[name] - rail) >= RAIL_TOLERANCE * self.vdd:
                raise StudyError(f"{point}: the output is at {values[name]:.4g} V at the end of "
                                 f"a rest, not within 1% of {rail:g} V")
        return {table: values[table] for table in TABLES}


def job_sample(check, number):
    """Delays of one sample and the CPU seconds that it took."""
    started = time.process_time()
    values = check.sample(pool.engine(), number)
    return values, time.process_time() - started


def simulate(slew, load, thresholds, build="build", count=SAMPLES, log=sys.stderr):
    """Delays (s) of samples 0 to count - 1 by table, and the CPU seconds of each sample."""
    entry = flow.cell_entries(names=[CELL])[0]
    models = samples.model_file(entry, Path(build).resolve() / "models")
    check = Check(slew, load, thresholds, flow.CORNERS[CORNER], models)
    answers = pool.run([(job_sample, (check, number)) for number in range(count)],
                       Path(build) / "run", f"sigma_deck: {count} samples", log)
    delays = {table: [values[table] for values, _ in answers] for table in TABLES}
    return delays, [seconds for _, seconds in answers]


def written_entry(path, entry=ENTRY):
    """Input transition (s), load (F), early and late sigma (s) of cell_rise and cell_fall at
    one entry of the written cell, and the library's thresholds."""
    tree = reader.read_library(path)
    if CELL not in reader.cell_names(tree):
        raise StudyError(f"{path} has no {CELL}")
    cell = reader.cell_tables(tree, CELL, path)
    timings = [timing for pin in cell.pins if pin.name == "Y" for timing in pin.timings
               if timing.related_pin == "A" and timing.when is None]
    if len(timings) != 1:
        raise StudyError(f"{path}: {CELL} has {len(timings)} timing groups from A to Y, not 1")
    [timing] = timings

    # one entry of four tables
    i, j = entry
    points, sigmas = set(), {}
    for table in TABLES:
        for kind in KINDS:
            values = timing.sigmas.get((table, kind))
            if values is None:
                raise StudyError(f"{path}: {CELL} has no {kind} sigma of {table}")
            if i >= len(values.index_1) or j >= len(values.index_2):
                raise StudyError(f"{path}: the {kind} sigma of {table} has no entry {i},{j}")
            points.add((values.index_1[i], values.index_2[j]))
            sigmas[(table, kind)] = values.values[i][j] / NS
    if len(points) != 1:
        raise StudyError(f"{path}: the delay sigma tables of {CELL} differ in index at "
                         f"entry {i},{j}: {sorted(points)}")
    [(slew, load)] = points
    return slew / NS, load / PF, sigmas, flow.thresholds_of(header_from_tree(tree, path))


def judge(figure, written, own, bound=BOUND):
    """A written sigma (s) against the check's own, within bound of the written value."""
    for name, value in (("written", written), ("own", own)):
        if not isinstance(value, float) or not math.isfinite(value):
            raise StudyError(f"{figure}: no {name} sigma ({value!r})")
    if written <= 0:
        raise StudyError(f"{figure}: the written sigma is {written:g} s, not positive")
    error = (own - written) / written
    return {"figure": figure, "written": written, "own": own, "error": error, "bound": bound,
            "pass": abs(error) <= bound}


def apart(rise, fall, bound=BOUND):
    """Whether rise and fall differ by more than bound of the larger, so that either one
    written in place of the other misses."""
    return abs(rise - fall) > bound * max(rise, fall)


def figures(written, own, bound=BOUND):
    """Rows of each written sigma against its own, then of the faults that the bound must
    catch on these figures.

    A fault row passes when its figure misses: each written sigma doubled, halved and taken
    from the other edge, and rise and fall written apart by more than the bound.
    """
    rows = []
    for table in TABLES:
        for kind in KINDS:
            key = (table, kind)
            rows.append({**judge(f"{table} {kind}", written[key], own[key], bound),
                         "check": "written"})

    # faults
    other = dict(zip(TABLES, reversed(TABLES)))
    for table in TABLES:
        for kind in KINDS:
            key = (table, kind)
            for check, value in (("doubled", 2 * written[key]), ("halved", written[key] / 2),
                                 ("swapped", written[(other[table], kind)])):
                row = judge(f"{table} {kind} {check}", value, own[key], bound)
                rows.append({**row, "check": check, "within": row["pass"],
                             "pass": not row["pass"]})
    for kind in KINDS:
        rise, fall = written[("cell_rise", kind)], written[("cell_fall", kind)]
        rows.append({"figure": f"cell_rise and cell_fall {kind} apart", "check": "apart",
                     "rise": rise, "fall": fall,
                     "share": abs(rise - fall) / max(rise, fall), "bound": bound,
                     "pass": apart(rise, fall, bound)})
    return rows


def line(row, where):
    verdict = "pass" if row["pass"] else "MISS"
    bound = f"{row['bound'] * 100:.0f}%"
    if row["check"] == "written":
        return (f"sigma_deck {CELL} {row['figure']} at {where}: written "
                f"{row['written'] * 1e12:.4f} ps, own deck {row['own'] * 1e12:.4f} ps "
                f"({row['error'] * 100:+.1f}%, bound {bound}) {verdict}")
    if row["check"] == "apart":
        return (f"sigma_deck {CELL} written {row['figure']}: {row['rise'] * 1e12:.4f} ps and "
                f"{row['fall'] * 1e12:.4f} ps ({row['share'] * 100:.1f}% of the larger, more "
                f"than {bound} needed) {verdict}")
    side = "inside" if row["within"] else "outside"
    return (f"sigma_deck {CELL} {row['figure']}: {row['written'] * 1e12:.4f} ps against own "
            f"deck {row['own'] * 1e12:.4f} ps ({row['error'] * 100:+.1f}%, {side} {bound}) "
            f"{verdict}")


@study("sigma_deck")
def main(library="lib", build="build", corners=None):
    if corners and corners != [CORNER]:
        raise StudyError(f"the sigma_deck study runs at {CORNER} only")
    return run(library, build)


def run(library="lib", build="build", count=SAMPLES, log=sys.stdout):
    path = flow.library_file(library, CORNER)
    if not path.is_file():
        raise StudyError(f"no library at {path}")
    slew, load, written, thresholds = written_entry(path)
    delays, seconds = simulate(slew, load, thresholds, build, count)

    # own reduction
    own = {}
    for table in TABLES:
        own.update(zip([(table, kind) for kind in KINDS], early_late(delays[table])))
    rows = figures(written, own)

    # report
    where = f"{slew * 1e12:.4g} ps, {load * 1e15:.4g} fF"
    for row in rows:
        print(line(row, where), file=log)
    cpu = math.fsum(seconds) / len(seconds)
    print(f"sigma_deck: {count} samples, seeds {seed(0)} to {seed(count - 1)}, {cpu:.3f} CPU s "
          f"a sample, {sum(not row['pass'] for row in rows)} misses of {len(rows)} figures",
          file=log)
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "sigma_deck.json").write_text(json.dumps(
        {"cell": CELL, "corner": CORNER, "entry": list(ENTRY), "slew": slew, "load": load,
         "samples": count, "seed_base": SEED_BASE, "bound": BOUND, "cpu_per_sample": cpu,
         "own": {f"{table} {kind}": value for (table, kind), value in own.items()},
         "figures": rows}, indent=1))
    return rows
