import numpy as np
import pytest

from index_sigma.char import nldm
from index_sigma.char.bench import Corner, Thresholds
from index_sigma.char.logic import Arc, timing_groups
from index_sigma.liberty.table import lookup

SETTINGS = nldm.Settings(Corner("tt_025C_1v80", "tt", 1.8, 25.0), Thresholds(), "unused")
ARC = Arc("A", "Y", "negative_unate", ())
LOADS = nldm.geometric(0.5e-15, 100e-15, 5)


class FakeBench:
    """Analytic tables in place of ngspice, to test the grid logic alone."""

    def __init__(self, function):
        self.function = function
        self.runs = 0
        self.cell = type("Cell", (), {"arcs": [ARC], "groups": timing_groups([ARC])})()

    def arc_point(self, arc, slew, load):
        self.runs += 1
        value = self.function(slew, load)
        return {"cell_rise": value, "cell_fall": 0.8 * value,
                "rise_transition": 1.2 * value, "fall_transition": value + 1e-12}


def _curved(slew, load):
    return 20e-12 + 1e4 * load + 0.6 * slew ** 2 / 1.5e-9


def _arc(monkeypatch, function):
    fake = FakeBench(function)
    monkeypatch.setattr(nldm, "bench", lambda entry, settings: fake)
    return nldm.job_arc({"name": "fake"}, SETTINGS, ARC.label, LOADS), fake


# grid of one arc

def test_grid_gains_slew_points_where_the_curve_bends(monkeypatch):
    result, _ = _arc(monkeypatch, _curved)
    assert result.miss is None
    assert len(result.index_1) > 5
    assert result.index_2 == LOADS
    assert {axis for axis, _ in result.added} == {"index_1"}

    # off-grid points anywhere, against the sign-off bound
    generator = np.random.default_rng(7)
    for _ in range(200):
        slew = generator.uniform(10e-12, 1.5e-9)
        load = generator.uniform(0.5e-15, 100e-15)
        table = lookup(result.index_1, result.index_2, result.tables["cell_rise"], slew, load)
        exact = _curved(slew, load)
        assert abs(table - exact) <= nldm.tolerance(exact, SETTINGS)


def test_linear_tables_keep_the_five_point_grid(monkeypatch):
    result, fake = _arc(monkeypatch, lambda slew, load: 20e-12 + 0.5 * slew + 1e4 * load)
    assert result.miss is None and result.added == []
    assert len(result.index_1) == 5 and len(result.index_2) == 5
    assert result.worst["share"] < 1e-6


def test_step_that_no_grid_follows_is_a_miss(monkeypatch):
    def step(slew, load):
        return 20e-12 + (200e-12 if slew > 0.3e-9 + 1e-13 * np.sin(load * 1e15) else 0.0)

    result, _ = _arc(monkeypatch, step)
    assert result.miss is not None and "between-point error" in result.miss


def test_tolerance_is_the_larger_of_percentage_and_time():
    assert nldm.tolerance(10e-12, SETTINGS) == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert nldm.tolerance(100e-12, SETTINGS) == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert nldm.tolerance(-100e-12, SETTINGS) == pytest.approx(5e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, stop, count", [(0, 1, 5), (1, 1, 5), (2, 1, 5), (1, 2, 1)])
def test_bad_geometric_index_fails(start, stop, count):
    with pytest.raises(ValueError):
        nldm.geometric(start, stop, count)


def test_unknown_timing_group_fails(monkeypatch):
    fake = FakeBench(_curved)
    monkeypatch.setattr(nldm, "bench", lambda entry, settings: fake)
    with pytest.raises(nldm.CharacterisationError, match="no timing group B_Y"):
        nldm.job_arc({"name": "fake"}, SETTINGS, "B_Y", LOADS)


# load search and max_capacitance

def test_load_for_the_maximum_transition_is_found_on_a_bent_curve():
    def worst(load):
        return 100e-12 + 1.4e3 * load + 2e-10 * np.tanh(load / 50e-15)

    load = nldm._solve_load(worst, 1.5e-9, "fake", "Y")
    assert worst(load) == pytest.approx(1.5e-9, rel=0.002, abs=0)


def test_load_search_fails_where_the_transition_never_grows():
    with pytest.raises(nldm.CharacterisationError, match="stays below"):
        nldm._solve_load(lambda load: 1e-9, 1.5e-9, "fake", "Y")


def test_load_search_fails_where_the_smallest_load_is_too_slow():
    with pytest.raises(nldm.CharacterisationError, match="already"):
        nldm._solve_load(lambda load: 2e-9, 1.5e-9, "fake", "Y")


class TwoArcBench(FakeBench):
    """Two arcs to one output, one slower on the rise and the other on the fall."""

    def __init__(self, first_rises_slower):
        super().__init__(None)
        self.first_rises_slower = first_rises_slower
        self.cell = type("Cell", (), {"arcs": [ARC, Arc("B", "Y", "negative_unate", ())],
                                      "outputs": {"Y": "!(A&B)"}})()

    def arc_point(self, arc, slew, load):
        base = 50e-12 + 1e4 * load
        slow = 1.2 * base
        first = arc.input == "A"
        rise_slow = first == self.first_rises_slower
        return {"rise_transition": slow if rise_slow else base,
                "fall_transition": base if rise_slow else 1.3 * slow}


@pytest.mark.parametrize("first_rises_slower", [True, False])
def test_max_capacitance_follows_the_slowest_edge_of_any_arc(monkeypatch, first_rises_slower):
    fake = TwoArcBench(first_rises_slower)
    monkeypatch.setattr(nldm, "bench", lambda entry, settings: fake)
    load = nldm.job_max_capacitance({"name": "fake"}, SETTINGS)["Y"]
    slowest = 1.3 * 1.2 * (50e-12 + 1e4 * load)
    assert slowest == pytest.approx(1.5e-9, rel=0.002, abs=0)


# logic levels

class LevelBench:
    def __init__(self, high, low):
        self.cell = type("Cell", (), {"inputs": ["A"], "outputs": {"Y": "!A"}})()
        self.levels = {False: high, True: low}

    def dc_levels(self, vector):
        return {"Y": self.levels[bool(vector["A"])]}


@pytest.mark.parametrize("high, low, passes", [
    (1.63, 0.17, True), (1.619, 0.0, False), (1.8, 0.181, False), (1.8, 0.0, True)])
def test_logic_levels_within_ten_percent_of_the_rail(monkeypatch, high, low, passes):
    monkeypatch.setattr(nldm, "bench", lambda entry, settings: LevelBench(high, low))
    if passes:
        assert nldm.job_logic({"name": "fake"}, SETTINGS) == 2
    else:
        with pytest.raises(nldm.CharacterisationError, match="function gives"):
            nldm.job_logic({"name": "fake"}, SETTINGS)


# between-point error

@pytest.mark.parametrize("order", [("cell_rise", "rise_transition"),
                                   ("rise_transition", "cell_rise")])
def test_between_error_names_the_table_that_misses_most(order):
    worse, better = order

    class Bench:
        def arc_point(self, arc, slew, load):
            values = {name: 100e-12 for name in nldm.TABLES}
            values[worse] = 112e-12
            values[better] = 106e-12
            return values

    slews, loads = [10e-12, 20e-12], [1e-15, 2e-15]
    values = {name: np.full((2, 2), 100e-12) for name in nldm.TABLES}
    [group] = timing_groups([ARC])
    share, name, simulated, table = nldm._between_error(Bench(), group, slews, loads, values,
                                                        SETTINGS, 15e-12, 1.5e-15)
    assert name == worse
    assert share == pytest.approx(12e-12 / (0.05 * 112e-12))


# the slowest side state

SLOW_RISE = {"cell_rise": 3e-12, "cell_fall": 1e-12, "rise_transition": 5e-12,
             "fall_transition": 2e-12}
SLOW_FALL = {"cell_rise": 2e-12, "cell_fall": 4e-12, "rise_transition": 5.5e-12,
             "fall_transition": 1e-12}


@pytest.mark.parametrize("points", [[SLOW_RISE, SLOW_FALL], [SLOW_FALL, SLOW_RISE]])
def test_slowest_takes_each_tables_largest_in_either_order(points):
    assert nldm.slowest(points) == {"cell_rise": 3e-12, "cell_fall": 4e-12,
                                    "rise_transition": 5.5e-12, "fall_transition": 2e-12}


def test_slowest_of_no_state_fails():
    with pytest.raises(nldm.CharacterisationError, match="no side state"):
        nldm.slowest([])


LOW_B = Arc("A", "Y", "negative_unate", (("B", False),))
HIGH_B = Arc("A", "Y", "negative_unate", (("B", True),))


def _early(slew, load):
    return 20e-12 + 0.5 * slew + 1e4 * load


def _late(slew, load):
    return 95e-12 + 0.2 * slew + 1e4 * load


class TwoStateBench(FakeBench):
    """Two side states whose delays cross at a slew of 250 ps."""

    def __init__(self, first, second):
        super().__init__(None)
        self.functions = {LOW_B: first, HIGH_B: second}
        self.cell = type("Cell", (), {"arcs": [LOW_B, HIGH_B],
                                      "groups": timing_groups([LOW_B, HIGH_B])})()

    def arc_point(self, arc, slew, load):
        self.function = self.functions[arc]
        return super().arc_point(arc, slew, load)


@pytest.mark.parametrize("functions", [(_early, _late), (_late, _early)])
def test_group_over_states_follows_the_slowest_where_it_changes(monkeypatch, functions):
    fake = TwoStateBench(*functions)
    monkeypatch.setattr(nldm, "bench", lambda entry, settings: fake)
    [group] = [group for group in fake.cell.groups if not group.conditional]
    assert group.label == "A_Y" and len(group.arcs) == 2
    result = nldm.job_arc({"name": "fake"}, SETTINGS, "A_Y", LOADS)
    assert result.miss is None
    slews = result.index_1
    assert slews[0] < 250e-12 < slews[-1]
    for i, slew in enumerate(slews):
        for j, load in enumerate(result.index_2):
            expected = max(_early(slew, load), _late(slew, load))
            assert result.tables["cell_rise"][i][j] == pytest.approx(expected, rel=1e-12, abs=0)

    # off the grid, the slowest state is within the sign-off bound
    generator = np.random.default_rng(11)
    for _ in range(200):
        slew = generator.uniform(10e-12, 1.5e-9)
        load = generator.uniform(0.5e-15, 100e-15)
        table = lookup(result.index_1, result.index_2, result.tables["cell_rise"], slew, load)
        exact = max(_early(slew, load), _late(slew, load))
        assert abs(table - exact) <= nldm.tolerance(exact, SETTINGS)
