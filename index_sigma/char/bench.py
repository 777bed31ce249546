import functools
import hashlib
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from ..spice import cache as result_cache
from ..spice import goals
from ..spice.engine import SimulationError
from ..spice.notation import spice
from . import kit, logic

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "decks"

# 40 steps per output edge keep the interpolated crossings within about 0.1%.
STEPS_PER_EDGE = 40
SETTLE_EDGES = 5
RETRIES = 4
RAIL_TOLERANCE = 0.01

# input pulse
INPUT_DELAY = 10e-12
REST_MARGIN = 10e-12

# the scout run only sizes the measured run, so it takes 50 steps over its window and rests for
# the load times 20 kOhm, at least 50 ps. its rest grows fourfold while the output has not
# settled.
SCOUT_STEPS = 50
SCOUT_OHMS = 20e3
SCOUT_MIN_REST = 50e-12
SCOUT_GROWTH = 4

# a measured run is kept while its step is within 1.25 times the step that its own faster edge
# asks for, so that a small change from the scout's coarse edges does not repeat it.
STEP_SLACK = 1.25

# capacitance bench rest
CAPACITANCE_MIN_REST = 200e-12
CAPACITANCE_REST_RAMPS = 10

# the transients run at ngspice's default gmin. every run sets its own gmin, because the option
# stays set between runs.
GMIN = 1e-12
LEAKAGE_GMIN = 1e-15

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Thresholds:
    input_rise: float = 50.0
    input_fall: float = 50.0
    output_rise: float = 50.0
    output_fall: float = 50.0
    slew_lower_rise: float = 20.0
    slew_upper_rise: float = 80.0
    slew_lower_fall: float = 20.0
    slew_upper_fall: float = 80.0
    slew_derate: float = 1.0

    def as_dict(self):
        return dict(self.__dict__)

    def slew(self, edge):
        """Lower and upper slew threshold (%) of a rise or fall edge."""
        if edge == "rise":
            return self.slew_lower_rise, self.slew_upper_rise
        if edge == "fall":
            return self.slew_lower_fall, self.slew_upper_fall
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    def delay(self, in_edge, out_edge):
        """Input and output delay threshold (%) of an input edge and an output edge."""
        for edge in (in_edge, out_edge):
            if edge not in EDGES:
                raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
        return (self.input_rise if in_edge == "rise" else self.input_fall,
                self.output_rise if out_edge == "rise" else self.output_fall)

    def full_swing(self, slew, edge):
        """Full-swing time (s) of a straight edge whose Liberty transition is slew (s).

        The table value times the derate is the time between the edge's slew thresholds.
        """
        lower, upper = self.slew(edge)
        return slew * self.slew_derate / ((upper - lower) / 100.0)


@dataclass
class CellSpec:
    name: str
    inputs: list
    outputs: dict
    ports: list = field(default_factory=list)
    netlist: str = ""

    @classmethod
    def from_kit(cls, name, inputs, outputs, netlist_path=None):
        text, ports = kit.subcircuit(name, netlist_path)
        return cls._checked(name, inputs, outputs, ports, text)

    @classmethod
    def from_entry(cls, entry):
        """A kit cell of the cell list, or a derived cell around the kit cell that it uses."""
        text, ports = cell_netlist(entry)
        return cls._checked(entry["name"], entry["inputs"], entry["outputs"], ports, text)

    @classmethod
    def _checked(cls, name, inputs, outputs, ports, text):
        expected = set(inputs) | set(outputs) | {"VGND", "VNB", "VPB", "VPWR"}
        if set(ports) != expected:
            raise kit.KitError(f"{name}: the subcircuit's ports {ports} are not the listed ones "
                               f"{sorted(expected)}")
        return cls(name, list(inputs), dict(outputs), ports, text)

    @property
    def arcs(self):
        return logic.arcs(self.inputs, self.outputs)

    @property
    def groups(self):
        return logic.timing_groups(self.arcs)


@dataclass(frozen=True)
class Window:
    """Where an output edge's supply energy is taken (s), and the input state after it."""

    start: float
    stop: float
    out_edge: str
    state: dict


def output_edge(arc, in_edge):
    """The output edge that an input edge gives on an arc."""
    if in_edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {in_edge!r}")
    return in_edge if arc.sense == "positive_unate" else EDGES[in_edge == "rise"]


def cell_netlist(entry):
    """Subcircuit text and ports of a listed cell.

    A derived cell's own subcircuit (``netlist``, under the project's root) wraps the kit
    cell that it is ``derived_from``, and its text follows that cell's.
    """
    if "netlist" not in entry:
        return kit.subcircuit(entry["name"])
    base, _ = kit.subcircuit(entry["derived_from"])
    wrapper, ports = kit.subcircuit(entry["name"], ROOT / entry["netlist"])
    return base + wrapper, ports


def node(pin):
    return pin.lower()


def deck_text(cell, corner, models, dut=None):
    sources = "\n".join(f"v{node(pin)} {node(pin)} 0 pulse(0 0 0 1p 1p 1n 2n)"
                        for pin in cell.inputs)
    loads = "\n".join(f"c{node(pin)} {node(pin)} 0 1f" for pin in cell.outputs)
    instance = f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}"
    template = Template((DECKS / "cell.sp").read_text())
    return template.substitute(cell=cell.name, models=models, netlist=cell.netlist.rstrip(),
                               vdd=spice(corner.vdd), sources=sources,
                               dut=dut if dut is not None else instance, loads=loads)


def model_line(models, section):
    """Include line of a cut-down section file, or of one section of the whole library."""
    if Path(models).name == "sky130.lib.spice":
        return f'.lib "{models}" {section}'
    return f'.include "{models}"'


def _level(pin, level, vdd):
    value = spice(vdd if level else 0.0)
    return f"alter @v{node(pin)}[pulse] = [ {value} {value} 0 1e-12 1e-12 1 2 ]"


def _pulse(pin, vdd, ramps, rest):
    """Alter of one input to a single pulse, the start of its falling ramp and the stop time.

    The input rises over ramps[0], rests for the longer ramp and rest, falls over ramps[1] and
    rests as long again.
    """
    rise, fall = ramps
    width = max(rise, fall) + rest
    period = 2 * (width + max(rise, fall)) + INPUT_DELAY
    command = (f"alter @v{node(pin)}[pulse] = [ 0 {spice(vdd)} {spice(INPUT_DELAY)} "
               f"{spice(rise)} {spice(fall)} {spice(width)} {spice(2 * period)} ]")
    return command, INPUT_DELAY + rise + width, INPUT_DELAY + (rise + fall) + 2 * width


def _model_includes(models):
    paths = []
    for line in Path(models).read_text().splitlines():
        match = re.match(r'\.include\s+"([^"]+)"', line.strip(), re.IGNORECASE)
        if match:
            paths.append(Path(match.group(1)))
    return paths


@functools.lru_cache(maxsize=None)
def _source_hash():
    digest = hashlib.sha256()
    digest.update(Path(__file__).read_bytes())
    digest.update((DECKS / "cell.sp").read_bytes())
    return digest.hexdigest()


class Bench:
    """One worker's view of a cell deck: loads it once and measures points on it."""

    energies = True
    time_points = 0
    transients = 0

    def __init__(self, engine, cell, corner, models, thresholds, cache=None, dut=None):
        self.engine = engine
        self.cell = cell
        self.corner = corner
        self.thresholds = thresholds
        self.models = Path(models)
        self.text = deck_text(cell, corner, model_line(self.models, corner.section), dut)
        self.cache = cache or result_cache.Cache(None)
        self.name = f"{cell.name} at {corner.name}"
        includes = [self.models] + _model_includes(self.models)
        self.includes = [str(path) for path in includes]
        self._loaded = False
        self.runs = 0

    def load(self):
        if self.engine.deck != self.name or not self._loaded:
            self.engine.load(self.text, self.name)
            self._loaded = True

    def _key(self, kind, point, goal_args):
        # the point and the bench source stand for the commands, which follow from them.
        return {
            "deck": self.text,
            "commands": [kind, json.dumps(point, sort_keys=True), f"bench {_source_hash()}"],
            "includes": self.includes, "ngspice_version": self.engine.version,
            "goals": [[kind, goal_args]],
        }

    def _common(self, held, gmin=GMIN):
        commands = [_level(pin, level, self.corner.vdd) for pin, level in held]
        commands.append(f"option temp={spice(self.corner.temp)}")
        commands.append(f"option gmin={spice(gmin)}")
        return commands

    def _run(self, commands, point):
        self.load()
        self.runs += 1
        self.engine.run(commands, point)

    def _goal(self, point, function, *args, **keywords):
        try:
            return function(*args, **keywords)
        except goals.GoalError as error:
            raise SimulationError(f"{function.__name__}: {error}", self.name, point) from None

    def _input_ramps(self, slew):
        return tuple(self.thresholds.full_swing(slew, edge) for edge in EDGES)

    def _output_swings(self, values, edges=1):
        """Shorter and longer full-swing time of a number of output edges of each direction.

        The count scales each transition before the division by the share, which is the
        rounding that the committed tables were made with.
        """
        swings = [self.thresholds.full_swing(edges * values[f"{edge}_transition"], edge)
                  for edge in EDGES]
        return min(swings), max(swings)

    # arc points

    def arc_point(self, arc, slew, load):
        point = {"arc": arc.label, "slew": slew, "load": load, "temp": self.corner.temp,
                 "vdd": self.corner.vdd}
        key = self._key("arc", point, self.thresholds.as_dict())
        return result_cache.cached_run(self.cache, key,
                                       lambda: self.measure_arc(arc, slew, load, point))

    def measure_arc(self, arc, slew, load, point):
        """Delays, transitions and energies of one arc point, simulated without the cache.

        Each input edge runs in a transient of its own from the DC state of the input vector
        before it, and goes on until the output has settled at its rail.
        """
        # scout runs
        scout = {}
        for in_edge in EDGES:
            ramp = self.thresholds.full_swing(slew, in_edge)
            rest = max(SCOUT_MIN_REST, load * SCOUT_OHMS)
            for _ in range(RETRIES):
                found = self._settled_edge(arc, in_edge, slew, load, rest,
                                           (ramp + rest) / SCOUT_STEPS, point)
                if found is not None:
                    break
                rest *= SCOUT_GROWTH
            else:
                raise SimulationError(f"the output never settled after the input {in_edge} in "
                                      "the scout run", self.name, point)
            scout.update(found[0])

        # measured runs
        result, stretch = scout, 1.0
        for _ in range(RETRIES):
            tmax = self._output_swings(result)[0] / STEPS_PER_EDGE
            fine, windows = {}, []
            for in_edge in EDGES:
                out_edge = output_edge(arc, in_edge)
                swing = self.thresholds.full_swing(result[f"{out_edge}_transition"], out_edge)
                rest = stretch * (max(result[f"cell_{out_edge}"], 0.0) +
                                  SETTLE_EDGES * swing) + REST_MARGIN
                found = self._settled_edge(arc, in_edge, slew, load, rest, tmax, point)
                if found is None:
                    break
                fine.update(found[0])
                windows.append(found[1])
            else:
                if tmax <= self._output_swings(fine, STEP_SLACK)[0] / STEPS_PER_EDGE:
                    fine["steps"] = tmax
                    return self._less_leakage(fine, windows)
                result = fine
                continue
            stretch *= 2
        raise SimulationError("the fine run did not settle on a step size", self.name, point)

    def _transient(self, arc, pulse, load, step, stop, where):
        """Time, input and output of one transient of the arc's input pulse (the seven values
        of an ngspice pulse), with the side inputs held and every output loaded."""
        commands = self._common(list(arc.side))
        commands.append(f"alter @v{node(arc.input)}[pulse] = "
                        f"[ {' '.join(spice(value) for value in pulse)} ]")
        commands += [f"alter c{node(pin)} = {spice(load)}" for pin in self.cell.outputs]
        commands.append(f"tran {spice(step)} {spice(stop)} 0 {spice(step)}")
        self._run(commands, where)
        time = self.engine.vector("time", where)
        self.time_points += len(time)
        self.transients += 1
        return (time, self.engine.vector(node(arc.input), where),
                self.engine.vector(node(arc.output), where))

    def edge_transient(self, arc, in_edge, slew, load, stop, step, where):
        """Time, input and output of one input edge from the DC state of the vector before it,
        a ramp of the slew's full swing from INPUT_DELAY, run until stop."""
        vdd = self.corner.vdd
        ramp = self.thresholds.full_swing(slew, in_edge)
        start, end = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
        time, vin, vout = self._transient(
            arc, (start, end, INPUT_DELAY, ramp, ramp, 2 * stop, 4 * stop), load, step, stop,
            where)

        # DC state at the start rail
        rail = 0.0 if output_edge(arc, in_edge) == "rise" else vdd
        if abs(vout[0] - rail) >= RAIL_TOLERANCE * vdd:
            raise SimulationError(f"the output starts at {vout[0]:.4g} V, not at its rail "
                                  f"before the input {in_edge}", self.name, where)
        return time, vin, vout

    def edge_figures(self, where, time, vin, vout, in_edge, out_edge, after=None):
        """Delay and transition of the first output edge at or after `after`."""
        vdd = self.corner.vdd
        in_pct, out_pct = self.thresholds.delay(in_edge, out_edge)
        lower, upper = self.thresholds.slew(out_edge)
        values = {
            f"cell_{out_edge}": self._goal(where, goals.delay, time, vin, vout, vdd, in_edge,
                                           out_edge, in_pct, out_pct, after=after),
            f"{out_edge}_transition": self._goal(where, goals.transition, time, vout, vdd,
                                                 out_edge, lower, upper,
                                                 self.thresholds.slew_derate, after=after)}
        for name, value in values.items():
            if not math.isfinite(value):
                raise SimulationError(f"{name} is not finite", self.name, where)
        return values

    def _settled_edge(self, arc, in_edge, slew, load, rest, step, point):
        """Figures and energy window of one input edge run until rest after its ramp, or None
        where the output has not settled at its rail by then."""
        vdd = self.corner.vdd
        stop = INPUT_DELAY + self.thresholds.full_swing(slew, in_edge) + rest
        time, vin, vout = self.edge_transient(arc, in_edge, slew, load, stop, step, point)
        out_edge = output_edge(arc, in_edge)
        if abs(vout[-1] - (vdd if out_edge == "rise" else 0.0)) >= RAIL_TOLERANCE * vdd:
            return None
        values = self.edge_figures(point, time, vin, vout, in_edge, out_edge, after=0.0)
        if not self.energies:
            return values, None
        window = Window(INPUT_DELAY, float(time[-1]), out_edge,
                        {**dict(arc.side), arc.input: in_edge == "rise"})
        values[f"{out_edge}_energy"] = self._supply_energy(time, load, window, point)
        return values, window

    def _supply_energy(self, time, load, window, point):
        """Energy (J) that the supplies give over a window, less the CV2 of every output load
        that rose in it."""
        vdd = self.corner.vdd
        supply = -(self.engine.vector("vvpwr#branch", point) +
                   self.engine.vector("vvpb#branch", point))
        charge = self._goal(point, goals.integral, time, supply, window.start, window.stop)
        rose = 0
        for pin in self.cell.outputs:
            vout = self.engine.vector(node(pin), point)
            if np.interp(window.start, time, vout) < vdd / 2 < np.interp(window.stop, time, vout):
                rose += 1
        return vdd * charge - rose * load * vdd * vdd

    def _less_leakage(self, values, windows):
        """Internal energy of each output edge: the supplies' energy less the leakage of the
        state after the edge over its window.

        The leakage comes from an operating point of that state, because the supply current at
        the window's end still carries the last percent of the output's settling.
        """
        if not self.energies:
            return values
        # the operating points replace the transient's vectors, so they come last
        for window in windows:
            static = self.leakage(window.state)["leakage_power"]
            name = f"{window.out_edge}_energy"
            values[name] = float(values[name] - static * (window.stop - window.start))
        return values

    # leakage states

    def leakage(self, vector):
        """Static power (W) of one input state from every source, with gmin at 1e-15."""
        point = {"vector": dict(sorted(vector.items())), "temp": self.corner.temp,
                 "vdd": self.corner.vdd}
        key = self._key("leakage", point, {"gmin": LEAKAGE_GMIN})
        return result_cache.cached_run(self.cache, key,
                                       lambda: self._measure_leakage(vector, point))

    def _measure_leakage(self, vector, point):
        vdd = self.corner.vdd
        commands = self._common(sorted(vector.items()), gmin=LEAKAGE_GMIN)
        commands.append("op")
        self._run(commands, point)
        levels = {"vvpwr": vdd, "vvpb": vdd, "vvgnd": 0.0, "vvnb": 0.0}
        levels.update({f"v{node(pin)}": vdd if level else 0.0 for pin, level in vector.items()})

        # a source's branch current flows into its positive node.
        power = sum(-level * float(self.engine.vector(f"{source}#branch", point)[0])
                    for source, level in levels.items())
        if not power > 0:
            raise SimulationError(f"the leakage power is {power:g} W, not positive", self.name,
                                  point)
        return {"leakage_power": power}

    # pin capacitance

    def capacitance(self, pin, held, slew, load):
        point = {"pin": pin, "held": list(held), "slew": slew, "load": load,
                 "temp": self.corner.temp, "vdd": self.corner.vdd}
        key = self._key("capacitance", point, {"swing": "full"})
        return result_cache.cached_run(self.cache, key,
                                       lambda: self._measure_capacitance(pin, held, slew, load,
                                                                         point))

    def _measure_capacitance(self, pin, held, slew, load, point):
        vdd = self.corner.vdd
        ramps = self._input_ramps(slew)
        rest = max(CAPACITANCE_MIN_REST, CAPACITANCE_REST_RAMPS * max(ramps))
        pulse, second, stop = _pulse(pin, vdd, ramps, rest)
        tmax = min(ramps) / STEPS_PER_EDGE
        commands = self._common(held)
        commands.append(pulse)
        commands += [f"alter c{node(name)} = {spice(load)}" for name in self.cell.outputs]
        commands.append(f"tran {spice(tmax)} {spice(stop)} 0 {spice(tmax)}")
        self._run(commands, point)
        time = self.engine.vector("time", point)
        current = self.engine.vector(f"v{node(pin)}#branch", point)

        # the source's branch current flows out of the pin into the source.
        rise = -self._goal(point, goals.integral, time, current, 0.0, second) / vdd
        fall = self._goal(point, goals.integral, time, current, second, time[-1]) / vdd
        if rise <= 0 or fall <= 0:
            raise SimulationError(f"pin {pin} took no charge (rise {rise:g}, fall {fall:g} F)",
                                  self.name, point)
        return {"rise_capacitance": rise, "fall_capacitance": fall}

    # logic levels

    def dc_levels(self, vector):
        commands = self._common(sorted(vector.items()))
        commands.append("op")
        self._run(commands, {"vector": vector})
        return {pin: float(self.engine.vector(node(pin))[0]) for pin in self.cell.outputs}
