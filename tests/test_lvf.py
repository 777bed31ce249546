import json
import math
import tomllib
from dataclasses import replace

import numpy as np
import pytest

from index_sigma.char import flow, kit, lvf, nldm, samples
from index_sigma.char.bench import Corner, Thresholds
from index_sigma.char.logic import Arc, TimingGroup
from index_sigma.char.samples import Point
from index_sigma.liberty.edit import subset
from index_sigma.liberty.grammar import parse_text
from index_sigma.liberty.header import format_number, read_header
from index_sigma.liberty.reader import cell_tables
from index_sigma.liberty.tree import Attribute, Group, LibertyError, format_liberty
from index_sigma.liberty.writer import (Cell, Library, OperatingConditions, Pin, Table, Timing,
                                        library_text, write_library)
from index_sigma.studies import StudyError
from index_sigma.studies import sigma as study_sigma

CORNER = "tt_027C_1v80"
TEMP = 27.0
SETTINGS = nldm.Settings(Corner(CORNER, "tt", 1.8, TEMP), Thresholds(), "unused")
ARC = Arc("A", "Y", "negative_unate", ())
ONE_STATE = TimingGroup("A", "Y", "negative_unate", (ARC,), False)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
INV = "sky130_fd_sc_hd__inv_8"


def spread(mean, sigma):
    """Two samples whose early and late sigma are both sigma."""
    return np.array([mean - sigma, mean + sigma])


def skewed(mean, sigma):
    """Three samples, two of them sigma below the mean and one 2 * sigma above it."""
    return np.array([mean - sigma, mean - sigma, mean + 2 * sigma])


# early and late sigma of skewed() over its sigma: sqrt(2 * (1 + 1) / 3) and sqrt(2 * 4 / 3)
SKEWED_EARLY = math.sqrt(4 / 3)
SKEWED_LATE = math.sqrt(8 / 3)


# early and late reduction

REDUCTIONS = [pytest.param(lvf.early_late, lvf.LvfError, id="char"),
              pytest.param(study_sigma.early_late, StudyError, id="study")]


@pytest.mark.parametrize("early_late, error", REDUCTIONS)
def test_early_and_late_match_the_hand_figures(early_late, error):
    # mean 4: 1, 2, 3 lie 3, 2, 1 under it (squares 14), 5, 9 lie 1, 5 over (squares 26),
    # and 4 on neither side, over 6 samples
    samples = [1.0, 2.0, 3.0, 4.0, 5.0, 9.0]
    for order in (samples, samples[::-1]):
        early, late = early_late(order)
        assert early == pytest.approx(math.sqrt(2 * 14 / 6), rel=1e-12)
        assert late == pytest.approx(math.sqrt(2 * 26 / 6), rel=1e-12)

    # the same in seconds
    early, late = early_late([value * 1e-12 for value in samples])
    assert early == pytest.approx(math.sqrt(2 * 14 / 6) * 1e-12, rel=1e-12, abs=0)
    assert late == pytest.approx(math.sqrt(2 * 26 / 6) * 1e-12, rel=1e-12, abs=0)


# 99 made-up delays (s), drawn once from a fixed seed
DELAYS = np.random.default_rng(7).normal(50e-12, 2e-12, 99).tolist()


@pytest.mark.parametrize("early_late, error", REDUCTIONS)
@pytest.mark.parametrize("others", [[1.0, 2.0, 3.0, 5.0, 9.0], DELAYS], ids=["hand", "delays"])
def test_a_sample_crossing_the_mean_moves_neither_sigma_by_a_jump(early_late, error, others):
    centre = math.fsum(others) / len(others)
    step = 1e-9 * float(np.std(others))
    below, above = others + [centre - step], others + [centre + step]
    assert below[-1] < np.mean(below) and above[-1] > np.mean(above)

    before, after = early_late(below), early_late(above)
    for old, new in zip(before, after):
        assert old > 0
        assert abs(new - old) < 1e-3 * old


@pytest.mark.parametrize("early_late, error", REDUCTIONS)
@pytest.mark.parametrize("samples", [
    [1.0, 2.0, 3.0, 4.0, 5.0, 9.0], [1.0, 1.0, 1.0, 4.0], [9.0, 1.0], [1.0, 2.0, 6.0],
    skewed(50e-12, 1e-12).tolist(), DELAYS,
    np.random.default_rng(11).lognormal(np.log(80e-12), 0.3, 100).tolist()],
    ids=["hand", "ties", "two", "odd", "skewed", "delays", "lognormal"])
def test_early_and_late_squared_average_to_the_variance(early_late, error, samples):
    early, late = early_late(samples)
    assert (early ** 2 + late ** 2) / 2 == pytest.approx(np.var(samples, ddof=0), rel=1e-12,
                                                        abs=0)


SHAPES = [
    # mean 1.75: three samples 0.75 under it, one 2.25 over
    pytest.param([1.0, 1.0, 1.0, 4.0], math.sqrt(2 * 3 * 0.75 ** 2 / 4),
                 math.sqrt(2 * 2.25 ** 2 / 4), id="ties"),
    # mean 3: both 3s on neither side, 1 and 5 lie 2 off it
    pytest.param([1.0, 3.0, 3.0, 5.0], math.sqrt(2 * 4 / 4), math.sqrt(2 * 4 / 4),
                 id="ties_on_the_mean"),
    # mean 3: 1 and 2 lie 2 and 1 under it, 6 lies 3 over
    pytest.param([1.0, 2.0, 6.0], math.sqrt(2 * 5 / 3), math.sqrt(2 * 9 / 3), id="odd"),
    # mean 1: three samples 1 under it, one 3 over
    pytest.param([0.0, 0.0, 0.0, 4.0], math.sqrt(2 * 3 / 4), math.sqrt(2 * 9 / 4),
                 id="one_above"),
    pytest.param([4.0, 4.0, 4.0, 0.0], math.sqrt(2 * 9 / 4), math.sqrt(2 * 3 / 4),
                 id="one_below"),
    # mean 3: 1 lies 2 under it, 5 lies 2 over
    pytest.param([1.0, 5.0], math.sqrt(2 * 4 / 2), math.sqrt(2 * 4 / 2), id="two"),
]


@pytest.mark.parametrize("early_late, error", REDUCTIONS)
@pytest.mark.parametrize("samples, early, late", SHAPES)
def test_early_and_late_of_awkward_sets_match_the_hand_figures(early_late, error, samples,
                                                               early, late):
    found = early_late(samples)
    assert found == pytest.approx((early, late), rel=1e-12, abs=0)

    # every sample nudged either way moves neither sigma by a jump
    step = 1e-9 * max(early, late)
    for number in range(len(samples)):
        for sign in (-1, 1):
            nudged = list(samples)
            nudged[number] += sign * step
            for old, new in zip(found, early_late(nudged)):
                assert abs(new - old) < 1e-3 * old


@pytest.mark.parametrize("early_late, error", REDUCTIONS)
@pytest.mark.parametrize("value, count", [(0.7, 6), (0.1, 3), (5.123e-11, lvf.SAMPLES)],
                         ids=["six", "three", "delays"])
def test_equal_samples_have_no_sigma(early_late, error, value, count):
    assert early_late([value] * count) == (0.0, 0.0)

    # one of them nudged by step: the other n - 1 lie step / n on one side of the mean and it
    # lies (n - 1) * step / n on the other
    step = 1e-6 * value
    near = math.sqrt(2 * (count - 1) / count ** 3) * step
    far = math.sqrt(2 * (count - 1) ** 2 / count ** 3) * step
    up = early_late([value] * (count - 1) + [value + step])
    down = early_late([value] * (count - 1) + [value - step])
    assert up == pytest.approx((near, far), rel=1e-6, abs=0)
    assert down == pytest.approx((far, near), rel=1e-6, abs=0)


@pytest.mark.parametrize("early_late, error", REDUCTIONS)
@pytest.mark.parametrize("samples", [[], [1e-12], [1e-12, math.nan, 2e-12],
                                     [1e-12, math.inf, 2e-12], [1e-12, -math.inf],
                                     [1e-12, None, 2e-12]],
                         ids=["none", "one", "nan", "inf", "minus_inf", "None"])
def test_a_missing_or_bad_sample_is_an_error(early_late, error, samples):
    with pytest.raises(error):
        early_late(samples)


@pytest.mark.parametrize("samples", [[1e-12, "x", 2e-12], ["1e-12", "2e-12", "4e-12"]],
                         ids=["word", "number_text"])
@pytest.mark.parametrize("early_late, error", [
    pytest.param(lvf.early_late, lvf.LvfError, id="char"),
    pytest.param(study_sigma.early_late, StudyError, id="study")])
def test_a_string_sample_is_an_error(early_late, error, samples):
    with pytest.raises(error):
        early_late(samples)


# written index and probes

def test_written_value_is_the_ten_digit_text():
    value = 1.2345678901234e-10
    assert lvf.written(value, lvf.NS) == pytest.approx(1.23456789e-10, rel=1e-15, abs=0)
    assert lvf.written(value, lvf.NS) != value
    for value, scale in ((1.2345678901234e-10, lvf.NS), (3.3333333333333e-14, lvf.PF)):
        once = lvf.written(value, scale)
        assert lvf.written(once, scale) == once
        assert format_number(once * scale) == format_number(value * scale)


def test_base_index_spans_the_ranges_at_written_values():
    slews, loads = lvf.base_index(SETTINGS, 60e-15)
    assert len(slews) == len(loads) == SETTINGS.points
    assert slews[0] == pytest.approx(10e-12, rel=1e-12, abs=0)
    assert slews[-1] == pytest.approx(1.5e-9, rel=1e-12, abs=0)
    assert loads[0] == pytest.approx(0.5e-15, rel=1e-12, abs=0)
    assert loads[-1] == pytest.approx(60e-15, rel=1e-12, abs=0)
    for axis, scale in ((slews, lvf.NS), (loads, lvf.PF)):
        assert all(after > before for before, after in zip(axis, axis[1:]))
        assert all(lvf.written(value, scale) == value for value in axis)

        # geometric to the written precision
        ratios = [after / before for before, after in zip(axis, axis[1:])]
        assert max(ratios) == pytest.approx(min(ratios), rel=1e-8)


def test_probes_are_the_written_centres_of_every_index_cell():
    slews = [1e-11, 3e-11, 1e-10]
    loads = [1e-15, 4e-15, 1e-14, 5e-14]
    found = lvf.probes(slews, loads)
    assert sorted(cell for _, cell in found) == [(i, j) for i in range(2) for j in range(3)]
    centres = dict((cell, point) for point, cell in found)
    assert centres[(0, 0)] == pytest.approx((2e-11, 2.5e-15), rel=1e-12, abs=0)
    assert centres[(1, 2)] == pytest.approx((6.5e-11, 3e-14), rel=1e-12, abs=0)
    for (slew, load), (i, j) in found:
        assert slews[i] < slew < slews[i + 1] and loads[j] < load < loads[j + 1]
        assert lvf.written(slew, lvf.NS) == slew and lvf.written(load, lvf.PF) == load


# sigma tables of a group

def _key(arc, slew, load):
    return Point(CORNER, TEMP, arc.label, slew, load).key


def test_group_sigmas_take_each_entry_from_its_own_point():
    slews, loads = [1e-11, 1e-10], [1e-15, 1e-14]
    scale = {"cell_rise": 1.0, "cell_fall": 1.5, "rise_transition": 0.5, "fall_transition": 0.7}

    # every corner differs, and [0][1] differs from [1][0]
    base = [[1e-13, 4e-13], [2e-13, 5e-13]]
    samples = {_key(ARC, slew, load): {table: skewed(50e-12, base[i][j] * scale[table])
                                       for table in TABLES}
               for i, slew in enumerate(slews) for j, load in enumerate(loads)}
    sigmas, floored, _ = lvf.group_sigmas(ONE_STATE, CORNER, TEMP, slews, loads, samples, {})
    assert sorted(sigmas) == sorted((table, kind) for table in TABLES for kind in lvf.KINDS)
    for table in TABLES:
        for i in range(2):
            for j in range(2):
                sigma = base[i][j] * scale[table]
                assert sigmas[(table, "early")][i][j] == pytest.approx(SKEWED_EARLY * sigma,
                                                                       rel=1e-9, abs=0)
                assert sigmas[(table, "late")][i][j] == pytest.approx(SKEWED_LATE * sigma,
                                                                      rel=1e-9, abs=0)
        assert floored[table] == [[False] * 2] * 2


# probe check

def _probed(table, offset):
    """An LVF result on a 3 by 2 index whose sigma at the probe of index cell (1, 0) is the
    interpolated one plus offset on one table, with the samples it was built from."""
    slews, loads = [1e-11, 1e-10, 1e-9], [1e-15, 1e-14]
    corner = {"cell_rise": [[1e-12, 2e-12], [3e-12, 5e-12], [4e-12, 9e-12]],
              "cell_fall": [[2e-12, 2e-12], [2e-12, 3e-12], [6e-12, 7e-12]],
              "rise_transition": [[0.5e-12, 1e-12], [1e-12, 2e-12], [2e-12, 4e-12]],
              "fall_transition": [[0.4e-12, 0.6e-12], [1e-12, 1.1e-12], [3e-12, 3e-12]]}
    samples = {_key(ARC, slew, load): {name: spread(50e-12, corner[name][i][j])
                                       for name in TABLES}
               for i, slew in enumerate(slews) for j, load in enumerate(loads)}
    for (slew, load), (i, j) in lvf.probes(slews, loads):
        values = {}
        for name in TABLES:
            rows = corner[name]
            centre = (rows[i][j] + rows[i][j + 1] + rows[i + 1][j] + rows[i + 1][j + 1]) / 4
            values[name] = spread(50e-12, centre + (offset if (name, i, j) == (table, 1, 0)
                                                    else 0.0))
        samples[_key(ARC, slew, load)] = values
    result = lvf.LvfResult("fake", CORNER, ONE_STATE, slews, loads)
    result.sigmas, result.floored, result.gaps = lvf.group_sigmas(ONE_STATE, CORNER, TEMP, slews,
                                                                  loads, samples, {})
    return result, samples


def test_edge_probes_are_the_midpoints_of_a_cell_with_their_axis():
    slews, loads = [1e-11, 1e-10, 1e-9], [1e-15, 1e-14, 1e-13]
    found = lvf.edge_probes(slews, loads, (1, 0))
    middle_slew = lvf.written(5.5e-10, lvf.NS)
    middle_load = lvf.written(5.5e-15, lvf.PF)
    assert found == [((middle_slew, 1e-15), "slew"), ((middle_slew, 1e-14), "slew"),
                     ((1e-10, middle_load), "load"), ((1e-9, middle_load), "load")]


def _split_case(slew_edge, load_edge):
    """A 2 by 2 index whose centre misses by 3 ps, with the edge midpoints of each axis off the
    plane of the corners by the given sigma (s)."""
    slews, loads = [1e-11, 1e-9], [1e-15, 1e-13]

    def plane(slew, load):
        return 1e-12 + 2e-3 * slew + 30 * load

    offsets = {(slew, load): 0.0 for slew in slews for load in loads}
    offsets.update({point: 3e-12 for point, _ in lvf.probes(slews, loads)})
    offsets.update({point: slew_edge if axis == "slew" else load_edge
                    for point, axis in lvf.edge_probes(slews, loads, (0, 0))})
    samples = {_key(ARC, slew, load): {name: spread(50e-12, plane(slew, load) + offset)
                                       for name in TABLES}
               for (slew, load), offset in offsets.items()}
    result = lvf.LvfResult("fake", CORNER, ONE_STATE, slews, loads)
    result.sigmas, result.floored, result.gaps = lvf.group_sigmas(ONE_STATE, CORNER, TEMP, slews,
                                                                  loads, samples, {})
    return result, samples


@pytest.mark.parametrize("slew_edge, load_edge, expected", [
    (3e-12, 0.0, ({0}, set())),
    (0.0, 3e-12, (set(), {0})),
    (3e-12, 3e-12, ({0}, {0})),
    (0.0, 0.0, ({0}, {0})),
], ids=["slew", "load", "both", "neither"])
def test_a_missed_centre_splits_the_axis_whose_edges_miss(slew_edge, load_edge, expected):
    result, samples = _split_case(slew_edge, load_edge)
    worst, failed = lvf._probe_check(result, TEMP, samples, {})
    assert failed == {(0, 0)}
    assert lvf.splits(result, TEMP, samples, {}, failed) == expected


@pytest.mark.parametrize("table, bound", [("cell_rise", 1e-12), ("cell_fall", 1e-12),
                                          ("rise_transition", 0.5e-12),
                                          ("fall_transition", 0.5e-12)])
@pytest.mark.parametrize("factor, missed", [(1.01, True), (0.99, False)])
def test_probe_past_its_share_of_the_bound_is_reported(table, bound, factor, missed):
    offset = factor * lvf.PROBE_SHARE * bound
    result, samples = _probed(table, offset)
    worst, failed = lvf._probe_check(result, TEMP, samples, {})
    assert failed == ({(1, 0)} if missed else set())
    assert worst["table"] == table
    assert worst["share"] == pytest.approx(factor * lvf.PROBE_SHARE, rel=1e-6)
    assert worst["direct"] - worst["interpolated"] == pytest.approx(offset, rel=1e-6, abs=0)


def test_probes_on_a_bilinear_table_all_pass():
    result, samples = _probed("cell_rise", 0.0)
    worst, failed = lvf._probe_check(result, TEMP, samples, {})
    assert failed == set()
    assert worst["share"] < 1e-6


# sigma tables in Liberty

def _grid(index_1, index_2, base, step):
    """A made-up table (test data only): no two entries equal."""
    return Table(index_1, index_2, [[round(base + step * (i + 3 * j + 0.1 * i * j), 6)
                                     for j in range(len(index_2))]
                                    for i in range(len(index_1))])


NOMINAL_INDEX = ([0.01, 0.5], [0.0005, 0.01, 0.1])
SIGMA_INDEX = ([0.01, 0.3, 1.5], [0.0005, 0.02, 0.2])
NOMINAL = {"cell_rise": 0.05, "cell_fall": 0.04, "rise_transition": 0.03, "fall_transition": 0.02}
SIGMA_BASE = {("cell_rise", "early"): 0.0011, ("cell_rise", "late"): 0.0023,
              ("cell_fall", "early"): 0.0017, ("cell_fall", "late"): 0.0031,
              ("rise_transition", "early"): 0.0007, ("rise_transition", "late"): 0.0013,
              ("fall_transition", "early"): 0.0005, ("fall_transition", "late"): 0.0019}


def _sigma_library(header):
    nominal = {name: _grid(*NOMINAL_INDEX, base, 0.01) for name, base in NOMINAL.items()}
    sigmas = {key: _grid(*SIGMA_INDEX, base, 0.0001) for key, base in SIGMA_BASE.items()}
    cell = Cell(INV, 11.2608, [
        Pin("A", "input", capacitance=0.0176),
        Pin("Y", "output", function="(!A)",
            timings=[Timing("A", "negative_unate", sigmas=sigmas, **nominal)])])
    return Library("lvf_case", header, OperatingConditions("lvf_case", 1.0, 27.0, 1.8), [cell])


@pytest.fixture(scope="module")
def header():
    return read_header(kit.shipped_liberty("tt_025C_1v80"))


@pytest.fixture(scope="module")
def library(header):
    return _sigma_library(header)


@pytest.fixture(scope="module")
def text(library):
    return library_text(library, "lvf case")


def _timing_group(tree):
    return tree.group("cell", INV).group("pin", "Y").group("timing")


def _sigma_groups(item):
    found = []
    stack = [item]
    while stack:
        group = stack.pop()
        found += [child for child in group.items
                  if isinstance(child, Group) and child.type.startswith("ocv_sigma_")]
        stack += [child for child in group.items if isinstance(child, Group)]
    return found


def test_sigma_tables_follow_the_nominal_tables(text):
    assert "sigma_type : early;" in text and "sigma_type : late;" in text
    timing = _timing_group(parse_text(text))
    kinds = [group.type for group in timing.groups()]
    assert kinds == ["cell_rise", "rise_transition", "cell_fall", "fall_transition",
                     "ocv_sigma_cell_rise", "ocv_sigma_cell_rise",
                     "ocv_sigma_rise_transition", "ocv_sigma_rise_transition",
                     "ocv_sigma_cell_fall", "ocv_sigma_cell_fall",
                     "ocv_sigma_fall_transition", "ocv_sigma_fall_transition"]
    assert [group.value("sigma_type") for group in timing.groups()[4:]] == ["early", "late"] * 4


def test_sigma_tables_name_a_delay_template_of_their_size(text):
    tree = parse_text(text)
    templates = {group.name: group for group in tree.groups("lu_table_template")}
    for group in _sigma_groups(_timing_group(tree)):
        assert group.name == "del_1_3_3"
        template = templates[group.name]
        assert template.value("variable_1") == "input_net_transition"
        assert template.value("variable_2") == "total_output_net_capacitance"
        assert len(template.complex_one("index_1").floats()) == 3
        assert len(template.complex_one("index_2").floats()) == 3


def test_sigma_tables_read_back(text, library):
    back = cell_tables(parse_text(text), INV)
    assert back == library.cells[0]
    timing = back.pin("Y").timings[0]
    assert sorted(timing.sigmas) == sorted(SIGMA_BASE)
    for key, base in SIGMA_BASE.items():
        table = timing.sigmas[key]
        assert (table.index_1, table.index_2) == (SIGMA_INDEX[0], SIGMA_INDEX[1])
        assert table.values[0][0] == pytest.approx(base, rel=1e-12)
        assert table.values == library.cells[0].pin("Y").timings[0].sigmas[key].values

    # early and late, rise and fall all differ, so a swap shows
    firsts = [timing.sigmas[key].values[0][0] for key in SIGMA_BASE]
    assert len(set(firsts)) == len(firsts)


def test_sigma_table_keys_are_checked():
    index = _grid(*NOMINAL_INDEX, 0.05, 0.01)
    with pytest.raises(ValueError, match="keyed"):
        Timing("A", "negative_unate", index, index, index, index,
               sigmas={("cell_rise", "mean"): index})
    with pytest.raises(ValueError, match="keyed"):
        Timing("A", "negative_unate", index, index, index, index,
               sigmas={("rise_power", "early"): index})
    with pytest.raises(ValueError, match="without its cell_rise table"):
        Timing("A", "negative_unate", None, index, index, index,
               sigmas={("cell_rise", "early"): index})


def _edited(text, edit):
    tree = parse_text(text)
    edit(_timing_group(tree))
    return parse_text(format_liberty(tree))


def _set_type(group, kind):
    group.items = [Attribute("sigma_type", kind) if isinstance(item, Attribute)
                   and item.name == "sigma_type" else item for item in group.items]


def _drop(timing, names):
    timing.items = [item for item in timing.items
                    if not (isinstance(item, Group) and item.type in names)]


@pytest.mark.parametrize("edit, message", [
    (lambda timing: _set_type(timing.groups("ocv_sigma_cell_fall")[0], "mean"), "sigma_type mean"),
    (lambda timing: _set_type(timing.groups("ocv_sigma_cell_fall")[1], "early"), "given twice"),
    (lambda timing: _drop(timing, {"cell_rise"}), "without its cell_rise table"),
], ids=["unknown_type", "twice", "no_nominal"])
def test_reader_refuses_a_bad_sigma_table(text, edit, message):
    tree = _edited(text, edit)
    with pytest.raises(LibertyError, match=message):
        cell_tables(tree, INV)


def test_reader_refuses_sigma_tables_without_any_nominal_table(text):
    tree = _edited(text, lambda timing: _drop(timing, set(NOMINAL)))
    with pytest.raises(LibertyError):
        cell_tables(tree, INV)


# subset with and without LVF

def _template_names(tree):
    # the header's driver waveform template is an lu_table_template too
    return {group.name for group in tree.groups("lu_table_template")
            if group.name.startswith("del_1_")}


def test_subset_without_lvf_drops_the_sigma_tables_and_their_templates(text):
    tree = parse_text(text)
    assert _template_names(tree) == {"del_1_2_3", "del_1_3_3"}
    cut = subset(tree, [INV], lvf=False)
    assert _sigma_groups(cut) == []
    assert _template_names(cut) == {"del_1_2_3"}
    timing = _timing_group(cut)
    assert [group.type for group in timing.groups()] == ["cell_rise", "rise_transition",
                                                         "cell_fall", "fall_transition"]

    # the source library keeps its own
    assert len(_sigma_groups(tree)) == 8


def test_subset_with_lvf_keeps_the_sigma_tables(text):
    tree = parse_text(text)
    cut = subset(tree, [INV], lvf=True)
    assert len(_sigma_groups(cut)) == 8
    assert _template_names(cut) == {"del_1_2_3", "del_1_3_3"}
    assert cell_tables(cut, INV) == cell_tables(tree, INV)


def test_subset_keeps_the_sigma_tables_of_the_named_cells_only(text):
    tree = parse_text(text)
    assert len(_sigma_groups(subset(tree, [INV], lvf=[INV]))) == 8
    assert _sigma_groups(subset(tree, [INV], lvf=["sky130_fd_sc_hd__buf_2"])) == []


# sample plan

LVF_CELL = "sky130_fd_sc_hd__inv_8"
PLAIN_CELL = "sky130_fd_sc_hd__a221oi_1"


def _sample_file(tmp_path, text):
    path = tmp_path / "sample.toml"
    path.write_text(text)
    return path


def test_sample_plan_keeps_the_lvf_parts(tmp_path):
    path = _sample_file(tmp_path, f"""
[[sample]]
cells = ["{LVF_CELL}"]
corners = ["tt_027C_1v80", "tt_100C_1v80"]
lvf = true

[[sample]]
cells = ["{PLAIN_CELL}"]
corners = ["tt_027C_1v80"]
lvf = false

[[sample]]
cells = ["sky130_fd_sc_hd__buf_2"]
corners = ["tt_025C_1v80"]
""")
    assert flow.sample_plan(path, lvf_only=True) == {"tt_027C_1v80": [LVF_CELL],
                                                     "tt_100C_1v80": [LVF_CELL]}
    assert flow.sample_plan(path) == {"tt_027C_1v80": [LVF_CELL, PLAIN_CELL],
                                      "tt_100C_1v80": [LVF_CELL],
                                      "tt_025C_1v80": ["sky130_fd_sc_hd__buf_2"]}


def test_sample_plan_without_lvf_parts_has_no_lvf_cell(tmp_path):
    path = _sample_file(tmp_path, f"""
[[sample]]
cells = ["{PLAIN_CELL}"]
corners = ["tt_025C_1v80"]
lvf = false
""")
    assert flow.sample_plan(path, lvf_only=True) == {}


@pytest.mark.parametrize("value", ['"true"', "1", '"yes"'])
def test_sample_plan_refuses_an_lvf_that_is_not_a_boolean(tmp_path, value):
    path = _sample_file(tmp_path, f"""
[[sample]]
cells = ["{LVF_CELL}"]
corners = ["tt_027C_1v80"]
lvf = {value}
""")
    for lvf_only in (True, False):
        with pytest.raises(nldm.CharacterisationError, match="lvf = true or false"):
            flow.sample_plan(path, lvf_only=lvf_only)


def test_sample_plan_refuses_lvf_of_a_cell_listed_without_it(tmp_path):
    path = _sample_file(tmp_path, f"""
[[sample]]
cells = ["{LVF_CELL}", "{PLAIN_CELL}"]
corners = ["tt_027C_1v80"]
lvf = true
""")
    with pytest.raises(nldm.CharacterisationError, match=f"{PLAIN_CELL} at tt_027C_1v80 has no "
                                                         "LVF"):
        flow.sample_plan(path, lvf_only=True)


@pytest.mark.parametrize("corner, refused", [("tt_027C_1v80", False), ("tt_125C_1v80", True)])
def test_sample_plan_refuses_lvf_at_a_corner_that_the_cell_list_leaves_out(tmp_path, corner,
                                                                          refused):
    listed = tmp_path / "cells.toml"
    listed.write_text(f"""
[[cell]]
name = "{LVF_CELL}"
lvf = ["tt_027C_1v80"]
inputs = ["A"]
outputs = {{ Y = "!A" }}
""")
    path = _sample_file(tmp_path, f"""
[[sample]]
cells = ["{LVF_CELL}"]
corners = ["{corner}"]
lvf = true
""")
    if refused:
        with pytest.raises(nldm.CharacterisationError, match=f"{LVF_CELL} at {corner} has no LVF"):
            flow.sample_plan(path, lvf_only=True, cells=listed)
    else:
        assert flow.sample_plan(path, lvf_only=True, cells=listed) == {corner: [LVF_CELL]}


@pytest.mark.parametrize("value", ['"yes"', "[]", '["nokit_025C_1v80"]', "1",
                                   '[["tt_027C_1v80"]]'])
def test_a_cell_list_with_a_bad_lvf_fails(tmp_path, value):
    listed = tmp_path / "cells.toml"
    listed.write_text(f"""
[[cell]]
name = "{LVF_CELL}"
lvf = {value}
inputs = ["A"]
outputs = {{ Y = "!A" }}
""")
    with pytest.raises(nldm.CharacterisationError, match="takes lvf = true, false or a list"):
        flow.cell_entries(listed)


def test_lvf_at_a_corner_follows_true_false_and_a_list():
    assert [flow.lvf_at({"lvf": value}, "tt_027C_1v80") for value in
            (True, False, ["tt_027C_1v80"], ["tt_125C_1v80"])] == [True, False, True, False]
    assert flow.lvf_at({}, "tt_027C_1v80") is False


# committed LVF index and the list of largest entries

def test_committed_lvf_index_is_read_back_in_seconds_and_farads(tmp_path, library):
    path = flow.library_file(tmp_path, "tt_027C_1v80")
    write_library(library, path, "lvf case")
    found = flow.committed_lvf_index(tmp_path, {"tt_027C_1v80": [INV]})
    assert list(found) == [("tt_027C_1v80", INV, "A_Y")]
    slews, loads = found[("tt_027C_1v80", INV, "A_Y")]
    assert slews == [value / 1e9 for value in SIGMA_INDEX[0]]
    assert loads == [value / 1e12 for value in SIGMA_INDEX[1]]


def test_committed_library_without_lvf_gives_no_index(tmp_path, library):
    cell = library.cells[0]
    plain = replace(library, cells=[replace(cell, pins=[
        replace(pin, timings=[replace(timing, sigmas={}) for timing in pin.timings])
        for pin in cell.pins])])
    write_library(plain, flow.library_file(tmp_path, "tt_027C_1v80"), "no lvf")
    with pytest.raises(nldm.CharacterisationError, match="has no LVF for timing group A_Y"):
        flow.committed_lvf_index(tmp_path, {"tt_027C_1v80": [INV]})
    with pytest.raises(nldm.CharacterisationError, match="no committed library"):
        flow.committed_lvf_index(tmp_path, {"tt_125C_1v80": [INV]})


def test_sigma_entries_keep_the_rows_of_other_cells(tmp_path):
    path = tmp_path / "sigma_entries.toml"
    row = {"group": "A_Y", "states": ["A_Y_B0", "A_Y_B1"], "table": "cell_fall", "slew": 1.5e-9,
           "load": 1.130065296e-12, "early": 1.9458894723726424e-11, "late": 9.75e-12}
    flow.write_sigma_entries(path, "tt_027C_1v80", {"cell_one": row})
    flow.write_sigma_entries(path, "tt_027C_1v80", {"cell_two": {**row, "table": "cell_rise"}})
    rows = tomllib.loads(path.read_text())["entry"]
    assert sorted(rows) == ["cell_one", "cell_two"]
    assert rows["cell_one"] == row
    assert rows["cell_two"]["table"] == "cell_rise"
    assert path.read_text().startswith("# written by python -m index_sigma char")


# sample store

def test_a_stored_sample_of_another_stamp_is_not_used(tmp_path):
    path = tmp_path / "1000.json"
    path.write_text(json.dumps({"stamp": "old", "seed": 1000, "points": {"p": {"x": 1.0}}}))
    assert samples.read_store(path, "new") == {}
    assert samples.read_store(path, "old") == {"p": {"x": 1.0}}
    assert samples.read_store(tmp_path / "1001.json", "new") == {}


@pytest.mark.parametrize("text", ["{ not json", '{"points": {}}', "[1, 2]"],
                         ids=["garbled", "no_stamp", "list"])
def test_a_garbled_sample_store_fails(tmp_path, text):
    path = tmp_path / "1000.json"
    path.write_text(text)
    with pytest.raises(samples.SampleError, match="can't be read"):
        samples.read_store(path, "new")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "1e-12"],
                         ids=["nan", "inf", "none", "text"])
def test_a_stored_value_that_is_not_a_finite_number_fails(value):
    values = {"cell_rise": 1e-11, "cell_fall": 1e-11, "rise_transition": 2e-11,
              "fall_transition": value}
    with pytest.raises(samples.SampleError, match="fall_transition of a sample"):
        samples.check_values(values, "sample 3")


def test_sample_seeds_start_at_1000():
    assert [samples.seed(number) for number in (0, 1, 99)] == [1000, 1001, 1099]


# largest entry

@pytest.mark.parametrize("backwards", [False, True])
def test_largest_entry_is_the_greatest_sigma_of_any_table_and_group(backwards):
    groups = []
    for level, peak in ((False, 7e-12), (True, 9e-12)):
        arc = Arc("A", "Y", "negative_unate", (("B", level),))
        group = TimingGroup("A", "Y", "negative_unate", (arc,), True)
        result = lvf.LvfResult("cell", CORNER, group, [1e-11, 1e-9], [1e-15, 1e-13])
        result.sigmas = {(table, kind): [[1e-12, 2e-12], [3e-12, 4e-12]]
                         for table in TABLES for kind in lvf.KINDS}
        result.sigmas[("fall_transition", "late")] = [[1e-12, peak], [3e-12, 4e-12]]
        result.sigmas[("fall_transition", "early")] = [[1e-12, peak / 2], [3e-12, 4e-12]]
        groups.append(result)
    entry = lvf.largest_entry(groups[::-1] if backwards else groups)
    assert entry == {"group": "A_Y_B1", "states": ["A_Y_B1"], "table": "fall_transition",
                     "slew": 1e-11, "load": 1e-13, "early": 4.5e-12, "late": 9e-12}


def test_largest_entry_of_nothing_fails():
    with pytest.raises(lvf.LvfError, match="no sigma table"):
        lvf.largest_entry([])


def _peaked_groups():
    """Two groups of one cell, whose fall_transition peaks at 7 and 9 ps."""
    groups = {}
    for level, peak in ((False, 7e-12), (True, 9e-12)):
        arc = Arc("A", "Y", "negative_unate", (("B", level),))
        group = TimingGroup("A", "Y", "negative_unate", (arc,), True)
        result = lvf.LvfResult("cell", CORNER, group, [1e-11, 1e-9], [1e-15, 1e-13])
        result.sigmas = {(table, kind): [[1e-12, 2e-12], [3e-12, 4e-12]]
                         for table in TABLES for kind in lvf.KINDS}
        result.sigmas[("fall_transition", "late")] = [[1e-12, peak], [3e-12, 4e-12]]
        groups[("cell", arc.label)] = result
    return groups


@pytest.mark.parametrize("missed, largest", [("A_Y_B1", 7e-12), ("A_Y_B0", 9e-12)])
def test_the_largest_entry_of_a_cell_skips_a_group_that_missed(missed, largest):
    groups = _peaked_groups()
    groups[("cell", missed)].miss = "sigma between points 3.00 of the bound"
    entries = lvf.largest_entries(groups)
    assert entries["cell"]["late"] == largest
    assert entries["cell"]["group"] != missed


def test_a_cell_whose_groups_all_missed_has_no_largest_entry():
    groups = _peaked_groups()
    for result in groups.values():
        result.miss = "sigma between points 3.00 of the bound"
    assert lvf.largest_entries(groups) == {}


# lead corner and scaled loads

def _corner_plan(cells):
    """A plan of made-up cells, each at the corners listed for it."""
    plan = lvf.Plan()
    for name, corners in cells.items():
        for corner in corners:
            plan.add(nldm.Settings(flow.CORNERS[corner], Thresholds(), "unused"),
                     {"name": name}, {"Y": 1e-13})
    return plan


FIVE = ["tt_125C_1v80", "tt_n40C_1v80", "tt_027C_1v80", "tt_100C_1v80", "tt_025C_1v80"]


@pytest.mark.parametrize("corners", [FIVE, sorted(FIVE), FIVE[::-1]],
                         ids=["listed", "by_name", "reversed"])
def test_lead_corner_is_the_one_of_median_temperature(corners):
    # -40, 25, 27, 100 and 125 C
    assert lvf.lead_corners(_corner_plan({"cell_a": corners})) == {"cell_a": "tt_027C_1v80"}


@pytest.mark.parametrize("corners, lead", [
    (["tt_100C_1v80", "tt_025C_1v80"], "tt_025C_1v80"),
    (["tt_025C_1v80", "tt_100C_1v80"], "tt_025C_1v80"),
    (["tt_125C_1v80", "tt_n40C_1v80", "tt_100C_1v80", "tt_025C_1v80"], "tt_025C_1v80"),
    (["tt_025C_1v80", "tt_100C_1v80", "tt_n40C_1v80", "tt_125C_1v80"], "tt_025C_1v80"),
    (["tt_100C_1v80"], "tt_100C_1v80"),
], ids=["two", "two_reversed", "four", "four_reversed", "one"])
def test_lead_corner_of_an_even_count_is_the_cooler_middle_one(corners, lead):
    assert lvf.lead_corners(_corner_plan({"cell_a": corners})) == {"cell_a": lead}


def test_each_cell_has_its_own_lead_corner():
    plan = _corner_plan({"cell_a": FIVE, "cell_b": ["tt_125C_1v80", "tt_100C_1v80"]})
    assert lvf.lead_corners(plan) == {"cell_a": "tt_027C_1v80", "cell_b": "tt_100C_1v80"}


@pytest.mark.parametrize("max_to, expected", [
    # least 0.5 fF kept, every other load 0.5 fF + 2 * (load - 0.5 fF)
    (80.5e-15, [0.5e-15, 4.5e-15, 20.5e-15, 80.5e-15]),
    # and 0.5 fF + (load - 0.5 fF) / 2
    (20.5e-15, [0.5e-15, 1.5e-15, 5.5e-15, 20.5e-15]),
], ids=["larger", "smaller"])
def test_scaled_loads_keep_the_least_and_end_at_the_new_max(max_to, expected):
    loads = [0.5e-15, 2.5e-15, 10.5e-15, 40.5e-15]
    scaled = lvf.scaled_loads(loads, 40.5e-15, max_to)
    assert scaled[0] == loads[0]
    assert scaled == pytest.approx(expected, rel=1e-12, abs=0)


def test_scaled_loads_are_written_values():
    loads = lvf.base_index(SETTINGS, 130e-15)[1]
    scaled = lvf.scaled_loads(loads, 130e-15, 123.456789e-15)
    assert scaled[0] == loads[0]
    assert scaled[-1] == pytest.approx(123.456789e-15, rel=1e-12, abs=0)
    assert all(after > before for before, after in zip(scaled, scaled[1:]))
    assert all(lvf.written(value, lvf.PF) == value for value in scaled)


@pytest.mark.parametrize("max_from, max_to", [
    (0.5e-15, 80e-15), (0.4e-15, 80e-15), (40.5e-15, 0.5e-15), (40.5e-15, 0.4e-15),
    (40.5e-15, -1e-15)], ids=["from_equal", "from_below", "to_equal", "to_below", "to_negative"])
def test_scaled_loads_need_a_max_capacitance_above_the_least_load(max_from, max_to):
    with pytest.raises(lvf.LvfError, match="not above the least load"):
        lvf.scaled_loads([0.5e-15, 10.5e-15, 40.5e-15], max_from, max_to)


def test_scaled_loads_take_a_max_capacitance_just_above_the_least_load():
    just = lvf.written(0.5e-15 * (1 + 1e-6), lvf.PF)
    assert just > 0.5e-15
    assert lvf.scaled_loads([0.5e-15, just], just, 80.5e-15) == \
        pytest.approx([0.5e-15, 80.5e-15], rel=1e-12, abs=0)
    scaled = lvf.scaled_loads([0.5e-15, 10.5e-15, 40.5e-15], 40.5e-15, just)
    assert scaled[-1] == pytest.approx(just, rel=1e-12, abs=0)
    assert all(after > before for before, after in zip(scaled, scaled[1:]))


# characterisation on a fake pool

COST = {"cpu_seconds": 0.0, "transients": 0, "time_points": 0}


def _fake_flow(monkeypatch, tmp_path, sample):
    """Run characterise in this process with made-up nominal values and the given samples."""

    def nominal(entry, settings, points):
        return [({name: 50e-12 for name in TABLES},
                 samples.Settle(step=1e-12, stops=(1e-9, 1e-9), rest=1e-9, tail=1e-9))
                for _ in points]

    def inline(jobs, run_root, label, log):
        return [function(*args) for function, args in jobs]

    monkeypatch.setattr(lvf, "job_nominal", nominal)
    monkeypatch.setattr(lvf, "job_sample", sample)
    monkeypatch.setattr(lvf, "model_file", lambda entry, folder: tmp_path / "models.spice")
    monkeypatch.setattr(lvf.pool, "run", inline)
    monkeypatch.setattr(lvf.CellSpec, "from_entry", classmethod(lambda cls, entry: cls(
        entry["name"], ["A"], {"Y": "!A"})))


def test_cells_that_share_an_arc_label_keep_their_own_samples(monkeypatch, tmp_path):
    spread_of = {"cell_a": 1e-12, "cell_b": 4e-12}

    def sample(entry, model_path, thresholds, vdd, number, tasks, folder, transient):
        deviation = spread_of[entry["name"]] * (number - 1)
        return [{name: 50e-12 + deviation for name in TABLES} for _ in tasks], COST

    _fake_flow(monkeypatch, tmp_path, sample)
    settings = nldm.Settings(Corner(CORNER, "tt", 1.8, TEMP), Thresholds(), "models.spice")
    plan = lvf.Plan()
    for name in spread_of:
        plan.add(settings, {"name": name}, {"Y": 1e-13})
    index = ([1e-11, 1e-9], [5e-16, 1e-13])
    fixed = {(CORNER, name, "A_Y"): index for name in spread_of}
    results, _, values = lvf.characterise(plan, tmp_path, tmp_path, None, fixed, count=3)
    for name, sigma in spread_of.items():
        # mean 50 ps: one sample sigma over it and one sigma under, over 3 samples
        late = math.sqrt(2 * sigma ** 2 / 3)
        table = results[(CORNER, name, "A_Y")].sigmas[("cell_rise", "late")]
        assert np.array(table) == pytest.approx(np.full((2, 2), late), rel=1e-9, abs=0)
        assert len(next(iter(values[name].values()))["cell_rise"]) == 3


def test_second_corner_starts_from_the_lead_corner_s_final_index(monkeypatch, tmp_path):
    lead, other = "tt_027C_1v80", "tt_100C_1v80"
    settings = {corner: nldm.Settings(flow.CORNERS[corner], Thresholds(), "models.spice")
                for corner in (lead, other)}
    plan = lvf.Plan()
    for corner, max_load in ((other, 200.5e-15), (lead, 100.5e-15)):
        plan.add(settings[corner], {"name": "cell_a"}, {"Y": max_load})

    # 1 ps of sigma everywhere but 4 ps on cell_rise at the lead's first centre probe, which
    # misses there by 3 ps, so that cell splits in both axes at the probe and its new centres
    # pass at 0.75 ps
    slews, loads = lvf.base_index(settings[lead], 100.5e-15)
    bump = dict((cell, point) for point, cell in lvf.probes(slews, loads))[(0, 0)]

    def sample(entry, model_path, thresholds, vdd, number, tasks, folder, transient):
        rows = []
        for point, _ in tasks:
            sigma = {name: 1e-12 for name in TABLES}
            if (point.corner, point.slew, point.load) == (lead, *bump):
                sigma["cell_rise"] = 4e-12
            rows.append({name: 50e-12 + (2 * number - 1) * sigma[name] for name in TABLES})
        return rows, COST

    _fake_flow(monkeypatch, tmp_path, sample)
    results, summary, _ = lvf.characterise(plan, tmp_path, tmp_path, None, count=2)

    # lead corner split once
    first = results[(lead, "cell_a", "A_Y")]
    assert first.start is None and first.miss is None
    assert first.added == [("index_1", bump[0]), ("index_2", bump[1])]
    assert first.index_1 == sorted(slews + [bump[0]])
    assert first.index_2 == sorted(loads + [bump[1]])
    peak = first.sigmas[("cell_rise", "late")][1][1]
    assert peak == pytest.approx(4e-12, rel=1e-9, abs=0)

    # the other corner on its index with the loads moved to 0.5 fF + 2 * (load - 0.5 fF)
    second = results[(other, "cell_a", "A_Y")]
    assert second.start == lead and second.miss is None and second.added == []
    assert second.index_1 == first.index_1
    assert second.index_2[0] == first.index_2[0] == 0.5e-15
    assert second.index_2 == pytest.approx(
        [0.5e-15 + 2 * (load - 0.5e-15) for load in first.index_2], rel=1e-9, abs=0)
    assert second.index_2[-1] == pytest.approx(200.5e-15, rel=1e-12, abs=0)

    # a 6 by 6 grid and the centres of its 25 cells
    assert summary["points_simulated"][f"cell_a {other}"] == 36 + 25


def test_nominal_points_go_out_in_parts_and_come_back_to_their_own_points(monkeypatch,
                                                                          tmp_path):
    # each point's settle step is its own load, so a sample task that got another point's
    # settle is seen
    mixed = []

    def sample(entry, model_path, thresholds, vdd, number, tasks, folder, transient):
        mixed.extend(point.key for point, settle in tasks if settle.step != point.load)
        return [{name: 50e-12 + 1e-12 * (number - 1) for name in TABLES} for _ in tasks], COST

    _fake_flow(monkeypatch, tmp_path, sample)
    parts = []

    def nominal(entry, settings, points):
        parts.append(len(points))
        return [({name: 50e-12 for name in TABLES},
                 samples.Settle(step=point.load, stops=(1e-9, 1e-9), rest=1e-9, tail=1e-9))
                for point in points]

    monkeypatch.setattr(lvf, "job_nominal", nominal)
    settings = nldm.Settings(Corner(CORNER, "tt", 1.8, TEMP), Thresholds(), "models.spice")
    plan = lvf.Plan()
    plan.add(settings, {"name": "cell_a"}, {"Y": 1e-13})
    loads = [5e-16 * (index + 1) for index in range(lvf.NOMINAL_PART * 2 + 1)]
    fixed = {(CORNER, "cell_a", "A_Y"): ([1e-11], loads)}
    lvf.characterise(plan, tmp_path, tmp_path, None, fixed, count=3)
    assert parts == [lvf.NOMINAL_PART, lvf.NOMINAL_PART, 1]
    assert mixed == []


def test_a_scaled_load_axis_ends_at_the_written_max_capacitance_of_its_own_corner():
    # a lead axis ends at the written max_capacitance, not at the unrounded one that the ratio
    # takes, so its scaled end can miss the new corner's (1.081046369 pF scaled to 0.7440640555
    # pF gives 0.7440640558 pF)
    least, max_from, max_to = 5e-16, 1.0810463685272445e-12, 7.440640554869194e-13
    loads = [least, lvf.written(2e-13, lvf.PF), lvf.written(max_from, lvf.PF)]
    ratio = (max_to - least) / (max_from - least)
    assert lvf.written(least + (loads[-1] - least) * ratio, lvf.PF) != lvf.written(max_to, lvf.PF)
    scaled = lvf.scaled_loads(loads, max_from, max_to)
    assert scaled[-1] == lvf.written(max_to, lvf.PF) == 0.7440640555e-12
    assert scaled[0] == least and scaled[1] == lvf.written(least + (2e-13 - least) * ratio, lvf.PF)


# groups without when

TWO_STATES = (Arc("A", "Y", "non_unate", (("B", False),)),
              Arc("A", "Y", "non_unate", (("B", True),)))
TWO_STATE_GROUP = TimingGroup("A", "Y", "non_unate", TWO_STATES, False)


@pytest.mark.parametrize("backwards", [False, True])
def test_two_tied_states_take_the_floor_for_their_late_sigma(backwards):
    # per-sample largest [12, 12, 10, 10] has mean 11, early and late 1; each state's own late
    # is sqrt(2 * 4 / 4), which the floor keeps
    states = [(10.0, [8.0, 12.0, 10.0, 10.0]), (10.0, [12.0, 8.0, 10.0, 10.0])]
    found = lvf.group_early_late(states[::-1] if backwards else states)
    assert found["early"] == pytest.approx(1.0, rel=1e-12)
    assert found["late"] == pytest.approx(math.sqrt(2.0), rel=1e-12)
    assert found["floored"] is True
    assert found["mean_gap"] == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("backwards", [False, True])
def test_the_floor_takes_each_state_s_late_less_a_third_of_its_nominal_gap(backwards):
    # state one: nominal 10, late sqrt(2 * 16 / 4); state two: nominal 11, late sqrt(2 / 4).
    # per-sample largest [10, 14, 11, 11]: mean 11.5, early sqrt(2 * 2.75 / 4), late
    # sqrt(2 * 6.25 / 4). the floor is 2 sqrt(2) - 1 / 3, above that late.
    states = [(10.0, [6.0, 14.0, 10.0, 10.0]), (11.0, [10.0, 12.0, 11.0, 11.0])]
    found = lvf.group_early_late(states[::-1] if backwards else states)
    assert found["early"] == pytest.approx(math.sqrt(2.0 * 2.75 / 4.0), rel=1e-12)
    assert found["late"] == pytest.approx(2.0 * math.sqrt(2.0) - 1.0 / 3.0, rel=1e-12)
    assert found["floored"] is True
    assert found["mean_gap"] == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("offset, floored", [(-0.031, False), (-0.029, True)])
def test_the_floor_sets_the_late_sigma_just_past_where_it_reaches_it(offset, floored):
    # the first state has early and late 1. the second one's samples lie far below, so they
    # add nothing to the per-sample largest, but its late 1.01 less a third of its nominal
    # gap lifts the floor past 1 once the gap is under 0.03
    base = [9.0, 11.0, 9.0, 11.0]
    low = [value - 100.0 for value in [8.99, 11.01, 8.99, 11.01]]
    found = lvf.group_early_late([(10.0, base), (10.0 + offset, low)])
    assert found["floored"] is floored
    assert found["late"] == pytest.approx(1.01 + offset / 3 if floored else 1.0, rel=1e-9)
    assert found["early"] == pytest.approx(1.0, rel=1e-12)


def test_a_group_of_one_state_gives_that_state_s_sigma():
    values = skewed(50e-12, 2e-12)
    found = lvf.group_early_late([(48e-12, values)])
    assert (found["early"], found["late"]) == lvf.early_late(values)
    assert found["floored"] is False


@pytest.mark.parametrize("states, message", [
    ([], "no side state"),
    ([(10.0, [8.0, 12.0, 10.0, 10.0]), (10.0, [12.0, 8.0, 10.0])], "samples"),
    ([(10.0, [8.0, 12.0, 10.0, 10.0]), (10.0, [12.0, 8.0, float("nan"), 10.0])], "finite"),
    ([(10.0, [8.0, 12.0, 10.0, 10.0]), (float("inf"), [12.0, 8.0, 10.0, 10.0])], "nominal"),
    ([(10.0, [8.0, 12.0, 10.0, 10.0]), (None, [12.0, 8.0, 10.0, 10.0])], "nominal"),
])
def test_a_group_with_a_missing_or_bad_value_fails(states, message):
    with pytest.raises(lvf.LvfError, match=message):
        lvf.group_early_late(states)


def _crossing(backwards):
    """Samples of two states of about 10 and 35 ps sigma whose nominal values cross between two
    slews, on the same draws at both, and the group's sigmas there."""
    draws = np.random.default_rng(20261221).standard_normal((2, 100))
    slews, loads = [1e-10, 1e-9], [1e-14]
    nominals = {0: (100.5e-12, 99.5e-12), 1: (99.5e-12, 100.5e-12)}
    sigma = (10e-12, 35e-12)
    samples, nominal = {}, {}
    for number, arc in enumerate(TWO_STATES):
        for i, slew in enumerate(slews):
            key = _key(arc, slew, loads[0])
            centre = nominals[number][i]
            samples[key] = {table: (centre + sigma[number] * draws[number]).tolist()
                            for table in TABLES}
            nominal[key] = {table: centre for table in TABLES}
    states = TWO_STATES[::-1] if backwards else TWO_STATES
    group = TimingGroup("A", "Y", "non_unate", states, False)
    sigmas, _, _ = lvf.group_sigmas(group, CORNER, TEMP, slews, loads, samples, nominal)

    # the former rule: the state of the larger nominal value at each slew
    former = [lvf.early_late(samples[_key(TWO_STATES[i], slew, loads[0])]["cell_fall"])
              for i, slew in enumerate(slews)]
    return sigmas, former


@pytest.mark.parametrize("backwards", [False, True])
def test_a_crossing_moves_the_sigma_by_under_a_tenth_of_the_former_jump(backwards):
    sigmas, former = _crossing(backwards)
    for position, kind in enumerate(lvf.KINDS):
        jump = abs(former[1][position] - former[0][position])
        assert jump > 20e-12
        values = sigmas[("cell_fall", kind)]
        assert abs(values[1][0] - values[0][0]) < jump / 10


def test_the_states_in_either_order_give_the_same_sigmas():
    forwards, _ = _crossing(False)
    backwards, _ = _crossing(True)
    assert forwards == backwards


def test_a_state_without_a_sample_at_a_point_fails():
    slews, loads = [1e-10], [1e-14]
    samples = {_key(TWO_STATES[0], 1e-10, 1e-14): {table: [1.0, 2.0] for table in TABLES}}
    nominal = {_key(arc, 1e-10, 1e-14): {table: 1.5 for table in TABLES} for arc in TWO_STATES}
    with pytest.raises(KeyError):
        lvf.group_sigmas(TWO_STATE_GROUP, CORNER, TEMP, slews, loads, samples, nominal)
