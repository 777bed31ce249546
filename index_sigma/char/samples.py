import hashlib
import json
import math
import os
import time
from dataclasses import dataclass, replace
from pathlib import Path

from ..spice import goals, pool
from ..spice.engine import SimulationError
from ..spice.notation import spice
from . import kit, models, nldm
from .bench import (INPUT_DELAY, RAIL_TOLERANCE, REST_MARGIN, RETRIES, Bench, CellSpec, Corner,
                    cell_netlist, node)

SECTION = "tt_mm"
SEED_BASE = 1000

# a sample rests for 1.1 times the nominal point's slowest delay and 4 of its slower swings,
# because an RC edge is within 1% of its rail 2.8 swings after it crosses 50% and the devices
# of a sample differ a little. one that has still not settled rests twice as long again.
SAMPLE_REST = 1.1
SETTLE_EDGES = 4

# the second output edge is followed only until 2 of its swings past the slowest delay,
# because nothing after its far slew threshold is measured.
TAIL_EDGES = 2


class SampleError(nldm.CharacterisationError):
    pass


def seed(sample):
    return SEED_BASE + sample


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

    def draw(self, number):
        self.load()
        self.engine.output([f"setseed {seed(number)}", "mc_source"], {"sample": number})

    def _energies(self, time, load, windows, point):
        # the section check's runs carry no energy
        return {}

    def sample_arc(self, arc, point, settle):
        """Delays and transitions of one arc point on the drawn devices, from one transient
        whose rests and step come from the nominal point."""
        rest, tail, step = settle
        self.corner = replace(self.corner, temp=point.temp)
        where = {"arc": point.arc, "slew": point.slew, "load": point.load, "temp": point.temp}
        for _ in range(RETRIES):
            values = self._sample_run(arc, point, rest, tail, step, where)
            if values is not None:
                return values
            rest *= 2
            tail *= 2
        raise SimulationError("a sample's output never settled", self.name, where)

    def _sample_run(self, arc, point, rest, tail, step, where):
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
        commands = self._common(list(arc.side))
        commands.append(f"alter @v{node(arc.input)}[pulse] = [ 0 {spice(vdd)} "
                        f"{spice(INPUT_DELAY)} {spice(rise)} {spice(fall)} {spice(rest)} "
                        f"{spice(2 * stop)} ]")
        commands += [f"alter c{node(pin)} = {spice(point.load)}" for pin in self.cell.outputs]
        commands.append(f"tran {spice(step)} {spice(stop)} 0 {spice(step)}")
        self._run(commands, where)
        time = self.engine.vector("time", where)
        vin = self.engine.vector(node(arc.input), where)
        vout = self.engine.vector(node(arc.output), where)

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
        values = {}
        for in_edge, out_edge, start in (("rise", first_out, 0.0), ("fall", second_out, second)):
            in_pct, out_pct = self.thresholds.delay(in_edge, out_edge)
            values[f"cell_{out_edge}"] = self._goal(where, goals.delay, time, vin, vout, vdd,
                                                    in_edge, out_edge, in_pct, out_pct,
                                                    after=start)
            lower, upper = self.thresholds.slew(out_edge)
            values[f"{out_edge}_transition"] = self._goal(
                where, goals.transition, time, vout, vdd, out_edge, lower, upper,
                self.thresholds.slew_derate, after=start)
        for name, value in values.items():
            if not math.isfinite(value):
                raise SimulationError(f"{name} is not finite", self.name, where)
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


def stamp(bench):
    """Hash of what a stored sample depends on: the deck text, the model files, the bench and
    sample code, and the ngspice version."""
    digest = hashlib.sha256()
    digest.update(bench.text.encode())
    for path in bench.includes:
        digest.update(Path(path).read_bytes())
    digest.update(_CODE.encode())
    digest.update(bench.engine.version.encode())
    return digest.hexdigest()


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


def job_sample(entry, model_path, thresholds, vdd, number, tasks, folder):
    """Values of one sample at each (point, settle) task, and the CPU seconds spent.

    The sample's devices are drawn once for every point it lacks in its store.
    """
    started = time.process_time()
    bench = sample_bench(entry, model_path, thresholds, vdd)
    arcs = {arc.label: arc for arc in bench.cell.arcs}
    path = store_path(folder, entry["name"], number)
    if bench.name not in _stamps:
        _stamps[bench.name] = stamp(bench)
    expected = _stamps[bench.name]
    stored = read_store(path, expected)
    missing = [(point, settle) for point, settle in tasks if point.key not in stored]
    if missing:
        bench.draw(number)
        for point, settle in missing:
            stored[point.key] = bench.sample_arc(arcs[point.arc], point, settle)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps({"stamp": expected, "seed": seed(number),
                                         "points": stored}))
        os.replace(temporary, path)
    values = [check_values(stored[point.key], f"{path} {point.key}") for point, _ in tasks]
    return values, time.process_time() - started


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


def job_nominal(entry, settings, points):
    """Nominal values of each point with the rest, tail and step that its samples take."""
    deck = nldm.bench(entry, settings)
    arcs = {arc.label: arc for arc in deck.cell.arcs}
    result = []
    for point in points:
        values = deck.arc_point(arcs[point.arc], point.slew, point.load)
        slowest = max(values["cell_rise"], values["cell_fall"], 0.0)
        rest, tail = (SAMPLE_REST * (slowest + deck._output_swings(values, edges)[1]) + REST_MARGIN
                      for edges in (SETTLE_EDGES, TAIL_EDGES))
        result.append((values, (rest, tail, values["steps"])))
    return result


