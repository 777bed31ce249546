import io
import math
import re

import numpy as np
import pytest

from index_sigma.char import flow
from index_sigma.char.bench import Corner
from index_sigma.ring.rings import RINGS, SINGLE_INPUT, STAGES, Ring
from index_sigma.spice import runs
from index_sigma.spice.notation import spice
from index_sigma.studies import StudyError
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
