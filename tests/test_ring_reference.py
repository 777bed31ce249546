import io
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from index_sigma.char import flow
from index_sigma.char.bench import Corner
from index_sigma.ring.rings import RINGS, SINGLE_INPUT, STAGES, Ring
from index_sigma.spice import pool, runs
from index_sigma.spice.notation import spice
from index_sigma.studies import StudyError, ring
from index_sigma.studies import ring_reference as reference

PERIOD = 0.6883e-9
NEEDED = reference.STARTUP_CROSSINGS + reference.PERIODS + 1


def uneven_times(stop, gap, seed=7):
    """Sample times from 0 past stop, with gaps drawn between 0.2 and 1.8 of gap."""
    gaps = np.random.default_rng(seed).uniform(0.2 * gap, 1.8 * gap, int(stop / gap * 1.2) + 10)
    times = np.concatenate([[0.0], np.cumsum(gaps)])
    return times[:np.searchsorted(times, stop) + 1]


def square(crossings, edge):
    """A +-1 V wave that rises through zero at each crossing and falls halfway to the next,
    with linear edges of width edge, sampled unevenly at most edge / 2 apart."""
    breaks, levels = [0.0], [-1.0]
    for rise, next_rise in zip(crossings, crossings[1:]):
        fall = (rise + next_rise) / 2
        breaks += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [-1.0, 1.0, 1.0, -1.0]
    breaks += [crossings[-1] - edge / 2, crossings[-1] + edge / 2]
    levels += [-1.0, 1.0]
    times = uneven_times(crossings[-1] + edge, edge / 4)
    return times, np.interp(times, breaks, levels)


def steady_crossings(count, period=PERIOD, first=0.3e-9):
    return first + period * np.arange(count)


# period of made-up waveforms

def test_period_of_an_unevenly_sampled_sine():
    time = uneven_times(30 * PERIOD, PERIOD / 5000)
    values = 0.9 * np.sin(2 * math.pi * time / PERIOD + 1.0)
    period, crossings, spread = reference.period_of(time, values)
    assert period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert crossings == 30 and spread < 1e-6


def test_period_of_a_square_wave_with_linear_edges():
    time, values = square(steady_crossings(30), edge=20e-12)
    period, crossings, _ = reference.period_of(time, values)
    assert period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert crossings == 30


def test_startup_crossings_are_dropped():
    # a first period 5% long is left out, and the spread is of the steady periods only
    first = 0.1e-9
    crossings = np.concatenate([[first], steady_crossings(NEEDED - 1, first=first + 1.05 * PERIOD)])
    period, _, spread = reference.period_of(*square(crossings, edge=20e-12))
    assert period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert spread < 1e-9


# rings that do not run

def test_a_flat_waveform_has_no_crossing():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(StudyError, match=f"has 0 rising zero crossings, and {NEEDED} are needed"):
        reference.period_of(time, np.full_like(time, -0.02))


def test_a_ring_that_settles_below_mid_rail_has_five_crossings():
    # the ringing dies away below the -0.1 V offset after its fifth peak (exp(-2.1) = 0.12,
    # exp(-2.6) = 0.07)
    time = np.linspace(0, 30 * PERIOD, 30001)
    values = -0.1 + np.exp(-time / (2 * PERIOD)) * np.sin(2 * math.pi * time / PERIOD)
    with pytest.raises(StudyError, match="has 5 rising zero crossings"):
        reference.period_of(time, values)


@pytest.mark.parametrize("count, passes", [(NEEDED, True), (NEEDED - 1, False)])
def test_the_window_must_hold_20_periods_after_startup(count, passes):
    wave = square(steady_crossings(count), edge=20e-12)
    if passes:
        assert reference.period_of(*wave)[1] == count
    else:
        with pytest.raises(StudyError, match=f"has {count} rising zero crossings"):
            reference.period_of(*wave)


# spread of the crossing intervals

@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
def test_intervals_may_spread_by_1_percent_of_their_mean(share, passes):
    # one steady interval is long by x, so that x over the mean (1 + x / n) is the share
    count = NEEDED + 6
    intervals = count - 1 - reference.STARTUP_CROSSINGS
    longer = share / (1 - share / intervals)
    crossings = steady_crossings(count)
    crossings[12:] += longer * PERIOD
    wave = square(crossings, edge=20e-12)
    if passes:
        assert reference.period_of(*wave)[2] == pytest.approx(share, rel=1e-6)
    else:
        with pytest.raises(StudyError, match=r"spread by 1\.01% of their mean"):
            reference.period_of(*wave)


# harmonic lock

def fourier_table(magnitudes):
    lines = ["Fourier analysis for ring:",
             f"  No. Harmonics: {len(magnitudes)}, THD: 1 %, Gridsize: 200, "
             "Interpolation Degree: 1",
             "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase",
             "-------- ---------   ---------   -----       ---------   -----------"]
    lines += [f" {number} {number * 1.45e9:g} {value:g} 0 {value / magnitudes[1]:g} 0"
              for number, value in enumerate(magnitudes)]
    return runs.parse_fourier(lines, ["ring"])["ring"]


@pytest.mark.parametrize("magnitudes, largest", [([0.01, 1.1, 0.3, 0.2], None),
                                                 ([0.01, 0.3, 1.1, 0.2], 2),
                                                 ([0.01, 0.3, 0.2, 1.1], 3)])
def test_the_fundamental_must_be_the_largest_harmonic(magnitudes, largest):
    table = fourier_table(magnitudes)
    if largest is None:
        reference.fundamental_largest(table, "ring")
    else:
        with pytest.raises(StudyError, match=f"harmonic {largest} of"):
            reference.fundamental_largest(table, "ring")


def test_a_fourier_table_of_dc_and_one_harmonic_fails():
    with pytest.raises(StudyError, match="holds 1 harmonics above DC"):
        reference.fundamental_largest(fourier_table([0.01, 1.1]), "ring")


# deck text

MODELS = '.include "models.spice"'


def instance_lines(text):
    return [line.split() for line in text.splitlines() if re.match(r"x\d+ ", line)]


def test_deck_of_the_inv_8_ring_with_its_wires():
    wires = [float(f"{stage}e-15") for stage in range(STAGES)]
    text = reference.deck_text(RINGS["inv_8"], MODELS, 1.8, wires)
    lines = text.splitlines()
    assert lines[0] == f"* index-sigma ring reference: {STAGES} stages of sky130_fd_sc_hd__inv_8"
    assert lines[1] == MODELS
    assert instance_lines(text) == [
        [f"x{stage}", f"out{(stage - 1) % STAGES}", "vgnd", "vgnd", "vpwr", "vpwr",
         f"out{stage}", "sky130_fd_sc_hd__inv_8"] for stage in range(STAGES)]
    capacitors = [line.split() for line in lines if line.startswith("cwire")]
    assert capacitors == [[f"cwire{stage}", f"out{stage}", "0", spice(wires[stage])]
                          for stage in range(1, STAGES)]
    assert "vvpwr vpwr 0 1.8" in lines and ".ic v(out0)=0" in lines


def test_tied_pins_share_the_previous_stage_output():
    text = reference.deck_text(RINGS["nand3_1_tied"], MODELS, 1.8, None)
    assert "xnand A A A VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand3_1" in text
    assert len(instance_lines(text)) == STAGES and "cwire" not in text

    # the same ring with the kit cell, its B and C joined to A in the deck
    text = reference.deck_text(SINGLE_INPUT["nand3_1_tied"], MODELS, 1.8, None)
    for stage, words in enumerate(instance_lines(text)):
        previous = f"out{(stage - 1) % STAGES}"
        assert words[1:4] == [previous] * 3 and words[-2:] == [f"out{stage}",
                                                               "sky130_fd_sc_hd__nand3_1"]


def test_mux2_4_stages_hold_a0_high_and_a1_low():
    text = reference.deck_text(RINGS["mux2_4"], MODELS, 1.8, None)
    for stage, words in enumerate(instance_lines(text)):
        assert words == [f"x{stage}", "vpwr", "vgnd", f"out{(stage - 1) % STAGES}", "vgnd",
                         "vgnd", "vpwr", "vpwr", f"out{stage}", "sky130_fd_sc_hd__mux2_4"]


@pytest.mark.parametrize("wires, words", [
    ([0.0] * (STAGES - 1), f"lists {STAGES - 1} capacitances"),
    ([0.0] * (STAGES + 1), f"lists {STAGES + 1} capacitances"),
    ([0.0] * 5 + [-1e-15] + [0.0] * 7, "wire of stage 5 is -1e-15"),
    ([0.0] * 12 + [float("nan")], "wire of stage 12 is nan"),
    ("5f", "not '5f'")])
def test_a_wrong_wire_list_fails(wires, words):
    with pytest.raises(StudyError, match=words):
        reference.deck_text(RINGS["inv_8"], MODELS, 1.8, wires)


def test_corners_of_another_supply_or_a_ring_without_window_fail(monkeypatch):
    monkeypatch.setitem(flow.CORNERS, "ss_n40C_1v60", Corner("ss_n40C_1v60", "ss", 1.6, -40.0))
    with pytest.raises(StudyError, match="differ in model section or supply"):
        reference.simulate(RINGS["inv_8"], ["tt_027C_1v80", "ss_n40C_1v60"])
    with pytest.raises(StudyError, match="unknown corner ff_027C"):
        reference.simulate(RINGS["inv_8"], ["ff_027C"])
    with pytest.raises(StudyError, match="no transient window"):
        reference.simulate(SINGLE_INPUT["nand3_1_tied"], ["tt_027C_1v80"])


# ngspice runs

def test_the_inv_8_ring_starts_and_oscillates(tmp_path, monkeypatch):
    # a coarse step keeps the run short. the reference window gives 688.4 ps at 1 ps.
    monkeypatch.setitem(reference.WINDOWS, "inv_8", reference.Window(17e-9, 8e-12))
    answer = reference.simulate(RINGS["inv_8"], ["tt_027C_1v80"], tmp_path, log=io.StringIO())
    figures = answer["tt_027C_1v80"]
    assert 650e-12 < figures["period"] < 730e-12
    assert figures["frequency"] == pytest.approx(1 / figures["period"], rel=1e-4)
    assert figures["crossings"] >= NEEDED and figures["spread"] < reference.SPREAD


def test_a_ring_of_positive_unate_stages_never_starts(tmp_path, monkeypatch):
    # S to X with A0 low and A1 high follows S, so 13 stages settle and nothing oscillates
    latch = Ring("mux2_4_follower", "sky130_fd_sc_hd__mux2_4", "S", "X",
                 levels=(("A0", 0), ("A1", 1)))
    monkeypatch.setitem(reference.WINDOWS, latch.name, reference.Window(5e-9, 20e-12))
    with pytest.raises(StudyError, match="ring mux2_4_follower at 27 C: the waveform has 0 "
                                         "rising zero crossings"):
        reference.simulate(latch, ["tt_027C_1v80"], tmp_path, log=io.StringIO())


def test_monte_carlo_samples_differ(tmp_path, monkeypatch):
    monkeypatch.setitem(reference.MONTE_CARLO_WINDOWS, "inv_8", reference.Window(7e-9, 10e-12))
    periods, seconds = reference.monte_carlo(RINGS["inv_8"], "tt_027C_1v80", 2, tmp_path,
                                             log=io.StringIO())
    assert all(650e-12 < period < 730e-12 for period in periods)
    assert periods[0] != periods[1] and all(value > 0 for value in seconds)


# stamps of the references, made without a transient

WHOLE = ring.cases(list(RINGS), list(ring.CORNERS))
LIBRARY = Path(__file__).resolve().parents[1] / "lib"


@pytest.fixture(scope="module")
def stamped(tmp_path_factory):
    """A build folder and the current stamp of every reference of the whole study."""
    build = tmp_path_factory.mktemp("build")
    return build, ring.stamps_of(WHOLE, build, io.StringIO())


def commit(folder, stamps):
    """A committed file of made-up periods with the given stamps."""
    references = {key: {"period": 1e-9 + number * 1e-12, "frequency": 1e9, "crossings": 30,
                        "spread": 1e-5, "stamp": value}
                  for number, (key, value) in enumerate(sorted(stamps.items()))}
    path = Path(folder) / ring.COMMITTED
    ring.write_committed(path, references, "test")
    return path


def stamp_check(path, build, runs=WHOLE):
    return ring.check_stamps(ring.read_committed(path), runs, build, path, io.StringIO())


def problems_of(error):
    return str(error.value).splitlines()[1:]


def test_unchanged_references_keep_their_stamps(stamped, tmp_path):
    build, stamps = stamped
    assert len(stamps) == 11 and len(set(stamps.values())) == 11
    log = io.StringIO()
    path = commit(tmp_path, stamps)
    assert ring.check_stamps(ring.read_committed(path), WHOLE, build, path, log) == stamps
    assert log.getvalue().startswith("ring: 11 reference stamps as committed (")

    # the same references stamped from another build folder
    assert ring.stamps_of(WHOLE, tmp_path / "elsewhere" / "build", io.StringIO()) == stamps


@pytest.mark.parametrize("name, count", [("inv_8", 5), ("mux2_4", 3)])
def test_a_changed_ring_deck_fails_the_references_of_that_ring(stamped, tmp_path, monkeypatch,
                                                                name, count):
    build, stamps = stamped
    original = reference.deck_text

    def changed(ring_of_deck, models_line, vdd, wires):
        text = original(ring_of_deck, models_line, vdd, wires)
        if ring_of_deck.name == name:
            text = text.replace("\n.ic ", "\n* changed\n.ic ")
        return text

    monkeypatch.setattr(reference, "deck_text", changed)
    with pytest.raises(StudyError, match="is stale; make lib writes it again") as error:
        stamp_check(commit(tmp_path, stamps), build)
    problems = problems_of(error)
    assert len(problems) == count
    assert all(line.startswith(f"  ring {name} ") and "differs from the current" in line
               for line in problems)
    if name == "inv_8":
        assert any(line.startswith("  ring inv_8 tt_027C_1v80 (wire 25 5 5 5 5 5 5 5 5 5 5 5 5 "
                                   "fF by stage): committed stamp") for line in problems)


def test_a_changed_deck_template_fails_every_reference(stamped, tmp_path, monkeypatch):
    build, stamps = stamped
    path = commit(tmp_path, stamps)

    # the template copied unchanged into another folder
    copy = tmp_path / "decks" / "ring.sp"
    copy.parent.mkdir()
    copy.write_text(reference.DECK.read_text())
    monkeypatch.setattr(reference, "DECK", copy)
    assert stamp_check(path, build) == stamps

    copy.write_text(copy.read_text().replace(".ic v(${start})=0", ".ic v(${start})=0.1"))
    with pytest.raises(StudyError) as error:
        stamp_check(path, build)
    assert len(problems_of(error)) == 11


def test_a_changed_transient_fails_the_references_of_that_ring(stamped, tmp_path, monkeypatch):
    build, stamps = stamped
    path = commit(tmp_path, stamps)
    references = ring.read_committed(path)
    monkeypatch.setitem(reference.WINDOWS, "mux2_4", reference.Window(140e-9, 4e-12))
    with pytest.raises(StudyError) as error:
        ring.check_stamps(references, WHOLE, build, path, io.StringIO())
    assert [line.split(" (")[0] for line in problems_of(error)] == [
        f"  ring mux2_4 {corner}" for corner in sorted(ring.CORNERS)]


def test_a_changed_model_section_fails_every_reference(stamped, tmp_path, monkeypatch):
    build, stamps = stamped
    original = flow.settings_for

    def changed(corner_name, build_folder="build", names=None):
        settings, entries, header = original(corner_name, build_folder, names)
        copy = tmp_path / "models" / Path(settings.models).name
        copy.parent.mkdir(exist_ok=True)
        copy.write_text(Path(settings.models).read_text() + "* one line more\n")
        return replace(settings, models=str(copy)), entries, header

    monkeypatch.setattr(flow, "settings_for", changed)
    with pytest.raises(StudyError) as error:
        stamp_check(commit(tmp_path, stamps), build)
    assert len(problems_of(error)) == 11


def test_another_ngspice_version_fails_every_reference(stamped, tmp_path, monkeypatch):
    build, stamps = stamped

    class OtherVersion:
        version = "44"

    monkeypatch.setattr(pool, "engine", OtherVersion)
    with pytest.raises(StudyError) as error:
        stamp_check(commit(tmp_path, stamps), build)
    assert len(problems_of(error)) == 11


def test_a_missing_stamp_fails_naming_its_reference(stamped, tmp_path):
    build, stamps = stamped
    path = commit(tmp_path, stamps)
    key = ring.key_of("mux2_4", "tt_n40C_1v80", [0.0] * STAGES)
    path.write_text(path.read_text().replace(f'stamp = "{stamps[key]}"\n', ""))
    with pytest.raises(StudyError) as error:
        stamp_check(path, build)
    assert problems_of(error) == [
        "  ring mux2_4 tt_n40C_1v80 (wire 0 fF at every stage): no stamp committed"]


def test_a_committed_reference_that_the_study_does_not_run_fails(stamped, tmp_path):
    build, stamps = stamped
    extra = ring.key_of("inv_8", "tt_125C_1v80", [0.005] * STAGES)
    with pytest.raises(StudyError) as error:
        stamp_check(commit(tmp_path, {**stamps, extra: "0" * 64}), build)
    assert problems_of(error) == ["  ring inv_8 tt_125C_1v80 (wire 5 fF at every stage): no "
                                  "current reference to stamp"]


def cut_library(folder, stamps):
    """A library folder of the committed libraries and a committed file with these stamps."""
    folder.mkdir()
    for corner in ring.CORNERS:
        (folder / corner).symlink_to(LIBRARY / corner)
    return commit(folder, stamps)


def test_the_cut_run_of_the_planted_fault_checks_the_stamps_of_its_ring(stamped, tmp_path):
    build, stamps = stamped
    tied = ring.key_of("nand3_1_tied", "tt_027C_1v80", [0.0] * STAGES)
    inv_8 = ring.key_of("inv_8", "tt_027C_1v80", [0.0] * STAGES)
    cut = {"cells": ["index_sigma_nand3_1_tied"], "corners": ["tt_027C_1v80"]}

    # a stale reference of another ring leaves the cut run to judge its own
    library = tmp_path / "lib"
    cut_library(library, {**stamps, inv_8: "0" * 64})
    rows = ring.main(library=str(library), build=str(build), log=io.StringIO(), **cut)
    assert [(row["ring"], row["corner"]) for row in rows] == [("nand3_1_tied", "tt_027C_1v80")]

    library = tmp_path / "stale"
    cut_library(library, {**stamps, tied: "0" * 64})
    with pytest.raises(StudyError, match=r"ring nand3_1_tied tt_027C_1v80 \(wire 0 fF at every "
                                         r"stage\): committed stamp 000000000000 differs"):
        ring.main(library=str(library), build=str(build), log=io.StringIO(), **cut)
