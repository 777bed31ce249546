import hashlib
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from ..char import flow, samples
from ..char.bench import model_line
from ..ring import rings
from ..ring.rings import STAGES
from ..spice import pool, runs, steps
from ..spice import stamp as spice_stamp
from ..spice.deck import Deck
from ..spice.notation import spice
from . import StudyError

DECK = Path(__file__).resolve().parents[2] / "decks" / "ring.sp"
SUPPLY_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

# saved waveform and fourier table
WAVE = "ring"
HARMONICS = 10

# the first three rising crossings are dropped, because the periods right after the .ic is
# released still carry the forced start. the first period was off by 0.02% to 1.2%, and the
# second was within 0.001% of the steady value.
STARTUP_CROSSINGS = 3
PERIODS = 20
SPREAD = 0.01

SEED_BASE = 1000
MONTE_CARLO_PERIODS = 5


@dataclass(frozen=True)
class Window:
    """Stop time and largest step (s) of a ring transient."""

    stop: float
    step: float


# the reference holds 3 start-up and 20 steady periods at the ring's slowest corner without
# wire (inv_8 695.7 ps and mux2_4 5.265 ns at -40 C, nand3_1_tied 1.991 ns at 125 C) with a
# tenth to spare. inv_8's window also holds 24 crossings of its ring at 27 C with 5 fF on every
# stage and 20 fF more on stage 0 (879.5 ps).
#
# ngspice steps at the largest step on these rings, so the step sets the cost. each step keeps
# the 27 C period within 0.1% of a run at half the step: inv_8 0.032% (2 ps against 1 ps),
# nand3_1_tied 0.051% (8 ps against 4 ps) and mux2_4 0.064% (5 ps against 2.5 ps). the next
# coarser steps moved inv_8 by 0.116% and mux2_4 by 0.26%.
WINDOWS = {
    "inv_8": Window(25e-9, 2e-12),
    "nand3_1_tied": Window(55e-9, 8e-12),
    "mux2_4": Window(140e-9, 5e-12),
}

# a sample holds 3 start-up and 5 steady periods. on seeds 1000 to 1004 at 27 C, this window
# at 4 ps moved each period's deviation from the mean by at most 0.010 ps against 10 periods
# at 1 ps, where the deviations spread by 1.7 ps.
MONTE_CARLO_WINDOWS = {
    "inv_8": Window(7e-9, 4e-12),
}


def node(stage):
    return f"out{stage % STAGES}"


def window(ring):
    if ring.name not in WINDOWS:
        raise StudyError(f"ring {ring.name} has no transient window; known: "
                         f"{', '.join(WINDOWS)}")
    return WINDOWS[ring.name]


def monte_carlo_window(ring):
    if ring.name not in MONTE_CARLO_WINDOWS:
        raise StudyError(f"ring {ring.name} has no Monte Carlo window; known: "
                         f"{', '.join(MONTE_CARLO_WINDOWS)}")
    return MONTE_CARLO_WINDOWS[ring.name]


def checked_wires(wires):
    """Wire capacitance (F) of each stage output, none for None."""
    if wires is None:
        return [0.0] * STAGES
    if isinstance(wires, (str, bytes)) or not isinstance(wires, (list, tuple)):
        raise StudyError(f"wires is a list of {STAGES} capacitances (F), not {wires!r}")
    if len(wires) != STAGES:
        raise StudyError(f"wires lists {len(wires)} capacitances, not one for each of the "
                         f"{STAGES} stages")
    values = []
    for stage, value in enumerate(wires):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise StudyError(f"the wire of stage {stage} is {value!r}, not a capacitance of "
                             "0 F or more")
        values.append(float(value))
    return values


def deck_text(ring, models_line, vdd, wires):
    """The ring on a models line at supply vdd (V), with a wire capacitance (F) on every
    stage output. Stage k drives stage k + 1, and the last stage drives the first."""
    wires = checked_wires(wires)
    entry = flow.cell_entries(names=[ring.cell])[0]
    netlist, ports = flow.cell_netlist(entry)
    levels = dict(ring.levels)

    # every port placed once
    placed = [*ring.driven, *levels, ring.output, *SUPPLY_PINS]
    if sorted(placed) != sorted(ports):
        raise StudyError(f"ring {ring.name}: {ring.cell} has ports {' '.join(ports)}, and the "
                         f"ring places {' '.join(placed)}")

    # stages
    instances = []
    for stage in range(STAGES):
        nets = {pin: node(stage - 1) for pin in ring.driven}
        nets.update({pin: "vpwr" if level else "vgnd" for pin, level in levels.items()})
        nets[ring.output] = node(stage)
        nets.update(SUPPLY_PINS)
        instances.append(f"x{stage} {' '.join(nets[port] for port in ports)} {ring.cell}")

    # a wire of 0 F gets no capacitor
    capacitors = [f"cwire{stage} {node(stage)} 0 {spice(value)}"
                  for stage, value in enumerate(wires) if value > 0]
    return Template(DECK.read_text()).substitute(
        stages=STAGES, cell=ring.cell, models=models_line, netlist=netlist.rstrip(),
        vdd=spice(vdd), instances="\n".join(instances), wires="\n".join(capacitors),
        start=node(0))


def period_of(time, values, periods=PERIODS, spread=SPREAD):
    """Period (s), rising crossing count and spread of the crossing intervals (share of the
    period) of a waveform whose DC is removed."""
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise StudyError(f"a period takes a whole number of periods from 1, not {periods!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise StudyError(f"time and values differ in shape ({time.shape} and {values.shape})")

    # rising zero crossings, linear between samples
    rising = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    before, after = values[rising], values[rising + 1]
    crossings = time[rising] - before * (time[rising + 1] - time[rising]) / (after - before)
    needed = STARTUP_CROSSINGS + periods + 1
    if len(crossings) < needed:
        raise StudyError(f"the waveform has {len(crossings)} rising zero crossings, and "
                         f"{needed} are needed for {periods} periods after start-up")

    # steady periods
    kept = crossings[STARTUP_CROSSINGS:]
    intervals = np.diff(kept)
    period = (kept[-1] - kept[0]) / len(intervals)
    share = (intervals.max() - intervals.min()) / period
    if share > spread:
        raise StudyError(f"the crossing intervals spread by {share * 100:.3g}% of their mean "
                         f"{period:.6g} s, more than {spread * 100:g}%")
    return float(period), len(crossings), float(share)


def _wave(vdd):
    # mid-rail stands for the DC, so that no run is needed to find it. any level inside the
    # swing gives the same steady period.
    return f"{WAVE} = v({node(0)}) - {spice(vdd / 2)}"


def fundamental_largest(table, where):
    """Raise unless the first harmonic of a fourier table is the largest above DC, which rules
    out a ring locked on a harmonic."""
    magnitudes = table.magnitudes[1:]
    if len(magnitudes) < 2:
        raise StudyError(f"{where}: the fourier table holds {len(magnitudes)} harmonics above DC")
    largest = int(np.argmax(magnitudes)) + 1
    if largest != 1:
        raise StudyError(f"{where}: harmonic {largest} of {table.frequency:.6g} Hz has magnitude "
                         f"{magnitudes[largest - 1]:.4g}, above the fundamental's "
                         f"{magnitudes[0]:.4g}")


def transient(temp, vdd, span):
    """Keywords of runs.tran for the reference at one temperature."""
    return {"tstep": span.step, "tstop": span.stop, "tmax": span.step, "save": [_wave(vdd)],
            "step": {"param": "TEMP", "method": "list", "values": [temp]}}


def job_temperature(deck, ring_name, temp, vdd, span):
    """Period, fundamental, crossings, spread and CPU seconds of the ring at one temperature.

    ngspice's fourier runs on the plot of the same transient, because a second run at the
    measured frequency would give the same waveform at twice the cost.
    """
    started = time.process_time()
    engine = pool.engine()
    where = f"ring {ring_name} at {temp:g} C"
    result = runs.tran(deck, **transient(temp, vdd, span), engine=engine)
    try:
        period, crossings, share = period_of(result.row("time"), result.row(WAVE))
    except StudyError as error:
        raise StudyError(f"{where}: {error}") from None

    # fourier of the last period
    lines = engine.output([f"set nfreqs={HARMONICS}", f"fourier {spice(1 / period)} {WAVE}"],
                          {"ring": ring_name, "temp": temp})
    table = runs.parse_fourier(lines, [WAVE])[WAVE]
    fundamental_largest(table, where)
    return {"period": period, "frequency": table.frequency, "crossings": crossings,
            "spread": share, "seconds": time.process_time() - started}


def prepared(ring, corner_names, build="build", wires=None):
    """The ring's deck for the corners asked, with its supply (V), its model file and the
    corners in the order of corner_names."""
    corner_names = list(corner_names)
    if not corner_names:
        raise StudyError(f"ring {ring.name}: no corner asked")
    unknown = sorted(set(corner_names) - set(flow.CORNERS))
    if unknown:
        raise StudyError(f"unknown corner {', '.join(unknown)}; known: {', '.join(flow.CORNERS)}")
    if len(set(corner_names)) != len(corner_names):
        raise StudyError(f"ring {ring.name}: a corner is asked twice in {corner_names}")

    # one deck for every temperature
    corners = [flow.CORNERS[name] for name in corner_names]
    if len({(corner.section, corner.vdd) for corner in corners}) != 1:
        raise StudyError(f"ring {ring.name}: corners {', '.join(corner_names)} differ in model "
                         "section or supply, and one deck serves only temperatures")
    settings, _, _ = flow.settings_for(corner_names[0], build)
    vdd = settings.corner.vdd
    text = deck_text(ring, model_line(settings.models, settings.corner.section), vdd, wires)
    return Deck.from_text(text, f"ring {ring.name}"), vdd, settings.models, corners


def jobs(ring, corner_names, build="build", wires=None):
    """Pool jobs of the ring's reference, one per corner, in the order of corner_names."""
    span = window(ring)
    deck, vdd, _, corners = prepared(ring, corner_names, build, wires)
    return [(job_temperature, (deck, ring.name, corner.temp, vdd, span)) for corner in corners]


def code_text():
    """The hash of each file whose code makes the reference's deck and commands or reads its
    period, one line each, read when asked."""
    files = [Path(__file__), DECK, Path(rings.__file__), Path(runs.__file__),
             Path(steps.__file__)]
    lines = []
    for path in files:
        try:
            data = path.read_bytes()
        except OSError as error:
            raise StudyError(f"the ring reference code {path} can't be read: {error}") from None
        lines.append(f"{path.name} {hashlib.sha256(data).hexdigest()}")
    return "\n".join(lines)


def job_stamps(ring, corner_names, build, wires=None):
    """The stamp of the ring's reference at each corner, in the order of corner_names.

    It runs as a pool job with an absolute build folder, because the engine that gives
    ngspice's version moves its process into its run folder.
    """
    span = window(ring)
    deck, vdd, models, corners = prepared(ring, corner_names, build, wires)
    section = spice_stamp.file_hash(models)
    code = code_text()
    version = pool.engine().version
    return [spice_stamp.stamp(deck.text, json.dumps(transient(corner.temp, vdd, span),
                                                    sort_keys=True), section, code, version)
            for corner in corners]


def simulate(ring, corner_names, build="build", wires=None, log=sys.stderr):
    """Reference of the ring at each corner, by corner name: period (s), ngspice's fundamental
    frequency (Hz), rising crossings, spread of the intervals and CPU seconds."""
    answers = pool.run(jobs(ring, corner_names, build, wires), Path(build) / "run",
                       f"ring {ring.name} reference", log)
    return dict(zip(corner_names, answers))


@dataclass(frozen=True)
class Sample:
    """The ring's deck on the mismatch section, drawn again for each sample."""

    ring: str
    text: str
    temp: float
    vdd: float
    span: Window

    def period(self, engine, number):
        seed = SEED_BASE + number
        point = {"ring": self.ring, "sample": number, "seed": seed}
        if engine.text != self.text:
            engine.load(self.text, f"ring {self.ring} on the mismatch section")
        engine.output([f"setseed {seed}", "mc_source"], point)
        step = spice(self.span.step)
        engine.run([f"option temp={spice(self.temp)}",
                    f"tran {step} {spice(self.span.stop)} 0 {step}"], point)
        wave = engine.vector(node(0), point) - self.vdd / 2
        try:
            period, _, _ = period_of(engine.vector("time", point), wave, MONTE_CARLO_PERIODS)
        except StudyError as error:
            raise StudyError(f"ring {self.ring} sample {number} (seed {seed}): {error}") from None
        return period


def job_sample(sample, number):
    started = time.process_time()
    period = sample.period(pool.engine(), number)
    return period, time.process_time() - started


def monte_carlo(ring, corner_name, count=100, build="build", log=sys.stderr):
    """Periods (s) of samples 0 to count - 1 of the whole ring at one corner, and the CPU
    seconds of each sample."""
    span = monte_carlo_window(ring)
    if corner_name not in flow.CORNERS:
        raise StudyError(f"unknown corner {corner_name}; known: {', '.join(flow.CORNERS)}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise StudyError(f"a Monte Carlo takes a whole number of samples from 1, not {count!r}")
    corner = flow.CORNERS[corner_name]
    entry = flow.cell_entries(names=[ring.cell])[0]
    models = samples.model_file(entry, Path(build).resolve() / "models")
    text = deck_text(ring, model_line(models, samples.SECTION), corner.vdd, None)
    sample = Sample(ring.name, text, corner.temp, corner.vdd, span)
    answers = pool.run([(job_sample, (sample, number)) for number in range(count)],
                       Path(build) / "run", f"ring {ring.name} Monte Carlo: {count} samples",
                       log)
    return [period for period, _ in answers], [seconds for _, seconds in answers]
