import io
import json
from types import SimpleNamespace

import numpy as np
import pytest

from index_sigma.benchmarks import lvf_cost
from index_sigma.benchmarks.parse import BenchmarkError
from index_sigma.char import flow, kit, lvf, samples
from index_sigma.char.bench import CellSpec
from index_sigma.char.logic import Arc
from index_sigma.char.nldm import CharacterisationError
from index_sigma.liberty.header import read_header
from index_sigma.liberty.writer import Cell, Library, OperatingConditions, Pin, Table, Timing, \
    write_library
from index_sigma.spice.engine import SimulationError

from conftest import run_cli

CELL = "sky130_fd_sc_hd__inv_8"
CORNER = "tt_027C_1v80"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# the NLDM tables are on an index of their own, so that only the LVF index gives these
LVF_SLEWS = [0.02, 0.08, 0.3, 1.2]
LVF_LOADS = [0.001, 0.006, 0.04]
NLDM_SLEWS = [0.01, 0.03, 0.1, 0.4, 1.5]
NLDM_LOADS = [0.0005, 0.002, 0.01, 0.05]

# CPU seconds of each fake call, powers of two so that every sum is exact
COSTS = {"setseed 1000": 0.5, "mc_source": 0.25, "alter @va[pulse] = [ 0 1.8 ]": 1.0,
         "alter cy = 1e-14": 0.5, "option temp=27": 0.125, "option gmin=1e-12": 0.625,
         "tran 1e-12 1e-09 0 1e-12": 4.0, "destroy all": 0.0625, "remcirc": 2.0,
         "version -s": 0.75}
VECTOR_COST = 0.03125
GOAL_COST = 8.0


class Clock:
    def __init__(self):
        self.now = 0.0

    def read(self):
        return self.now


class FakeEngine:
    def __init__(self, clock, failing=()):
        self.clock = clock
        self.failing = set(failing)
        self.sent = []

    def command(self, text):
        self.clock.now += COSTS[text]
        self.sent.append(text)
        if text in self.failing:
            raise SimulationError(f"ngspice failed on '{text}'")
        return 0

    def vector(self, name, point=None):
        self.clock.now += VECTOR_COST
        return f"vector {name}"


class FakeBench:
    def __init__(self, engine, clock):
        self.engine = engine
        self.clock = clock

    def _goal(self, point, function, *args, **keywords):
        self.clock.now += GOAL_COST
        return function(*args, **keywords)


@pytest.fixture
def metered(monkeypatch):
    clock = Clock()
    monkeypatch.setattr(lvf_cost.time, "process_time", clock.read)
    engine = FakeEngine(clock)
    bench = FakeBench(engine, clock)
    return lvf_cost.Meter(bench), bench, engine


def made_up_library(folder, corner=CORNER, lvf_tables=True):
    """A library of inv_8 alone at the corner, with LVF on LVF_SLEWS and LVF_LOADS (ns, pF)
    where lvf_tables is set."""

    def table(slews, loads, value):
        return Table(slews, loads, [[value * (1 + i + j) for j in range(len(loads))]
                                    for i in range(len(slews))])

    nominal = [table(NLDM_SLEWS, NLDM_LOADS, value) for value in (0.05, 0.04, 0.07, 0.05)]
    sigmas = {(name, kind): table(LVF_SLEWS, LVF_LOADS, 0.001) for name in TABLES
              for kind in ("early", "late")} if lvf_tables else {}
    timing = Timing("A", "negative_unate", *nominal, sigmas=sigmas)
    cell = Cell(CELL, 11.2608, [
        Pin("A", "input", capacitance=0.0176),
        Pin("Y", "output", function="(!A)", max_capacitance=1.13, timings=[timing])])
    header = read_header(kit.shipped_liberty("tt_025C_1v80"))
    library = Library(f"index_sigma__{corner}", header,
                      OperatingConditions(corner, 1.0, flow.CORNERS[corner].temp, 1.8), [cell])
    return write_library(library, flow.library_file(folder, corner),
                         "made up for tests/test_lvf_cost.py")


# meter

def test_meter_puts_each_call_in_its_part(metered):
    meter, bench, engine = metered
    for text in COSTS:
        assert engine.command(text) == 0
    assert engine.vector("time", {"arc": "A_Y"}) == "vector time"
    assert engine.vector("a") == "vector a"
    assert engine.vector("y") == "vector y"
    assert bench._goal({"arc": "A_Y"}, max, 3, 5) == 5
    assert bench._goal({"arc": "A_Y"}, min, 3, 5) == 3

    assert engine.sent == list(COSTS)
    assert meter.seconds == {"mc_source": 0.75, "overrides": 2.25, "transient": 4.0625,
                             "measurement": 16.09375, "store": 0.0, "other": 2.75}


def test_a_failing_command_still_counts_its_cpu(metered):
    meter, _, engine = metered
    engine.failing.add("tran 1e-12 1e-09 0 1e-12")
    with pytest.raises(SimulationError, match="ngspice failed on 'tran"):
        engine.command("tran 1e-12 1e-09 0 1e-12")
    assert meter.seconds["transient"] == 4.0
    assert sum(meter.seconds.values()) == 4.0


# transients and time points of a sample bench

def test_transients_count_themselves_and_their_time_points():
    lengths = [7, 12]

    class Engine:
        deck = "made-up bench"

        def run(self, commands, point=None):
            pass

        def vector(self, name, point=None):
            if name == "time":
                return np.arange(lengths.pop(0), dtype=float)
            return np.full(3, 0.9 if name == "a" else 1.8)

    bench = samples.SampleBench.__new__(samples.SampleBench)
    bench.engine = Engine()
    bench.name, bench._loaded, bench.runs = "made-up bench", True, 0
    bench.corner = samples.Corner("tt_mm", "tt_mm", 1.8, 27.0)
    bench.cell = CellSpec("made_up_inverter", ["A"], {"Y": "!A"})
    arc = Arc("A", "Y", "negative_unate", ())
    pulse = (0.0, 1.8, 1e-11, 1e-11, 1e-11, 1e-9, 2e-9)
    first = bench._transient(arc, pulse, 1e-15, 1e-12, 1e-10, {"arc": arc.label})
    second = bench._transient(arc, pulse, 1e-15, 1e-12, 1e-10, {"arc": arc.label})
    assert len(first[0]) == 7 and len(second[0]) == 12
    assert list(first[1]) == [0.9] * 3 and list(first[2]) == [1.8] * 3
    assert bench.transients == 2
    assert bench.time_points == 7 + 12
    assert samples.SampleBench.transients == 0 and samples.SampleBench.time_points == 0


# corner points

@pytest.mark.parametrize("corner, temp", [(CORNER, 27.0), ("tt_125C_1v80", 125.0)])
def test_corner_points_are_the_four_corners_of_the_lvf_index(tmp_path, corner, temp):
    made_up_library(tmp_path / "lib", corner)
    entry, points = lvf_cost.corner_points(tmp_path / "lib", CELL, corner)
    assert entry["name"] == CELL
    expected = [(2e-11, 1e-15), (2e-11, 4e-14), (1.2e-9, 1e-15), (1.2e-9, 4e-14)]
    assert [(point.slew, point.load) for point in points] == [
        (pytest.approx(slew, rel=1e-12, abs=0), pytest.approx(load, rel=1e-12, abs=0))
        for slew, load in expected]
    assert {(point.corner, point.temp, point.arc) for point in points} == {(corner, temp,
                                                                           "A_Y")}


def test_corner_points_of_a_library_without_lvf_fail(tmp_path):
    made_up_library(tmp_path / "lib", lvf_tables=False)
    with pytest.raises(CharacterisationError, match=f"{CELL} has no LVF for timing group"):
        lvf_cost.corner_points(tmp_path / "lib", CELL)
    with pytest.raises(CharacterisationError, match="no committed library"):
        lvf_cost.corner_points(tmp_path / "nowhere", CELL)


# side by side

ENTRIES = [{"name": "cell_a"}, {"name": "cell_b"}]
LOADS = {"cell_a": {"Y": 1.1e-12}, "cell_b": {"Y": 0.4e-12}}

# the worst probe of cell_a lies in its second group for one transient and its first for
# the other, and cell_b has no probe
SHARES = {"former": (0.4, 0.9), "edge": (0.7, 0.3)}
SUMMARIES = {
    "former": {"rounds": 3, "cpu_seconds": {"cell_a": 812.5, "cell_b": 240.0},
               "transients": {"cell_a": 96000, "cell_b": 24000},
               "time_points": {"cell_a": 48_000_000, "cell_b": 9_600_000},
               "points_simulated": {f"cell_a {CORNER}": 48, f"cell_b {CORNER}": 12,
                                    "cell_a tt_100C_1v80": 999}},
    "edge": {"rounds": 2, "cpu_seconds": {"cell_a": 162.5, "cell_b": 60.0},
             "transients": {"cell_a": 192000, "cell_b": 48000},
             "time_points": {"cell_a": 19_200_000, "cell_b": 2_400_000},
             "points_simulated": {f"cell_a {CORNER}": 44, f"cell_b {CORNER}": 12}}}


def faked_side_by_side(monkeypatch, summaries=SUMMARIES):
    calls = {"settings": [], "characterise": []}

    def settings_for(corner, build, names):
        calls["settings"].append((corner, build, names))
        return "settings", ENTRIES, "header"

    def characterise(plan, run_root, build, log, store=None, transient="edge"):
        calls["characterise"].append((list(plan.cells), run_root, build, store, transient))
        first, second = SHARES[transient]

        def result(slews, loads, share=None):
            worst = {} if share is None else {"share": share}
            return lvf.LvfResult("", CORNER, None, [0.0] * slews, [0.0] * loads, worst=worst)

        results = {(CORNER, "cell_a", "A_Y"): result(5, 4, first),
                   (CORNER, "cell_b", "A_Y"): result(5, 5),
                   (CORNER, "cell_a", "B_Y"): result(6, 5, second)}
        return results, summaries[transient], {}

    monkeypatch.setattr(flow, "settings_for", settings_for)
    monkeypatch.setattr(lvf_cost, "max_loads_of", lambda entries, settings, build, log: LOADS)
    monkeypatch.setattr(lvf, "characterise", characterise)
    return calls


def test_side_by_side_rows_carry_the_summary_of_each_transient(tmp_path, monkeypatch):
    calls = faked_side_by_side(monkeypatch)
    build = tmp_path.resolve() / "build"
    log = io.StringIO()
    rows = lvf_cost.side_by_side(tmp_path / "build", log, cells=("cell_a", "cell_b"))

    common = {"cell_a": {"groups": 2, "index": [[5, 4], [6, 5]]},
              "cell_b": {"groups": 1, "index": [[5, 5]]}}
    expected = [
        {"cell": "cell_a", "transient": "former", "points_simulated": 48, "cpu_seconds": 812.5,
         "transients": 96000, "time_points_a_transient": 500.0, "rounds": 3,
         "worst_probe": 0.9},
        {"cell": "cell_b", "transient": "former", "points_simulated": 12, "cpu_seconds": 240.0,
         "transients": 24000, "time_points_a_transient": 400.0, "rounds": 3,
         "worst_probe": 0.0},
        {"cell": "cell_a", "transient": "edge", "points_simulated": 44, "cpu_seconds": 162.5,
         "transients": 192000, "time_points_a_transient": 100.0, "rounds": 2,
         "worst_probe": 0.7},
        {"cell": "cell_b", "transient": "edge", "points_simulated": 12, "cpu_seconds": 60.0,
         "transients": 48000, "time_points_a_transient": 50.0, "rounds": 2,
         "worst_probe": 0.0}]
    for row in expected:
        row.update(common[row["cell"]])
    assert rows == expected

    # one plan of both cells for each transient, each in its own store
    assert calls["settings"] == [(CORNER, build, ["cell_a", "cell_b"])]
    plan = [("settings", ENTRIES[0], LOADS["cell_a"]), ("settings", ENTRIES[1], LOADS["cell_b"])]
    assert calls["characterise"] == [
        (plan, build / "run", build, build / "lvf" / "cost_former", "former"),
        (plan, build / "run", build, build / "lvf" / "cost_edge", "edge")]

    report = json.loads((build / "reports" / "lvf_cost_tt_027C_1v80.json").read_text())
    assert report == {"corner": CORNER, "rows": expected}
    assert len(log.getvalue().splitlines()) == 1 + len(expected)


@pytest.mark.parametrize("transient", ["former", "edge"])
def test_side_by_side_of_a_cell_without_transients_fails(tmp_path, monkeypatch, transient):
    summaries = json.loads(json.dumps(SUMMARIES))
    summaries[transient]["transients"]["cell_b"] = 0
    summaries[transient]["time_points"]["cell_b"] = 0
    faked_side_by_side(monkeypatch, summaries)
    with pytest.raises(BenchmarkError, match=f"cell_b ran no transient with the {transient} "
                                             f"transient.*cost_{transient}"):
        lvf_cost.side_by_side(tmp_path / "build", io.StringIO(), cells=("cell_a", "cell_b"))
    assert not (tmp_path / "build" / "reports" / "lvf_cost_tt_027C_1v80.json").exists()


# command line

@pytest.fixture
def benchmarks(monkeypatch):
    calls = []
    monkeypatch.setattr(lvf_cost, "sample_parts",
                        lambda *args: calls.append(("sample_parts",) + args))
    monkeypatch.setattr(lvf_cost, "side_by_side",
                        lambda *args, **keywords: calls.append(
                            ("side_by_side",) + args + tuple(sorted(keywords.items()))))
    return calls


@pytest.mark.parametrize("samples_given", ["0", "x", "-1", "2.5"])
def test_sample_cost_takes_a_whole_number_of_samples_above_0(capsys, benchmarks,
                                                             samples_given):
    status, error = run_cli(capsys, "benchmark", "sample_cost", "--samples", samples_given)
    assert status == 1
    assert error.startswith("error: ") and error.count("\n") == 1, error
    assert f"--samples takes a whole number above 0, not '{samples_given}'" in error
    assert benchmarks == []


def test_sample_cost_of_one_sample_and_lvf_cost_run(capsys, benchmarks):
    assert run_cli(capsys, "benchmark", "sample_cost", "--samples", "1", "--lib", "here",
                   "--build", "there") == (0, "")
    assert run_cli(capsys, "benchmark", "lvf_cost", "--build", "there") == (0, "")
    assert run_cli(capsys, "benchmark", "lvf_cost", "--build", "there", "--corner",
                   "tt_125C_1v80", "--transient", "edge") == (0, "")
    assert benchmarks == [
        ("sample_parts", "here", "there", 1),
        ("side_by_side", "there", ("corner", "tt_027C_1v80"), ("transients", ["former", "edge"])),
        ("side_by_side", "there", ("corner", "tt_125C_1v80"), ("transients", ["edge"]))]


def test_lvf_cost_at_an_unknown_corner_is_one_error_line(tmp_path, capsys):
    status, error = run_cli(capsys, "benchmark", "lvf_cost", "--build", str(tmp_path),
                            "--corner", "nokit_025C_1v80")
    assert status == 1
    assert error.startswith("error: ") and error.count("\n") == 1, error
    assert "unknown corner nokit_025C_1v80" in error


def test_sample_cost_without_a_committed_library_is_one_error_line(tmp_path, capsys):
    status, error = run_cli(capsys, "benchmark", "sample_cost", "--lib",
                            str(tmp_path / "nowhere"), "--build", str(tmp_path / "build"))
    assert status == 1
    assert error.startswith("error: ") and error.count("\n") == 1, error
    assert "no committed library" in error and "Traceback" not in error
