import keyword
import math
import numbers
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from . import goals, pool, steps
from .deck import Deck, DeckError
from .engine import SimulationError
from .notation import NotationError, spice, to_float


class RunError(ValueError):
    """Arguments of a run that ngspice must never see."""


# stimulus kinds and argument counts
STIMULI = {"pulse": (2, 7), "sin": (2, 6), "exp": (2, 6), "pwl": (2, None), "dc": (1, 1)}
AC_MODES = ("lin", "dec", "oct")

_BRACED = re.compile(r"\{\s*([A-Za-z_][\w.]*)\s*\}")
_FOURIER_TITLE = re.compile(r"Fourier analysis for (\S+):$")
_FOURIER_HEAD = re.compile(r"No\. Harmonics: (\d+), THD: (\S+) %")

# loaded deck and altered params
_loaded = {"text": None, "altered": set()}


@dataclass(frozen=True)
class Fourier:
    """ngspice's fourier table of one vector, one row per harmonic from 0 (DC).

    The columns of harmonics are harmonic, frequency, magnitude, phase, norm mag and
    norm phase.
    """

    vector: str
    frequency: float
    thd_pct: float
    harmonics: np.ndarray
    text: str

    @property
    def magnitudes(self):
        return self.harmonics[:, 2]


@dataclass
class Result:
    """Vectors under their ngspice names, one row per step value (one row unstepped)."""

    analysis: str
    deck: str
    param: "str | None"
    values: tuple
    vectors: dict
    fourier: list = field(default_factory=list)

    def __len__(self):
        return len(self.values)

    def key(self, name):
        """The stored name of an ngspice vector name: v(out) is out, i(v2) is v2#branch."""
        text = str(name).strip().lower()
        match = re.fullmatch(r"([vi])\(\s*([^,()\s]+)\s*\)", text)
        if match:
            text = match.group(2) if match.group(1) == "v" else f"{match.group(2)}#branch"
        if text not in self.vectors:
            raise RunError(f"no vector {name} in the {self.analysis} result of {self.deck}; "
                           f"it holds {', '.join(sorted(self.vectors))}")
        return text

    def row(self, name, index=0):
        return self.vectors[self.key(name)][index]

    def array(self, name):
        """All rows of a vector as one 2-D array. Rows of unequal length raise RunError."""
        rows = self.vectors[self.key(name)]
        lengths = {len(row) for row in rows}
        if len(lengths) != 1:
            raise RunError(f"rows of {name} differ in length ({sorted(lengths)}); "
                           "read them one by one with row()")
        return np.vstack(rows)

    def named(self, variables, index=0):
        """One row's vectors under Python identifiers: {'V_out': 'v(out)'} gives V_out."""
        if not isinstance(variables, dict) or not variables:
            raise RunError(f"variables must map identifiers to vector names, not {variables!r}")
        named = {}
        for identifier, name in variables.items():
            if not isinstance(identifier, str) or not identifier.isidentifier() \
                    or keyword.iskeyword(identifier):
                raise RunError(f"variable {identifier!r} is not a Python identifier")
            named[identifier] = self.row(name, index)
        return named

    @classmethod
    def join(cls, parts):
        """One result of the rows of several results of the same deck, analysis and step."""
        if not parts:
            raise RunError("there are no results to join")
        first = parts[0]
        for part in parts[1:]:
            if (part.analysis, part.deck, part.param) != (first.analysis, first.deck, first.param):
                raise RunError(f"can't join a {part.analysis} result of {part.deck} stepped over "
                               f"{part.param} to a {first.analysis} result of {first.deck} "
                               f"stepped over {first.param}")
            if set(part.vectors) != set(first.vectors):
                raise RunError(f"rows of {first.deck} hold different vectors")
        values = tuple(value for part in parts for value in part.values)
        vectors = {name: [row for part in parts for row in part.vectors[name]]
                   for name in first.vectors}
        fourier = [table for part in parts for table in part.fourier]
        return cls(first.analysis, first.deck, first.param, values, vectors, fourier)


def measure(result, goal, variables, **arguments):
    """goal on every row, with the named vectors as keyword arguments, as an array by row."""
    values = []
    for index, value in enumerate(result.values):
        try:
            values.append(goal(**result.named(variables, index), **arguments))
        except goals.GoalError as error:
            where = "" if result.param is None else f" at {result.param} = {value:g}"
            raise goals.GoalError(f"{goal.__name__} on {result.deck}{where}: {error}") from None
    return np.array(values)


# argument checks

def _deck(deck):
    if isinstance(deck, Deck):
        return deck
    return Deck.read(deck)


def _number(what, value):
    try:
        return to_float(value)
    except NotationError as error:
        raise RunError(f"{what}: {error}") from None


def _params(deck, params):
    """Ordered (name, value) overrides, each a .param of the deck."""
    if params is None:
        return []
    if isinstance(params, dict) or isinstance(params, (str, bytes)) \
            or not isinstance(params, (list, tuple)):
        raise RunError(f"params is an ordered list of (name, value), not {params!r}")
    result = []
    for item in params:
        if not isinstance(item, (list, tuple)) or len(item) != 2:
            raise RunError(f"a params entry is (name, value), not {item!r}")
        name = deck.parameter(item[0])
        result.append((name, _number(f"param {item[0]}", item[1])))
    return result


def _stimuli(deck, stimuli):
    """{source: (kind, [arguments])} with every source a top-level source of the deck."""
    if stimuli is None:
        return {}
    if not isinstance(stimuli, dict):
        raise RunError(f"stimuli map a source to [kind, arguments...], not {stimuli!r}")
    result = {}
    for source, waveform in stimuli.items():
        name = deck.source(source)
        if isinstance(waveform, (str, bytes)) or not isinstance(waveform, (list, tuple)) \
                or not waveform or not isinstance(waveform[0], str):
            raise RunError(f"stimulus of {source} is [kind, arguments...], not {waveform!r}")

        # kind and argument count
        kind = waveform[0].lower()
        if kind not in STIMULI:
            raise RunError(f"stimulus of {source} has kind {waveform[0]!r}; "
                           f"known: {', '.join(kind.upper() for kind in STIMULI)}")
        least, most = STIMULI[kind]
        count = len(waveform) - 1
        if count < least or (most is not None and count > most) or \
                (kind == "pwl" and count % 2):
            wanted = "an even number of" if kind == "pwl" else f"{least} to {most}"
            raise RunError(f"stimulus {kind.upper()} of {source} takes {wanted} arguments, "
                           f"not {count}")

        # numbers or {param}
        for argument in waveform[1:]:
            if not (isinstance(argument, str) and _BRACED.fullmatch(argument.strip())):
                _number(f"stimulus of {source}", argument)
            else:
                deck.parameter(_BRACED.fullmatch(argument.strip()).group(1))
        result[name] = (kind, list(waveform[1:]))
    return result


def _resolve(deck, argument, values):
    """A stimulus argument as a float: a number, or {name} of a .param of this run."""
    if isinstance(argument, str):
        match = _BRACED.fullmatch(argument.strip())
        if match:
            name = match.group(1).lower()
            if name in values:
                return values[name]
            text = deck.params[name].strip("{}' ")
            try:
                return float(text)
            except ValueError:
                raise RunError(f"stimulus argument {argument} needs a number, and deck "
                               f"{deck.name} gives {name} as '{deck.params[name]}'; "
                               "set it in params or step") from None
    return to_float(argument)


def _stimulus_commands(source, kind, arguments):
    """alter commands for one source.

    DC is written as a constant pulse, and the DC value of a waveform is its value at t = 0.
    """
    if kind == "dc":
        level = spice(arguments[0])
        return [f"alter @{source}[pulse] = [ {level} {level} 0 1 1 1 2 ]",
                f"alter @{source}[dc] = {level}"]
    if kind == "pwl":
        times, levels = arguments[0::2], arguments[1::2]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise RunError(f"PWL times of {source} must increase, not {times}")
        start = float(np.interp(0.0, times, levels))
    elif kind == "sin":
        phase = arguments[5] if len(arguments) > 5 else 0.0
        start = arguments[0] + arguments[1] * math.sin(math.radians(phase))
    else:
        start = arguments[0]
    text = " ".join(spice(value) for value in arguments)
    return [f"alter @{source}[{kind}] = [ {text} ]", f"alter @{source}[dc] = {spice(start)}"]


def _save(save):
    """(lets, names), each 'name = expression' entry becoming a let command after the analysis."""
    if save is None:
        return [], []
    if isinstance(save, (str, bytes)) or not isinstance(save, (list, tuple)):
        raise RunError(f"save is a list of vector names or 'name = expression', not {save!r}")
    lets, names = [], []
    for entry in save:
        if not isinstance(entry, str) or not entry.strip():
            raise RunError(f"a save entry is a vector name or 'name = expression', not {entry!r}")
        if "=" in entry:
            name, expression = (part.strip() for part in entry.split("=", 1))
            if not re.fullmatch(r"[A-Za-z_]\w*", name) or not expression:
                raise RunError(f"save entry '{entry}' is not 'name = expression'")
            lets.append(f"let {name} = {expression}")
            names.append(name.lower())
        else:
            names.append(entry.strip())
    return lets, names


def _fourier(fourier, names):
    """(frequency, harmonics) of a fourier argument: a frequency or {freq, nfreqs}."""
    if fourier is None:
        return None
    if isinstance(fourier, dict):
        unknown = sorted(set(fourier) - {"freq", "nfreqs"})
        if unknown or "freq" not in fourier:
            raise RunError(f"fourier takes freq and optionally nfreqs, not {sorted(fourier)}")
        frequency = _number("fourier freq", fourier["freq"])
        harmonics = fourier.get("nfreqs", 10)
    else:
        frequency = _number("fourier", fourier)
        harmonics = 10
    if frequency <= 0:
        raise RunError(f"fourier frequency must be positive, not {frequency:g}")
    if isinstance(harmonics, bool) or not isinstance(harmonics, numbers.Integral) or harmonics < 2:
        raise RunError(f"fourier nfreqs must be a whole number of 2 or more, not {harmonics!r}")
    if not names:
        raise RunError("fourier analyses the vectors listed in save, and save lists none")
    return frequency, int(harmonics)


def parse_fourier(lines, vectors):
    """ngspice's fourier tables, one per vector, in the order asked for."""
    tables = {}
    index = 0
    lines = [line.strip() for line in lines if line.strip()]

    # each table: title, harmonics line, column heads, rule, then one row per harmonic
    while index < len(lines):
        title = _FOURIER_TITLE.match(lines[index])
        if not title:
            raise SimulationError(f"can't read fourier output line '{lines[index]}'")
        head = _FOURIER_HEAD.search(lines[index + 1]) if index + 1 < len(lines) else None
        if not head:
            raise SimulationError(f"fourier output for {title.group(1)} has no harmonics line")
        count = int(head.group(1))
        body = lines[index + 4:index + 4 + count]
        if len(body) != count or not lines[index + 2].startswith("Harmonic") \
                or not lines[index + 3].startswith("---"):
            raise SimulationError(f"fourier table for {title.group(1)} is cut short")
        rows = []
        for row in body:
            try:
                numbers_of_row = [float(word) for word in row.split()]
            except ValueError:
                raise SimulationError(f"fourier table for {title.group(1)} holds a line "
                                      f"that is not numbers: '{row}'") from None
            if len(numbers_of_row) != 6:
                raise SimulationError(f"fourier table for {title.group(1)} has a row of "
                                      f"{len(numbers_of_row)} numbers, not 6: '{row}'")
            rows.append(numbers_of_row)
        rows = np.array(rows)
        text = "\n".join(lines[index:index + 4 + count])
        tables[title.group(1).lower()] = Fourier(title.group(1), float(rows[1, 1]),
                                                 float(head.group(2)), rows, text)
        index += 4 + count
    missing = [name for name in vectors if name.lower() not in tables]
    if missing:
        raise SimulationError(f"ngspice gave no fourier table for {', '.join(missing)}")
    return tables


# the run

def _load(engine, deck):
    if engine.text != deck.text or _loaded["text"] != deck.text:
        engine.load(deck.text, deck.name)
        _loaded["text"] = deck.text
        _loaded["altered"] = set()


def _run(analysis, command, deck, step=None, params=None, stimuli=None, temp=None,
         save=None, fourier=None, engine=None):
    deck = _deck(deck)
    step = steps.parse(step)
    overrides = _params(deck, params)
    stimuli = _stimuli(deck, stimuli)
    lets, names = _save(save)
    fourier = _fourier(fourier, names)
    if temp is not None:
        temp = _number("temp", temp)
        if step is not None and step.temperature:
            raise RunError("temp is given and TEMP is stepped; give one of them")
    param = None
    if step is not None:
        param = steps.TEMPERATURE if step.temperature else deck.parameter(step.param)

    # engine with the deck
    engine = engine or pool.engine()
    _load(engine, deck)

    # one run per step value
    values = step.values if step is not None else (None,)
    vectors, tables = {}, []
    for value in values:
        # point values
        point_params = dict(overrides)
        point_temp = temp
        if param == steps.TEMPERATURE:
            point_temp = value
        elif param is not None:
            point_params[param] = value
        point = {"analysis": command, **point_params}
        if point_temp is not None:
            point["temp"] = point_temp

        # restore the .params that earlier points altered, because a value set by alterparam
        # stays in the deck after reset.
        commands = [f"alterparam {name} = {deck.params[name]}"
                    for name in sorted(_loaded["altered"] - set(point_params))]
        commands += [f"alterparam {name} = {spice(number)}" for name, number in point_params.items()]

        # set temp and stimuli after reset, because reset drops every alter and option temp.
        commands.append("reset")
        if point_temp is not None:
            commands.append(f"option temp={spice(point_temp)}")
        for source, (kind, arguments) in stimuli.items():
            resolved = [_resolve(deck, argument, point_params) for argument in arguments]
            commands += _stimulus_commands(source, kind, resolved)
        commands.append(command)

        # count the params as altered before the run, so that a point after a failed run
        # restores them.
        _loaded["altered"] |= set(point_params)
        engine.run(commands, point)
        _loaded["altered"] = set(point_params)
        if lets:
            engine.output(lets, point)

        # vectors and fourier tables
        for name in engine.vector_names():
            data = engine.vector(name, point)
            if name == "frequency":
                data = data.real
            vectors.setdefault(name, []).append(data)
        for name in names:
            engine.vector(name, point)
        if fourier is not None:
            frequency, harmonics = fourier
            lines = engine.output([f"set nfreqs={harmonics}",
                                   f"fourier {spice(frequency)} {' '.join(names)}"], point)
            tables.append(parse_fourier(lines, names))
        if len({len(rows) for rows in vectors.values()}) > 1:
            raise SimulationError("the runs of one call gave different vectors", deck.name, point)
    return Result(analysis, deck.name, param, values, vectors, tables)


# the analyses read numbers in SLiCAP notation (M is mega), as SLiCAP's ngspice interface does.

def op(deck, **keywords):
    """Operating point. Each vector holds one value per row."""
    return _run("op", "op", deck, **keywords)


def dc(deck, source, start, stop, increment, **keywords):
    """DC sweep of an independent source, or of the temperature with source 'TEMP'."""
    checked = _deck(deck)
    if str(source).upper() == steps.TEMPERATURE:
        name = "temp"
        if keywords.get("temp") is not None:
            raise RunError("temp is given and TEMP is swept; give one of them")
        step = steps.parse(keywords.get("step"))
        if step is not None and step.temperature:
            raise RunError("TEMP is both swept and stepped")
    else:
        name = checked.source(source)
    start, stop = _number("dc start", start), _number("dc stop", stop)
    increment = _number("dc increment", increment)
    if increment == 0 or (stop - start) * increment < 0:
        raise RunError(f"a dc sweep from {start:g} to {stop:g} can't go in steps of {increment:g}")
    command = f"dc {name} {spice(start)} {spice(stop)} {spice(increment)}"
    return _run("dc", command, checked, **keywords)


def ac(deck, mode, points, start, stop, **keywords):
    """Small-signal sweep. Its vectors are complex, and frequency is real."""
    if mode not in AC_MODES:
        raise RunError(f"ac mode must be one of {', '.join(AC_MODES)}, not {mode!r}")
    if isinstance(points, bool) or not isinstance(points, numbers.Integral) or points < 1:
        raise RunError(f"ac points must be a whole number from 1, not {points!r}")
    start, stop = _number("ac start", start), _number("ac stop", stop)
    if not 0 < start <= stop:
        raise RunError(f"an ac sweep runs from a positive start to a stop no lower, "
                       f"not {start:g} to {stop:g}")
    command = f"ac {mode} {points} {spice(start)} {spice(stop)}"
    return _run("ac", command, deck, **keywords)


def tran(deck, tstep, tstop, tstart=0, tmax=None, **keywords):
    """Transient. fourier (a frequency or {freq, nfreqs}) analyses the vectors in save."""
    tstep, tstop = _number("tran tstep", tstep), _number("tran tstop", tstop)
    tstart = _number("tran tstart", tstart)
    if not (tstep > 0 and 0 <= tstart < tstop):
        raise RunError(f"tran needs tstep > 0 and 0 <= tstart < tstop, not "
                       f"{tstep:g}, {tstart:g}, {tstop:g}")
    command = f"tran {spice(tstep)} {spice(tstop)} {spice(tstart)}"
    if tmax is not None:
        tmax = _number("tran tmax", tmax)
        if tmax <= 0:
            raise RunError(f"tran tmax must be positive, not {tmax:g}")
        command += f" {spice(tmax)}"
    return _run("tran", command, deck, **keywords)


ANALYSES = {"op": op, "dc": dc, "ac": ac, "tran": tran}


def _one(analysis, deck, arguments, keywords):
    return ANALYSES[analysis](deck, *arguments, **keywords)


def spread(analysis, deck, *arguments, step, run_root, label=None, log=sys.stderr, **keywords):
    """A stepped run handed out to the worker pool, one job per step value, joined in order."""
    if analysis not in ANALYSES:
        raise RunError(f"analysis must be one of {', '.join(ANALYSES)}, not {analysis!r}")
    deck = _deck(deck)
    parsed = steps.parse(step)
    if parsed is None:
        raise RunError("spread needs a step")

    # one job per step value
    jobs = [(_one, (analysis, deck, arguments,
                    {**keywords, "step": {"param": parsed.param, "method": "list",
                                          "values": [value]}}))
            for value in parsed.values]
    results = pool.run(jobs, run_root, label or f"{analysis} of {deck.name}", log)
    return Result.join(results)
