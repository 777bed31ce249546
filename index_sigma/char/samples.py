import hashlib
import json
import math
import os
import time
from dataclasses import dataclass, replace
from pathlib import Path

from ..spice import pool
from ..spice import stamp as spice_stamp
from ..spice.engine import SimulationError
from . import kit, models, nldm
from .bench import (EDGES, INPUT_DELAY, RAIL_TOLERANCE, REST_MARGIN, RETRIES, CellSpec, Corner,
                    Bench, cell_netlist, output_edge)

SECTION = "tt_mm"
SEED_BASE = 1000

# each input edge of a sample gets its own transient from the DC state of the input vector
# before it. it stops 0.6 of the output's swing after 1.1 times the nominal delay, where an RC
# edge is past its far slew threshold with a margin for the spread of the devices. one that
# has not passed it runs twice as long again.
STOP_DELAY = 1.1
STOP_SWINGS = 0.6

# the former transient of both edges, kept for cost comparisons. it rests for 1.1 times the
# nominal point's slowest delay and 4 of its slower swings, because an RC edge is within 1% of
# its rail 2.8 swings after it crosses 50%, and it follows the second edge until 2 of its swings
# past the slowest delay. edge_long is the edge transient run as long as that rest, which the
# sample step study takes as its reference.
SAMPLE_REST = 1.1
SETTLE_EDGES = 4
TAIL_EDGES = 2

TRANSIENTS = ("edge", "edge_long", "former")

# sample store folder, when not under the build folder
STORE_VARIABLE = "INDEX_SIGMA_SAMPLES"


class SampleError(nldm.CharacterisationError):
    pass


def seed(sample):
    return SEED_BASE + sample


def store_folder(build, store=None):
    """Sample store: the given folder, else $INDEX_SIGMA_SAMPLES, else build/lvf/samples."""
    chosen = store or os.environ.get(STORE_VARIABLE) or Path(build) / "lvf" / "samples"
    return Path(chosen).resolve()


@dataclass(frozen=True)
class Settle:
    """How a sample transient of one point is sized from its nominal values (s)."""

    step: float
    stops: tuple
    rest: float
    tail: float

    def stop(self, in_edge):
        return self.stops[EDGES.index(in_edge)]


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    arc: str
    slew: float
    load: float

    @property
    def key(self):
        return f"{self.corner}|{self.arc}|{self.slew!r}|{self.load!r}"


# mismatch deck

def model_file(entry, folder):
    """The cell's own cut-down mismatch section, so that its deck text does not depend on
    which other cells a run holds."""
    text, _ = cell_netlist(entry)
    return models.write_cut_down(SECTION, sorted(kit.devices_of(text)),
                                 Path(folder) / "lvf" / entry["name"])


class SampleBench(Bench):
    """A cell deck on the mismatch section whose devices are drawn again for each sample.

    The temperature is set per run, so that one draw serves every corner.
    """

    energies = False

    def draw(self, number):
        self.load()
        self.engine.output([f"setseed {seed(number)}", "mc_source"], {"sample": number})

    def _where(self, point):
        self.corner = replace(self.corner, temp=point.temp)
        return {"arc": point.arc, "slew": point.slew, "load": point.load, "temp": point.temp}

    def sample_arc(self, arc, point, settle, transient="edge", step_share=1):
        """Delays and transitions of one arc point on the drawn devices, sized by the nominal
        point's settle, with the step divided by step_share."""
        if transient == "former":
            return self.former_arc(arc, point, settle, step_share)
        if transient not in TRANSIENTS:
            raise SampleError(f"a sample transient is one of {', '.join(TRANSIENTS)}, not "
                              f"{transient!r}")
        where = self._where(point)
        values = {}
        for in_edge in EDGES:
            window = settle.rest if transient == "edge_long" else settle.stop(in_edge)
            for _ in range(RETRIES):
                found = self._edge_run(arc, point, in_edge, window, settle.step / step_share,
                                       where)
                if found is not None:
                    values.update(found)
                    break
                window *= 2
            else:
                raise SimulationError(f"a sample's output never passed its far slew threshold "
                                      f"after the input {in_edge}", self.name, where)
        return values

    def _edge_run(self, arc, point, in_edge, window, step, where):
        """Delay and transition of one input edge from the DC state of the vector before it,
        or None where the output has not passed its far slew threshold after window from
        the input's delay threshold."""
        vdd = self.corner.vdd
        ramp = self.thresholds.full_swing(point.slew, in_edge)
        out_edge = output_edge(arc, in_edge)
        in_pct, _ = self.thresholds.delay(in_edge, out_edge)
        shown = in_pct if in_edge == "rise" else 100.0 - in_pct
        stop = INPUT_DELAY + shown / 100.0 * ramp + window
        time, vin, vout = self.edge_transient(arc, in_edge, point.slew, point.load, stop, step,
                                              where)

        # far slew threshold passed
        lower, upper = self.thresholds.slew(out_edge)
        if (vout[-1] <= upper / 100.0 * vdd) if out_edge == "rise" else \
                (vout[-1] >= lower / 100.0 * vdd):
            return None
        return self.edge_figures(where, time, vin, vout, in_edge, out_edge)

    def former_arc(self, arc, point, settle, step_share=1):
        """Delays and transitions of one arc point from the former transient of both input
        edges, whose rests and end come from the nominal point."""
        where = self._where(point)
        rest, tail = settle.rest, settle.tail
        for _ in range(RETRIES):
            values = self._former_run(arc, point, rest, tail, settle.step / step_share, where)
            if values is not None:
                return values
            rest *= 2
            tail *= 2
        raise SimulationError("a sample's output never settled", self.name, where)

    def _former_run(self, arc, point, rest, tail, step, where):
        """Figures of one transient of both input edges, or None where the first output edge
        has not settled at its rail before the second input edge, or the second has not
        passed its far slew threshold at the end.

        Unlike the nominal run, the input holds only for rest after each ramp and the run
        ends tail after the second ramp.
        """
        vdd = self.corner.vdd
        rise, fall = self._input_ramps(point.slew)
        second = INPUT_DELAY + rise + rest
        stop = second + fall + tail
        time, vin, vout = self._transient(
            arc, (0.0, vdd, INPUT_DELAY, rise, fall, rest, 2 * stop), point.load, step, stop,
            where)

        # first edge settled, second past its far threshold
        positive = arc.sense == "positive_unate"
        first_out, second_out = ("rise", "fall") if positive else ("fall", "rise")
        index = max(0, int((time <= second).sum()) - 1)
        if abs(vout[index] - (vdd if positive else 0.0)) >= RAIL_TOLERANCE * vdd:
            return None
        lower, upper = self.thresholds.slew(second_out)
        if (vout[-1] >= lower / 100.0 * vdd) if second_out == "fall" else \
                (vout[-1] <= upper / 100.0 * vdd):
            return None

        # delays and transitions
        values = self.edge_figures(where, time, vin, vout, "rise", first_out, after=0.0)
        values.update(self.edge_figures(where, time, vin, vout, "fall", second_out,
                                        after=second))
        return values


_sample_benches = {}
_stamps = {}

# the code as imported, because a file edited while a run goes on must not void its samples
_CODE = hashlib.sha256(Path(__file__).read_bytes() +
                       Path(__file__).with_name("bench.py").read_bytes()).hexdigest()


def sample_bench(entry, model_path, thresholds, vdd):
    key = (entry["name"], str(model_path), thresholds, vdd)
    if key not in _sample_benches:
        corner = Corner(SECTION, SECTION, vdd, 27.0)
        _sample_benches[key] = SampleBench(pool.engine(), CellSpec.from_entry(entry), corner,
                                           model_path, thresholds)
    return _sample_benches[key]


def stamp(bench, transient):
    """Stamp of what a stored sample depends on: the deck with its model files by hash, the
    bench and sample code as imported, the transient and the ngspice version."""
    return spice_stamp.stamp(bench.text, _CODE, transient, bench.engine.version)


def store_path(folder, cell, number):
    return Path(folder) / cell / f"{seed(number)}.json"


def read_store(path, expected):
    """Stored values of one sample by point key; empty when the file is absent or stale."""
    if not path.is_file():
        return {}
    try:
        data = json.loads(path.read_text())
        values = data["points"]
        current = data["stamp"] == expected
    except (ValueError, KeyError, TypeError) as error:
        raise SampleError(f"{path} can't be read ({error}); remove it to simulate it again") from None
    return values if current else {}


def check_values(values, where):
    for name in nldm.TABLES:
        value = values.get(name) if isinstance(values, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SampleError(f"{where}: {name} of a sample is {value!r}")
    return values


def job_sample(entry, model_path, thresholds, vdd, number, tasks, folder, transient="edge"):
    """Values of one sample at each (point, settle) task, with the CPU seconds, transients
    and time points spent.

    The sample's devices are drawn once for every point it lacks in its store.
    """
    started = time.process_time()
    bench = sample_bench(entry, model_path, thresholds, vdd)
    bench.time_points = bench.transients = 0
    arcs = {arc.label: arc for arc in bench.cell.arcs}
    path = store_path(folder, entry["name"], number)
    if (bench.name, transient) not in _stamps:
        _stamps[(bench.name, transient)] = stamp(bench, transient)
    expected = _stamps[(bench.name, transient)]
    stored = read_store(path, expected)
    missing = [(point, settle) for point, settle in tasks if point.key not in stored]
    if missing:
        bench.draw(number)
        for point, settle in missing:
            stored[point.key] = bench.sample_arc(arcs[point.arc], point, settle, transient)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps({"stamp": expected, "seed": seed(number),
                                         "points": stored}))
        os.replace(temporary, path)
    values = [check_values(stored[point.key], f"{path} {point.key}") for point, _ in tasks]
    return values, {"cpu_seconds": time.process_time() - started,
                    "transients": bench.transients, "time_points": bench.time_points}


def job_section_check(entry, settings, model_path, whole_library):
    """One arc point on one mismatch draw, with the cell's cut-down section and with the
    whole library's section."""
    cell = CellSpec.from_entry(entry)
    arc = cell.arcs[0]
    slew = nldm.geometric(*settings.slew_range, settings.points)[1]
    result = {"arc": arc.label, "sample": 0}
    for name, models_path in (("whole", whole_library), ("cut", model_path)):
        # a deck name of its own, so that no cached sample bench takes this deck for its own
        corner = Corner(f"{SECTION} {name} check", SECTION, settings.corner.vdd,
                        settings.corner.temp)
        bench = SampleBench(pool.engine(), cell, corner, models_path, settings.thresholds)
        started = time.monotonic()
        bench.draw(0)
        result[name] = bench.measure_arc(arc, slew, 10e-15, {"check": f"{name} {SECTION}"})
        result[f"{name}_seconds"] = time.monotonic() - started
    return result


def settle_of(deck, arc, values):
    """Step, per-edge stop windows and former rests of the samples of one arc point, from
    its nominal values on deck."""
    thresholds = deck.thresholds
    stops = []
    for in_edge in EDGES:
        out_edge = output_edge(arc, in_edge)
        swing = thresholds.full_swing(values[f"{out_edge}_transition"], out_edge)
        stops.append(STOP_DELAY * max(values[f"cell_{out_edge}"], 0.0) + STOP_SWINGS * swing)
    slowest = max(values["cell_rise"], values["cell_fall"], 0.0)
    rest, tail = (SAMPLE_REST * (slowest + deck._output_swings(values, edges)[1]) + REST_MARGIN
                  for edges in (SETTLE_EDGES, TAIL_EDGES))
    return Settle(values["steps"], tuple(stops), rest, tail)


def job_nominal(entry, settings, points):
    """Nominal values of each point with the settle of its samples."""
    deck = nldm.bench(entry, settings)
    arcs = {arc.label: arc for arc in deck.cell.arcs}
    result = []
    for point in points:
        arc = arcs[point.arc]
        values = deck.arc_point(arc, point.slew, point.load)
        result.append((values, settle_of(deck, arc, values)))
    return result
