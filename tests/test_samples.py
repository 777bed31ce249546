import json
from types import SimpleNamespace

import pytest

from index_sigma.char import flow, kit, models, samples
from index_sigma.char.bench import Bench, CellSpec, Corner, Thresholds, cell_netlist
from index_sigma.char.logic import Arc
from index_sigma.char.samples import Point
from index_sigma.spice.cache import Cache
from index_sigma.spice.engine import Engine

CORNER = "tt_027C_1v80"
INV = "sky130_fd_sc_hd__inv_8"
ARC = Arc("A", "Y", "negative_unate", ())
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PS = 1e-12


# store folder

def test_store_folder_is_the_given_one_first(monkeypatch, tmp_path):
    monkeypatch.setenv("INDEX_SIGMA_SAMPLES", str(tmp_path / "shared"))
    found = samples.store_folder(tmp_path / "build", tmp_path / "given")
    assert found == (tmp_path / "given").resolve()


def test_store_folder_is_the_environment_s_without_a_given_one(monkeypatch, tmp_path):
    monkeypatch.setenv("INDEX_SIGMA_SAMPLES", str(tmp_path / "shared"))
    assert samples.store_folder(tmp_path / "build") == (tmp_path / "shared").resolve()


def test_store_folder_is_under_the_build_folder_by_default(monkeypatch, tmp_path):
    monkeypatch.delenv("INDEX_SIGMA_SAMPLES", raising=False)
    monkeypatch.chdir(tmp_path)
    assert samples.store_folder("build") == tmp_path.resolve() / "build" / "lvf" / "samples"


# resumed samples

class FakeBench:
    """Counts draws and sample runs, and gives each run values of its own."""

    name = "cell_a at tt_mm"

    def __init__(self):
        self.cell = SimpleNamespace(arcs=[ARC])
        self.draws, self.runs = [], []
        self.transients = self.time_points = 0

    def draw(self, number):
        self.draws.append(number)

    def sample_arc(self, arc, point, settle, transient="edge"):
        self.runs.append((point.key, transient))
        self.transients += 2
        self.time_points += 300
        return {name: (len(self.runs) + 0.25 * index) * PS
                for index, name in enumerate(TABLES)}


ENTRY = {"name": "cell_a"}
SETTLE = samples.Settle(step=1 * PS, stops=(100 * PS, 100 * PS), rest=500 * PS, tail=300 * PS)
POINTS = [Point(CORNER, 27.0, ARC.label, slew, 10e-15) for slew in (10 * PS, 50 * PS, 200 * PS)]


def _stored(number):
    return {name: (50 + number + 0.25 * index) * PS for index, name in enumerate(TABLES)}


def _fake_bench(monkeypatch):
    bench = FakeBench()
    monkeypatch.setattr(samples, "sample_bench", lambda entry, model_path, thresholds, vdd: bench)
    monkeypatch.setattr(samples, "stamp", lambda bench, transient: f"stamp {transient}")

    # the stamp is worked out once per bench and transient
    monkeypatch.setattr(samples, "_stamps", {})
    return bench


def _store(folder, stamp, points):
    path = samples.store_path(folder, ENTRY["name"], 3)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"stamp": stamp, "seed": samples.seed(3), "points": points}))
    return path


def _job(folder, transient="edge"):
    tasks = [(point, SETTLE) for point in POINTS]
    return samples.job_sample(ENTRY, "models.spice", Thresholds(), 1.8, 3, tasks, str(folder),
                              transient)


def test_a_resumed_sample_simulates_only_the_points_its_store_lacks(monkeypatch, tmp_path):
    bench = _fake_bench(monkeypatch)
    path = _store(tmp_path, "stamp edge", {POINTS[0].key: _stored(0), POINTS[2].key: _stored(2)})
    values, cost = _job(tmp_path)
    assert bench.draws == [3]
    assert bench.runs == [(POINTS[1].key, "edge")]
    simulated = {name: (1 + 0.25 * index) * PS for index, name in enumerate(TABLES)}
    assert values == [_stored(0), simulated, _stored(2)]
    assert (cost["transients"], cost["time_points"]) == (2, 300)

    # the store holds every point now
    data = json.loads(path.read_text())
    assert (data["stamp"], data["seed"]) == ("stamp edge", 1003)
    assert data["points"] == {point.key: value for point, value in zip(POINTS, values)}

    # a second run draws nothing
    bench.draws.clear()
    bench.runs.clear()
    again, cost = _job(tmp_path)
    assert (bench.draws, bench.runs) == ([], [])
    assert again == values
    assert (cost["transients"], cost["time_points"]) == (0, 0)


@pytest.mark.parametrize("stamp, transient", [("stamp of older code", "edge"),
                                              ("stamp edge", "former")],
                         ids=["older_code", "other_transient"])
def test_a_stored_sample_of_another_stamp_is_simulated_again(monkeypatch, tmp_path, stamp,
                                                             transient):
    bench = _fake_bench(monkeypatch)
    path = _store(tmp_path, stamp, {point.key: _stored(number)
                                    for number, point in enumerate(POINTS)})
    values, cost = _job(tmp_path, transient)
    assert bench.draws == [3]
    assert bench.runs == [(point.key, transient) for point in POINTS]
    assert values[0] != _stored(0)
    assert (cost["transients"], cost["time_points"]) == (6, 900)
    assert json.loads(path.read_text())["stamp"] == f"stamp {transient}"


# settle of a nominal point

def _deck(thresholds):
    deck = SimpleNamespace(thresholds=thresholds)
    deck._output_swings = lambda values, edges=1: Bench._output_swings(deck, values, edges)
    return deck


NOMINAL = {"cell_rise": 80 * PS, "cell_fall": 40 * PS, "rise_transition": 60 * PS,
           "fall_transition": 30 * PS, "steps": 1.5 * PS}
WIDE_FALL = Thresholds(slew_lower_fall=10, slew_upper_fall=90)
WIDE_RISE = Thresholds(slew_lower_rise=10, slew_upper_rise=90)


# stops by input edge (rise, fall), then the former rest and tail, all in ps
@pytest.mark.parametrize("sense, thresholds, changed, stops, rest, tail", [
    # the input rise gives the output fall, 1.1 * 40 + 0.6 * 30 / 0.6, and the input fall
    # the output rise, 1.1 * 80 + 0.6 * 60 / 0.6. rest 1.1 * (80 + 4 * 60 / 0.6) + 10 and
    # tail 1.1 * (80 + 2 * 60 / 0.6) + 10
    ("negative_unate", Thresholds(), {}, (74, 148), 538, 318),
    ("positive_unate", Thresholds(), {}, (148, 74), 538, 318),

    # a 10-90 fall: 1.1 * 40 + 0.6 * 30 / 0.8
    ("negative_unate", WIDE_FALL, {}, (66.5, 148), 538, 318),

    # a 10-90 rise: 1.1 * 80 + 0.6 * 60 / 0.8, rest 1.1 * (80 + 4 * 60 / 0.8) + 10 and
    # tail 1.1 * (80 + 2 * 60 / 0.8) + 10
    ("negative_unate", WIDE_RISE, {}, (74, 133), 428, 263),

    # a negative delay counts as none: 0.6 * 30 / 0.6
    ("negative_unate", Thresholds(), {"cell_fall": -5 * PS}, (30, 148), 538, 318),
], ids=["negative", "positive", "wide_fall", "wide_rise", "negative_delay"])
def test_settle_follows_the_nominal_edges(sense, thresholds, changed, stops, rest, tail):
    arc = Arc("A", "Y", sense, ())
    settle = samples.settle_of(_deck(thresholds), arc, {**NOMINAL, **changed})
    for in_edge, stop in zip(("rise", "fall"), stops):
        assert settle.stop(in_edge) == pytest.approx(stop * PS, rel=1e-12, abs=0), in_edge
    assert settle.step == NOMINAL["steps"]
    assert settle.rest == pytest.approx(rest * PS, rel=1e-12, abs=0)
    assert settle.tail == pytest.approx(tail * PS, rel=1e-12, abs=0)


def test_settle_without_a_nominal_value_fails():
    values = {name: value for name, value in NOMINAL.items() if name != "fall_transition"}
    with pytest.raises(KeyError, match="fall_transition"):
        samples.settle_of(_deck(Thresholds()), ARC, values)


# one sample on the simulator

SLEW = 0.1224744871e-9
LOAD = 0.02377041539e-12


def _edge_and_former(folder):
    entry = flow.cell_entries(names=[INV])[0]
    cell = CellSpec.from_entry(entry)
    arc = cell.arcs[0]
    thresholds = flow.thresholds_of(flow.shipped_header())
    engine = Engine(folder / "run")

    # nominal point and its settle, as job_nominal gives them
    text, _ = cell_netlist(entry)
    nominal_models = models.write_cut_down("tt", kit.devices_of(text), folder / "models")
    deck = Bench(engine, cell, flow.CORNERS[CORNER], nominal_models, thresholds, Cache(None))
    settle = samples.settle_of(deck, arc, deck.arc_point(arc, SLEW, LOAD))

    # sample 0 by both transients
    corner = Corner(samples.SECTION, samples.SECTION, 1.8, 27.0)
    bench = samples.SampleBench(engine, cell, corner, samples.model_file(entry, folder),
                                thresholds)
    bench.draw(0)
    point = Point(CORNER, 27.0, arc.label, SLEW, LOAD)
    edge = bench.sample_arc(arc, point, settle, "edge")
    edge_points = bench.time_points
    former = bench.sample_arc(arc, point, settle, "former")
    before = bench.time_points
    longer = bench.sample_arc(arc, point, settle, "edge_long")
    points = (edge_points, bench.time_points - before)
    try:
        bench.sample_arc(arc, point, settle, "pulse")
    except samples.SampleError as error:
        refused = str(error)
    else:
        refused = None
    return edge, former, longer, points, refused


def test_edge_transient_gives_the_former_transient_s_figures(isolated, tmp_path):
    status, answer = isolated(_edge_and_former, tmp_path)
    assert status == "ok", answer
    edge, former, longer, (edge_points, long_points), refused = answer
    assert sorted(edge) == sorted(former) == sorted(longer) == sorted(TABLES)
    for name in TABLES:
        assert former[name] > 0
        assert abs(edge[name] - former[name]) <= 0.005 * former[name], name

        # the same transient run longer measures the same crossings
        assert longer[name] == pytest.approx(edge[name], rel=1e-9, abs=0), name

    assert long_points > edge_points > 0
    assert refused is not None and "'pulse'" in refused
