import itertools
import math

import numpy as np
import pytest

from index_sigma.char import lvf, samples
from index_sigma.liberty import reader
from index_sigma.studies import StudyError, sigma, sigma_grid, sigma_off_grid
from index_sigma.studies.sigma_off_grid import CLEARANCE, clear_of, judge, points_of, worst

from conftest import ROOT, run_cli

NS = 1e9
PF = 1e12


# written entries, reruns and samples

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, passed", [(1.01, False), (0.99, True)])
def test_written_entry_is_held_to_its_tenth_digit(sign, factor, passed):
    # 3.456789e-3 ns has its tenth significant digit at 1e-12 ns, which is 1e-21 s
    written = 3.456789e-12
    row = sigma_grid.judge_written("entry", written, written + sign * factor * 1e-21,
                                   "committed")
    assert row["bound"] == pytest.approx(1e-21, rel=1e-9, abs=0)
    assert row["error"] == pytest.approx(factor * 1e-21, rel=1e-3, abs=0)
    assert row["pass"] is passed
    assert row["source"] == "committed" and row["check"] == "entry"


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, passed", [(1.01, False), (0.99, True)])
def test_rerun_is_held_to_one_percent(sign, factor, passed):
    written = 2e-12
    row = sigma_grid.judge_rerun("rerun", written, written * (1 + sign * factor * 0.01))
    assert row["bound"] == pytest.approx(2e-14, rel=1e-12, abs=0)
    assert row["error"] == pytest.approx(factor * 2e-14, rel=1e-9, abs=0)
    assert row["pass"] is passed


STORED = [1e-11 * (1 + 0.01 * number) for number in range(100)]


def test_equal_samples_pass():
    row = sigma_grid.judge_samples("samples", STORED, list(STORED))
    assert row["pass"] and row["error"] == 0.0


@pytest.mark.parametrize("own", [STORED[:-1], STORED + [1e-11]], ids=["fewer", "more"])
def test_a_different_count_of_samples_fails(own):
    row = sigma_grid.judge_samples("samples", STORED, own)
    assert not row["pass"]
    assert row["error"] == float("inf")
    assert f"100 samples against {len(own)}" in row["detail"]


@pytest.mark.parametrize("share, passed", [(2e-9, False), (0.5e-9, True)])
def test_one_replaced_sample_decides(share, passed):
    own = list(STORED)
    own[37] = STORED[37] * (1 + share)
    row = sigma_grid.judge_samples("samples", STORED, own)
    assert row["sample"] == 37
    assert row["error"] == pytest.approx(share, rel=1e-6)
    assert row["pass"] is passed


# groups without when

TIED = [(10.0, [8.0, 12.0, 10.0, 10.0]), (10.0, [12.0, 8.0, 10.0, 10.0])]


@pytest.mark.parametrize("backwards", [False, True])
def test_two_tied_states_give_the_hand_figures(backwards):
    # per-sample largest [12, 12, 10, 10] about 11, each state's late sigma the root of 2
    states = TIED[::-1] if backwards else TIED
    early, late, floored = sigma.group_sigma(states)
    assert early == pytest.approx(1.0, rel=1e-15)
    assert late == pytest.approx(math.sqrt(2.0), rel=1e-15)
    assert floored is True


# a steady state and a spread one, whose per-sample largest has early sigma root of 0.375 and
# late sigma root of 1.125; the floor meets it where the spread state's nominal lies lower by
# 3 (root of 2 less root of 1.125), which is root of 1.125 again
STEADY = [10.0, 10.0, 10.0, 10.0]
SPREAD = [8.0, 12.0, 10.0, 10.0]
MEETS = 3.0 / (2.0 * math.sqrt(2.0))


@pytest.mark.parametrize("backwards", [False, True])
@pytest.mark.parametrize("step, floored", [(-0.003, True), (0.003, False)],
                         ids=["floor_above", "floor_below"])
def test_the_floor_sets_the_late_sigma_just_past_its_limit(backwards, step, floored):
    lower = MEETS + step
    states = [(20.0, STEADY), (20.0 - lower, SPREAD)]
    if backwards:
        states.reverse()
    early, late, found = sigma.group_sigma(states)
    assert found is floored
    assert early == pytest.approx(math.sqrt(0.375), rel=1e-15)
    if floored:
        assert late == pytest.approx(math.sqrt(2.0) - lower / 3.0, rel=1e-15)
        assert late - math.sqrt(1.125) == pytest.approx(0.001, rel=1e-9)
    else:
        assert late == pytest.approx(math.sqrt(1.125), rel=1e-15)


def crossing_states(first, second, seed=1):
    """Two states of about 10 and 35 ps sigma at nominal values first and second (ps), on
    the same 100 draws wherever they are taken."""
    draws = np.random.default_rng(seed).standard_normal((2, 100))
    return [(first, (first + 10.0 * draws[0]).tolist()),
            (second, (second + 35.0 * draws[1]).tolist())]


@pytest.mark.parametrize("backwards", [False, True])
def test_sigma_moves_little_where_two_nominal_values_cross(backwards):
    before, after = crossing_states(100.5, 99.5), crossing_states(99.5, 100.5)
    if backwards:
        before.reverse()
        after.reverse()

    # the former rule took the samples of the state of larger nominal value
    former = [sigma.early_late(max(states, key=lambda state: state[0])[1])
              for states in (before, after)]
    own = [sigma.group_sigma(states)[:2] for states in (before, after)]
    for position, kind in enumerate(sigma.KINDS):
        jump = abs(former[1][position] - former[0][position])
        assert jump > 20.0, kind
        assert abs(own[1][position] - own[0][position]) < 0.1 * jump, kind


def test_the_order_of_the_states_leaves_the_sigma_unchanged():
    draws = np.random.default_rng(5).standard_normal((3, 100))
    states = [(nominal, (nominal + spread * row).tolist())
              for nominal, spread, row in zip((50.2, 49.7, 50.0), (4.0, 9.0, 6.5), draws)]
    found = {sigma.group_sigma(order) for order in itertools.permutations(states)}
    assert len(found) == 1
    for pair in itertools.permutations(crossing_states(100.5, 99.5)):
        assert sigma.group_sigma(pair) == sigma.group_sigma(crossing_states(100.5, 99.5))


@pytest.mark.parametrize("values", [SPREAD, [3e-12, 1e-12, 4e-12, 1.5e-12, 9e-12],
                                    STEADY], ids=["hand", "skewed", "steady"])
def test_a_group_of_one_state_gives_exactly_its_own_early_and_late(values):
    early, late, floored = sigma.group_sigma([(values[0], values)])
    assert (early, late) == sigma.early_late(values)
    assert floored is False


@pytest.mark.parametrize("states, message", [
    ([], "at least one state"),
    ([TIED[0], (10.0, [12.0, 8.0, 10.0])], "state 1 has 3 samples and state 0 has 4"),
    ([(10.0, [12.0, 8.0, 10.0]), TIED[1]], "state 1 has 4 samples and state 0 has 3"),
    ([TIED[0], (10.0, [12.0, float("nan"), 10.0, 10.0])], "sample of nan"),
    ([TIED[0], (10.0, [12.0, 8.0, float("inf"), 10.0])], "sample of inf"),
    ([TIED[0], (10.0, [12.0, 8.0, None, 10.0])], "sample of None"),
    ([(float("nan"), TIED[0][1]), TIED[1]], "nominal value of nan"),
    ([TIED[0], (float("-inf"), TIED[1][1])], "nominal value of -inf"),
    ([TIED[0], (None, TIED[1][1])], "nominal value of None"),
], ids=["no_state", "missing_sample_second", "missing_sample_first", "nan_sample",
        "infinite_sample", "no_sample", "nan_nominal", "infinite_nominal", "no_nominal"])
def test_a_damaged_group_fails(states, message):
    with pytest.raises(StudyError, match=message):
        sigma.group_sigma(states)


@pytest.mark.parametrize("states", [
    TIED, TIED[::-1], [(20.0, STEADY), (20.0 - MEETS + 0.003, SPREAD)],
    [(20.0, STEADY), (20.0 - MEETS - 0.003, SPREAD)], crossing_states(100.5, 99.5),
    crossing_states(99.5, 100.5), [TIED[0]],
], ids=["tied", "tied_backwards", "floor_above", "floor_below", "crossing_before",
        "crossing_after", "one_state"])
def test_the_study_and_the_characteriser_agree_to_the_written_digit(states):
    # in seconds, as both reduce them
    states = [(nominal * 1e-12, [value * 1e-12 for value in values])
              for nominal, values in states]
    early, late, floored = sigma.group_sigma(states)
    product = lvf.group_early_late(states)
    assert floored == bool(product["floored"])
    for own, written in ((early, product["early"]), (late, product["late"])):
        assert abs(own - written) <= sigma.digit(written * NS) / NS


def _found(states, nominal_key="cell_fall"):
    """A point key to samples and nominal values, as simulate() gives for one cell."""
    points = [samples.Point("tt_025C_1v80", 25.0, label, 1e-10, 5e-15)
              for label in ("A_Y_B0", "A_Y_B1")[:len(states)]]
    found = {point.key: ({"cell_fall": values}, {nominal_key: nominal})
             for point, (nominal, values) in zip(points, states)}
    return found, points


def test_states_sigma_of_one_state_is_its_own_early_and_late():
    found, points = _found([(1e-11, [3e-12, 1e-12, 4e-12, 1.5e-12, 9e-12])])
    sigmas, floored = sigma.states_sigma(found, points, "cell_fall")
    assert (sigmas["early"], sigmas["late"]) == sigma.early_late(
        [3e-12, 1e-12, 4e-12, 1.5e-12, 9e-12])
    assert floored is False


def test_states_sigma_of_two_states_is_the_group_reduction():
    found, points = _found(TIED)
    sigmas, floored = sigma.states_sigma(found, points, "cell_fall")
    assert (sigmas["early"], sigmas["late"], floored) == sigma.group_sigma(TIED)


def test_states_sigma_without_a_nominal_value_names_the_states():
    found, points = _found(TIED, nominal_key="cell_rise")
    with pytest.raises(StudyError, match="cell_fall of A_Y_B0, A_Y_B1 at .*nominal value of "
                                         "None"):
        sigma.states_sigma(found, points, "cell_fall")


# interpolated against direct

@pytest.mark.parametrize("table, bound", [("cell_rise", 1e-12), ("cell_fall", 1e-12),
                                          ("rise_transition", 0.5e-12),
                                          ("fall_transition", 0.5e-12)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, passed", [(1.01, False), (0.99, True)])
def test_off_grid_error_is_held_to_the_table_bound(table, bound, sign, factor, passed):
    direct = 5e-12
    row = judge("point", table, "late", direct + sign * factor * bound, direct)
    assert row["bound"] == bound
    assert row["error"] == pytest.approx(sign * factor * bound, rel=1e-9, abs=0)
    assert row["pass"] is passed


def test_off_grid_bound_can_be_given():
    assert not judge("point", "cell_rise", "early", 3.1e-12, 1e-12, bound=2e-12)["pass"]
    assert judge("point", "cell_rise", "early", 2.9e-12, 1e-12, bound=2e-12)["pass"]


@pytest.mark.parametrize("small, large", [(0.3e-12, -0.8e-12), (-0.3e-12, 0.8e-12)])
@pytest.mark.parametrize("backwards", [False, True])
def test_worst_is_the_largest_absolute_error(small, large, backwards):
    direct = 5e-12
    rows = [judge("small", "cell_rise", "early", direct + small, direct),
            judge("large", "cell_fall", "late", direct + large, direct),
            judge("transition", "rise_transition", "early", direct + 2e-12, direct)]
    if backwards:
        rows.reverse()
    assert worst(rows, ("cell_rise", "cell_fall"))["where"] == "large"
    assert worst(rows, ("cell_rise",))["where"] == "small"
    assert worst(rows, ("rise_transition", "fall_transition"))["where"] == "transition"
    assert worst(rows, ("fall_transition",)) is None
    assert worst([], ("cell_rise",)) is None


# off-grid points

def test_clear_of_keeps_a_tenth_of_the_interval():
    index = [1e-12, 2e-12, 4e-12]
    width = 2e-12
    for near in (2e-12, 3e-12):
        assert not clear_of(index, near + 0.09 * width)
        assert clear_of(index, near + 0.11 * width)
    for near in (3e-12, 4e-12):
        assert not clear_of(index, near - 0.09 * width)
        assert clear_of(index, near - 0.11 * width)
    assert not clear_of(index, 2e-12)


def _interval(index, value):
    found = [i for i in range(len(index) - 1) if index[i] < value < index[i + 1]]
    assert len(found) == 1, f"{value} lies on an index value or off the index"
    return found[0]


def assert_points_clear(index_1, index_2):
    """Every point of the table lies CLEARANCE of its interval away from the index values and
    the interval centres, one in the last interval of both axes and one in an interior interval
    of both axes."""
    points = points_of(index_1, index_2)
    assert len(points) == len(sigma_off_grid.SHARES)
    intervals = []
    for point in points:
        found = []
        for index, value in zip((index_1, index_2), point):
            i = _interval(index, value)
            low, high = index[i], index[i + 1]
            nearest = min(abs(value - near) for near in (low, (low + high) / 2, high))
            assert nearest >= CLEARANCE * (high - low), (point, index)
            assert clear_of(index, value)
            found.append(i)
        intervals.append(tuple(found))
    last = (len(index_1) - 2, len(index_2) - 2)
    assert last in intervals
    assert any(0 < i < last[0] and 0 < j < last[1] for i, j in intervals), intervals


@pytest.mark.parametrize("index_1, index_2", [
    ([1e-11, 3.2e-11, 1.0e-10, 3.3e-10, 1.5e-9], [5e-16, 2.1e-15, 8e-15, 2.9e-14, 1.06e-13]),
    ([1e-11, 2.1e-11, 3.2e-11, 6.6e-11, 1.0e-10, 3.3e-10, 1.5e-9],
     [5e-16, 2.1e-15, 8e-15, 1.85e-14, 2.9e-14, 1.06e-13]),
], ids=["base", "refined"])
def test_off_grid_points_are_clear_of_the_index_and_the_probes(index_1, index_2):
    assert_points_clear(index_1, index_2)


def test_off_grid_points_of_the_committed_lvf_tables_are_clear():
    libraries = sorted((ROOT / "lib").glob("*/index_sigma__*.lib"))
    with_lvf = [path for path in libraries if "ocv_sigma_" in path.read_text()]
    assert len(with_lvf) == 5
    checked = 0
    for path in with_lvf:
        tree = reader.read_library(path)
        for name in reader.cell_names(tree):
            cell = reader.cell_tables(tree, name, path)
            for pin in cell.pins:
                for timing in pin.timings:
                    indexes = {(tuple(table.index_1), tuple(table.index_2))
                               for table in timing.sigmas.values()}
                    for index_1, index_2 in indexes:
                        assert_points_clear([value / NS for value in index_1],
                                            [value / PF for value in index_2])
                        checked += 1
    assert checked > 0


# command line

@pytest.mark.parametrize("words, message", [
    (("study", "sigma_grid", "--entry", "1"), "--entry takes two whole numbers as I,J, not '1'"),
    (("study", "sigma_grid", "--entry", "a,b"), "--entry takes two whole numbers"),
    (("study", "sigma_grid", "--entry", "1,2,3"), "--entry takes two whole numbers"),
    (("study", "power", "--cell", "sky130_fd_sc_hd__inv_8"), "study power takes no --cell"),
    (("study", "power", "--entry", "0,0"), "study power takes no --entry"),
    (("study", "sigma_off_grid", "--entry", "0,0"), "sigma_off_grid takes no --entry"),
], ids=["one_number", "words", "three_numbers", "power_cell", "power_entry", "off_grid_entry"])
def test_a_bad_sigma_option_prints_one_error_line_and_exits_1(capsys, words, message):
    status, error = run_cli(capsys, *words)
    assert status == 1
    assert error.startswith("error: ") and error.count("\n") == 1, error
    assert message in error
