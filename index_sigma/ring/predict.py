import math
from dataclasses import dataclass, replace
from pathlib import Path

from ..liberty import LibertyError, cell_names, cell_tables, read_library, table_lookup
from ..liberty.header import header_from_tree
from .rings import STAGES

EDGES = ("rise", "fall")
KINDS = ("early", "late")
DELAYS = {"rise": "cell_rise", "fall": "cell_fall"}
TRANSITIONS = {"rise": "rise_transition", "fall": "fall_transition"}

# two-lap walk (ns)
START_TRANSITION = 0.010
TOLERANCE = 0.01e-3
ITERATIONS = 50


class RingError(ValueError):
    """A ring that can't be predicted from a library: a missing file, cell, arc, table or
    sigma, a wire list that is not 13 capacitances, or a walk that does not converge."""


@dataclass(frozen=True)
class StageArc:
    """A ring's stage arc as one library writes it, by output edge (ns and pF)."""

    delay: dict
    transition: dict
    sigma: dict
    load: dict
    inverting: bool


@dataclass(frozen=True)
class Edge:
    """One stage edge of the walk (ns and pF)."""

    stage: int
    input_edge: str
    output_edge: str
    transition: float
    load: float
    delay: float
    output_transition: float
    variance: "float | None" = None


@dataclass
class Prediction:
    ring: str
    cell: str
    library: str
    temperature: float
    wires: list
    edges: list
    iterations: int
    sigma: "float | None"

    @property
    def period(self):
        return math.fsum(edge.delay for edge in self.edges)

    @property
    def frequency(self):
        return 1.0 / self.period

    def stage_delays(self):
        delays = [0.0] * STAGES
        for edge in self.edges:
            delays[edge.stage] += edge.delay
        return delays


def wires_of(wire):
    """Thirteen wire capacitances (pF) from None, one value for every stage, or a list of 13."""
    if wire is None:
        values = [0.0] * STAGES
    elif isinstance(wire, (int, float)) and not isinstance(wire, bool):
        values = [float(wire)] * STAGES
    elif isinstance(wire, (list, tuple)):
        if len(wire) != STAGES:
            raise RingError(f"a wire list gives one capacitance for each of the {STAGES} stages, "
                            f"not {len(wire)}")
        values = [float(value) for value in wire]
    else:
        raise RingError(f"the wire capacitance is a number or a list of {STAGES}, not {wire!r}")
    for value in values:
        if not math.isfinite(value) or value < 0:
            raise RingError(f"a wire capacitance must be a finite value of 0 fF or more, not "
                            f"{value * 1e3:g} fF")
    return values


def _same_when(first, second):
    def words(text):
        return None if text is None else "".join(str(text).split())
    return words(first) == words(second)


def _pin_load(pin, edge, where):
    value = pin.rise_capacitance if edge == "rise" else pin.fall_capacitance
    value = pin.capacitance if value is None else value
    if value is None:
        raise RingError(f"{where}: pin {pin.name} has no written capacitance")
    return value


def stage_arc(tree, ring, path=None, sigma=True):
    """The StageArc of ring in a parsed library."""
    where = f"{path or 'the library'}: {ring.cell}"
    if ring.cell not in cell_names(tree):
        raise RingError(f"{path or 'the library'} has no cell {ring.cell}")
    cell = cell_tables(tree, ring.cell, path)
    pins = {pin.name: pin for pin in cell.pins}
    for name in (ring.output, *ring.driven, *(name for name, _ in ring.levels)):
        if name not in pins:
            raise RingError(f"{where} has no pin {name}")

    # timing group of the arc
    groups = [timing for timing in pins[ring.output].timings
              if timing.related_pin == ring.pin and _same_when(timing.when, ring.when)]
    arc = f"{ring.pin} to {ring.output} when {ring.when}" if ring.when else \
        f"{ring.pin} to {ring.output} without when"
    if len(groups) != 1:
        raise RingError(f"{where} has {len(groups)} timing groups {arc}, not 1")
    [timing] = groups
    senses = {"negative_unate": True, "positive_unate": False}
    if timing.timing_sense not in senses:
        raise RingError(f"{where} {arc} is {timing.timing_sense or 'of no sense'}; a ring "
                        "stage needs a unate arc")
    inverting = senses[timing.timing_sense]
    if not inverting:
        raise RingError(f"{where} {arc} is positive_unate, so {STAGES} stages do not oscillate")

    # tables by output edge
    delay, transition, sigmas = {}, {}, {}
    for edge in EDGES:
        for tables, name in ((delay, DELAYS[edge]), (transition, TRANSITIONS[edge])):
            table = getattr(timing, name)
            if table is None:
                raise RingError(f"{where} {arc} has no {name} table")
            tables[edge] = table
        for kind in KINDS:
            table = timing.sigmas.get((DELAYS[edge], kind))
            if table is None and sigma:
                raise RingError(f"{where} {arc} has no {kind} ocv_sigma_{DELAYS[edge]} table")
            sigmas[(edge, kind)] = table

    # load of the next stage's driven pins
    load = {edge: math.fsum(_pin_load(pins[name], edge, where) for name in ring.driven)
            for edge in EDGES}
    return StageArc(delay, transition, sigmas, load, inverting)


def walk(arc, wires, start):
    """The 26 edges of two laps from stage 0's rising input at transition start, and the
    transition that the last stage hands back to stage 0."""
    edges = []
    edge, slew = "rise", start
    for number in range(2 * STAGES):
        stage = number % STAGES
        output = ("fall" if edge == "rise" else "rise") if arc.inverting else edge
        load = arc.load[output] + wires[stage]
        delay = table_lookup(arc.delay[output], slew, load)
        after = table_lookup(arc.transition[output], slew, load)
        edges.append(Edge(stage, edge, output, slew, load, delay, after))
        edge, slew = output, after
    return edges, slew


def converge(arc, wires, where="ring"):
    """Edges of the last two-lap walk once every stage's rising-input and falling-input
    transitions change by less than TOLERANCE, and the iteration count."""
    start, previous, change = START_TRANSITION, None, math.inf
    for iteration in range(1, ITERATIONS + 1):
        edges, start = walk(arc, wires, start)
        inputs = {(edge.stage, edge.input_edge): edge.transition for edge in edges}
        if previous is not None:
            change = max(abs(inputs[key] - previous[key]) for key in inputs)
            if change < TOLERANCE:
                return edges, iteration
        previous = inputs
    raise RingError(f"{where} has not converged in {ITERATIONS} iterations: an input "
                    f"transition still moved {change * 1e3:.4f} ps in the last one")


def with_variance(arc, edges):
    """Edges with the variance of each delay, the mean of its early and late sigma squared."""
    result = []
    for edge in edges:
        squares = [table_lookup(arc.sigma[(edge.output_edge, kind)], edge.transition,
                                edge.load) ** 2 for kind in KINDS]
        result.append(replace(edge, variance=math.fsum(squares) / 2))
    return result


def read(path):
    """A parsed library, with a missing file as a RingError."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no library at {path}")
    return read_library(path)


def predict_tree(tree, ring, wire=None, sigma=True, path=None):
    header = header_from_tree(tree, path)
    wires = wires_of(wire)
    arc = stage_arc(tree, ring, path, sigma)
    where = f"ring {ring.name} on {header.library_name}"
    edges, iterations = converge(arc, wires, where)
    spread = None
    if sigma:
        edges = with_variance(arc, edges)
        spread = math.sqrt(math.fsum(edge.variance for edge in edges))
    return Prediction(ring.name, ring.cell, header.library_name, header.nom_temperature,
                      wires, edges, iterations, spread)


def predict(path, ring, wire=None, sigma=True, tree=None):
    """The Prediction of ring from the Liberty file at path, parsed already as tree if given."""
    try:
        return predict_tree(read(path) if tree is None else tree, ring, wire, sigma, path)
    except (LibertyError, RingError):
        raise
    except ValueError as error:
        raise RingError(f"{path}: ring {ring.name}: {error}") from None


def slowest_stage(prediction):
    """The stage whose two delays sum largest, the first of equal ones."""
    delays = prediction.stage_delays()
    return max(range(STAGES), key=lambda stage: (delays[stage], -stage))


def longest(predictions):
    """The prediction of the longest period, the first of equal ones."""
    if not predictions:
        raise RingError("no prediction to pick the longest period from")
    return max(enumerate(predictions), key=lambda pair: (pair[1].period, -pair[0]))[1]
