import sys
from pathlib import Path
from string import Template

import numpy as np

from ..char import flow
from ..char.bench import cell_netlist, model_line
from ..liberty.reader import cell_tables, read_library
from ..spice import pool, runs
from ..spice.deck import Deck
from ..spice.notation import spice
from . import StudyError, ramp_pulse, study

DECK = Path(__file__).resolve().parents[2] / "decks" / "power.sp"
CORNER = "tt_025C_1v80"
BOUND = 0.20
# each case names the cell, the switching input, the output, the side inputs held and the
# table entry (index_1, index_2). the far corner of inv_8 is where the output settles slowest
# within its window.
CASES = (
    ("sky130_fd_sc_hd__inv_8", "A", "Y", {}, (2, 2)),
    ("sky130_fd_sc_hd__inv_8", "A", "Y", {}, (-1, -1)),
    ("sky130_fd_sc_hd__nand3_1", "A", "Y", {"B": True, "C": True}, (2, 2)),
)
# input timing
START = 1e-9
SETTLE = 6e-9


def judge(cell, figure, written, simulated, bound=BOUND):
    for name, value in (("written", written), ("simulated", simulated)):
        if not isinstance(value, float) or not np.isfinite(value):
            raise StudyError(f"{cell} {figure}: no {name} value ({value!r})")
    if simulated == 0:
        raise StudyError(f"{cell} {figure}: the simulation gives exactly zero")
    error = (written - simulated) / abs(simulated)
    return {"cell": cell, "figure": figure, "written": written, "simulated": simulated,
            "error": error, "pass": abs(error) <= bound}


def _deck(entry, settings, levels, output, options=""):
    text, ports = cell_netlist(entry)
    vdd = settings.corner.vdd
    inputs = "\n".join(f"v{pin.lower()} {pin.lower()} 0 dc {spice(vdd if high else 0.0)}"
                       for pin, high in levels.items())
    template = Template(DECK.read_text())
    return Deck.from_text(template.substitute(
        cell=entry["name"], models=model_line(settings.models, settings.corner.section),
        netlist=text.rstrip(), options=options, vdd=spice(vdd), inputs=inputs,
        ports=" ".join(port.lower() for port in ports), output=output.lower()), entry["name"])


def _leakage(entry, settings, levels, output, load):
    """Every source's power (W) at an operating point of one input state, gmin at 1e-15."""
    vdd = settings.corner.vdd
    deck = _deck(entry, settings, levels, output, ".options gmin=1e-15")
    point = runs.op(deck, params=[("cload", load)], temp=settings.corner.temp)
    sources = {"vvpwr": vdd, "vvpb": vdd, "vvgnd": 0.0, "vvnb": 0.0}
    sources.update({f"v{name.lower()}": vdd if high else 0.0 for name, high in levels.items()})
    return sum(-level * float(point.row(f"i({source})")[0]) for source, level in sources.items())


def _simulate(entry, settings, pin, output, side, slew, load, state):
    """Energy of the output's falling and rising edge (J), and the leakage (W) of state."""
    vdd = settings.corner.vdd
    ramps = tuple(settings.thresholds.full_swing(slew, edge) for edge in ("rise", "fall"))
    levels = {**{name: False for name in entry["inputs"]}, **side}
    deck = _deck(entry, settings, levels, output)
    waveform, fall_at, stop = ramp_pulse(vdd, START, ramps, SETTLE)
    step = min(*ramps, 20e-12) / 20
    result = runs.tran(deck, step, stop, tmax=step, params=[("cload", load)],
                       stimuli={f"v{pin.lower()}": waveform}, temp=settings.corner.temp)
    time = result.row("time")
    supply = -(result.row("i(vvpwr)") + result.row("i(vvpb)"))
    vout = result.row(f"v({output.lower()})")

    # window energies less leakage
    energies = {}
    for start, end, high in ((START, fall_at, True), (fall_at, time[-1], False)):
        inside = (time >= start) & (time <= end)
        span, current = time[inside], supply[inside]
        charge = float(np.sum(np.diff(span) * (current[:-1] + current[1:]) / 2))
        static = _leakage(entry, settings, {**levels, pin: high}, output, load)
        rose = vout[inside][0] < vdd / 2 < vout[inside][-1]
        energy = vdd * charge - static * (span[-1] - span[0])
        energies["rise" if rose else "fall"] = energy - (load * vdd * vdd if rose else 0.0)
    if set(energies) != {"rise", "fall"}:
        raise StudyError(f"{entry['name']}: the output did not switch both ways")

    leakage = _leakage(entry, settings, {**levels, **state}, output, load)
    return energies["fall"], energies["rise"], leakage


@study("power")
def main(library="build/lib", build="build", corners=None):
    if corners and corners != [CORNER]:
        raise StudyError(f"the power study runs at {CORNER} only")
    return run(library, build)


def run(library_folder="lib", build="build", log=sys.stdout):
    path = flow.library_file(library_folder, CORNER)
    if not path.is_file():
        raise StudyError(f"no library at {path}")
    tree = read_library(path)
    names = sorted({name for name, *_ in CASES})
    settings, entries, _ = flow.settings_for(CORNER, build, names)
    entries = {entry["name"]: entry for entry in entries}
    jobs, written = [], []
    for name, pin, output, side, (i, j) in CASES:
        cell = cell_tables(tree, name, path)
        powers = [power for power in cell.pin(output).internal_powers
                  if power.related_pin == pin and power.when is None]
        if len(powers) != 1:
            raise StudyError(f"{name}: {len(powers)} internal_power groups from {pin} "
                             "without when, not 1")
        [power] = powers
        if not cell.leakages:
            raise StudyError(f"{name} has no leakage_power group")
        leakage = cell.leakages[0]
        state = {term.lstrip("!"): not term.startswith("!") for term in leakage.when.split("&")}
        slew = power.rise_power.index_1[i] * 1e-9
        load = power.rise_power.index_2[j] * 1e-12
        jobs.append((_simulate, (entries[name], settings, pin, output, side, slew, load, state)))
        written.append((name, power.fall_power.values[i][j] * 1e-12,
                        power.rise_power.values[i][j] * 1e-12, leakage, slew, load))
    simulated = pool.run(jobs, Path(build) / "run", "power study", sys.stderr)

    results = []
    for (name, fall, rise, leakage, slew, load), (own_fall, own_rise, own_leakage) in \
            zip(written, simulated):
        results += [judge(name, "fall_power", fall, own_fall),
                    judge(name, "rise_power", rise, own_rise),
                    judge(name, f"leakage_power when {leakage.when}", leakage.value * 1e-9,
                          own_leakage)]
        for row, (unit, scale, where) in zip(results[-3:], (
                ("fJ", 1e15, f" at {slew * 1e12:.1f} ps, {load * 1e15:.2f} fF"),
                ("fJ", 1e15, f" at {slew * 1e12:.1f} ps, {load * 1e15:.2f} fF"),
                ("pW", 1e12, ""))):
            print(f"power {name} {row['figure']}{where}: written {row['written'] * scale:.4g} "
                  f"{unit}, own simulation {row['simulated'] * scale:.4g} {unit} "
                  f"({row['error'] * 100:+.1f}%, bound {BOUND * 100:.0f}%) "
                  f"{'pass' if row['pass'] else 'MISS'}", file=log)
    return results
