import io
import json
import math

import pytest

from index_sigma import __main__ as cli
from index_sigma.char import flow, kit, samples
from index_sigma.liberty.header import read_header
from index_sigma.liberty.writer import Cell, Library, OperatingConditions, Pin, Table, Timing, \
    write_library
from index_sigma.studies import StudyError, sample_step, sigma

from conftest import run_cli

CELL = "sky130_fd_sc_hd__inv_8"
CORNER = "tt_027C_1v80"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEWS = [0.01, 0.03, 0.1, 0.4, 1.5]
LOADS = [0.0005, 0.002, 0.01, 0.05]

# skewed deviations, so that early and late differ
DEVIATIONS = [((number % 7) - 3) * (1.6 if number % 7 > 3 else 1.0) for number in range(100)]


def made_up_library(folder, slews=SLEWS, loads=LOADS):
    """A library of inv_8 alone with LVF on the given index (ns, pF)."""

    def table(value):
        return Table(slews, loads, [[value * (1 + i + j) for j in range(len(loads))]
                                    for i in range(len(slews))])

    sigmas = {(name, kind): table(0.001) for name in TABLES for kind in ("early", "late")}
    timing = Timing("A", "negative_unate", table(0.05), table(0.04), table(0.07), table(0.05),
                    sigmas=sigmas)
    cell = Cell(CELL, 11.2608, [
        Pin("A", "input", capacitance=0.0176),
        Pin("Y", "output", function="(!A)", max_capacitance=1.13, timings=[timing])])
    header = read_header(kit.shipped_liberty("tt_025C_1v80"))
    library = Library(f"index_sigma__{CORNER}", header,
                      OperatingConditions(CORNER, 1.0, 27.0, 1.8), [cell])
    return write_library(library, flow.library_file(folder, CORNER),
                         "made up for tests/test_sample_step.py")


def made_up_samples(point, count, spread=1.0):
    """{table: samples} of one point, every table and point different, with the deviations
    from the mean scaled by spread, which scales both sigmas by spread."""
    base = {"cell_rise": 20e-12, "cell_fall": 15e-12, "rise_transition": 30e-12,
            "fall_transition": 25e-12}
    scale = (1 + point.slew * 1e9) * (1 + point.load * 1e13)
    return {table: [base[table] * scale * (1 + 0.03 * (index + 1) * spread * deviation)
                    for deviation in DEVIATIONS[:count]]
            for index, table in enumerate(TABLES)}


def faked(spread=None, damage=None, calls=None):
    """A stand-in for the study's own loop: the reference gets the made-up samples, the edge
    transient those with the spreads of {table: spread}, and damage(transient, found) may
    change the answer."""
    spread = spread or {}

    def simulate(points, build, log=None, count=100, transient="edge", step_share=1):
        if calls is not None:
            calls.append((transient, step_share, count,
                          {name: list(cell_points) for name, (_, _, cell_points) in
                           points.items()}))
        found = {}
        for name, (_, _, cell_points) in points.items():
            for point in cell_points:
                rows = made_up_samples(point, count)
                if transient == "edge":
                    for table, share in spread.items():
                        rows[table] = made_up_samples(point, count, share)[table]
                found.setdefault(name, {})[point.key] = (rows, {})
        if damage:
            damage(transient, found)
        return found

    return simulate


@pytest.fixture
def library(tmp_path):
    made_up_library(tmp_path / "lib")
    return tmp_path / "lib", tmp_path / "build"


# points

def test_points_of_an_index_are_the_smallest_the_middle_and_the_largest():
    points = sample_step.index_points([1.0, 2.0, 3.0, 4.0, 5.0], [10.0, 20.0, 30.0, 40.0])
    assert points == [(1.0, 10.0), (3.0, 30.0), (5.0, 40.0)]


def test_a_two_point_index_gives_its_ends_once():
    assert sample_step.index_points([1.0, 2.0], [10.0, 20.0]) == [(1.0, 10.0), (2.0, 20.0)]


@pytest.mark.parametrize("index_1, index_2, words", [
    ([], [10.0], "index_1 is empty"), ([1.0, 2.0], [20.0, 10.0], "index_2 does not rise"),
    ([1.0, 1.0], [10.0], "index_1 does not rise")])
def test_an_empty_or_unordered_index_fails(index_1, index_2, words):
    with pytest.raises(StudyError, match=words):
        sample_step.index_points(index_1, index_2)


# bound

@pytest.mark.parametrize("reference, limit", [(2e-12, 0.05e-12), (10e-12, 0.1e-12)],
                         ids=["floor", "share"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, passed", [(1.01, False), (0.99, True)])
def test_sigma_is_held_to_the_larger_of_the_floor_and_the_share(reference, limit, sign,
                                                                factor, passed):
    row = sample_step.judge("point", reference + sign * factor * limit, reference)
    assert row["bound"] == pytest.approx(limit, rel=1e-12, abs=0)
    assert row["error"] == pytest.approx(sign * factor * limit, rel=1e-6, abs=0)
    assert row["pass"] is passed


@pytest.mark.parametrize("edge, reference", [(float("nan"), 1e-12), (1e-12, float("inf")),
                                             (None, 1e-12)])
def test_a_sigma_that_is_not_a_number_fails(edge, reference):
    with pytest.raises(StudyError, match="sigma is"):
        sample_step.judge("point", edge, reference)


# worst

@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_error_of_each_cell_is_picked_in_either_order(order):
    rows = [{"cell": "a", "corner": CORNER, "error": 0.03e-12, "name": "small"},
            {"cell": "a", "corner": CORNER, "error": -0.04e-12, "name": "large"},
            {"cell": "b", "corner": CORNER, "error": 0.02e-12, "name": "other"},
            {"cell": "b", "corner": CORNER, "error": 0.01e-12, "name": "least"}][::order]
    chosen = sample_step.worst_by_cell(rows)
    assert {key[0]: row["name"] for key, row in chosen.items()} == {"a": "large", "b": "other"}


# summary

NAND3 = "index_sigma_nand3_1_tied"
SUMMARY_ROWS = [
    {"cell": CELL, "corner": CORNER, "error": 0.03e-12, "bound": 0.05e-12, "pass": True},
    {"cell": CELL, "corner": CORNER, "error": -0.12e-12, "bound": 0.1e-12, "pass": False},
    {"cell": CELL, "corner": CORNER, "error": 0.08e-12, "bound": 0.1e-12, "pass": True},
    {"cell": CELL, "corner": "tt_125C_1v80", "error": -0.02e-12, "bound": 0.05e-12,
     "pass": True},
    {"cell": NAND3, "corner": CORNER, "error": 0.01e-12, "bound": 0.05e-12, "pass": True},
    {"cell": NAND3, "corner": CORNER, "error": -0.04e-12, "bound": 0.06e-12, "pass": True}]


def summary_lines(path):
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    rest = lines[len(comments):]
    return comments, rest[0].split(), [line.split() for line in rest[1:]]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_has_a_line_of_each_cell_and_corner_in_either_order(tmp_path, order):
    path = tmp_path / "summary.txt"
    sample_step.write_summary(path, "lib", SUMMARY_ROWS[::order], 100)
    comments, header, lines = summary_lines(path)
    assert comments == [
        f"# written by python -m index_sigma study sample_step --lib lib --summary {path}",
        "# early and late sigma of the edge transient against the same transient at four "
        "times the points per swing run as long as the former rest, 100 samples on the same "
        "draws", sample_step.settings_line(100)]
    assert header == ["cell", "corner", "figures", "worst", "ps", "bound", "ps", "misses"]
    assert lines == [[NAND3, CORNER, "2", "-0.0400", "0.0600", "0"],
                     [CELL, CORNER, "3", "-0.1200", "0.1000", "1"],
                     [CELL, "tt_125C_1v80", "1", "-0.0200", "0.0500", "0"]]


def test_study_writes_the_summary_when_asked(library, monkeypatch, tmp_path):
    folder, build = library
    path = tmp_path / "summary.txt"
    monkeypatch.setattr(sample_step, "simulate", faked(spread={"fall_transition": 1.02}))
    rows = sample_step.main(library=folder, build=build, count=100, summary=path,
                            log=io.StringIO())
    comments, _, lines = summary_lines(path)
    assert comments[0].endswith(f"--lib {folder} --summary {path}")
    assert "100 samples" in comments[1]
    worst = max(rows, key=lambda row: abs(row["error"]))
    assert worst["table"] == "fall_transition" and worst["error"] > 0.0
    assert lines == [[CELL, CORNER, "24", f"{worst['error'] * 1e12:+.4f}",
                      f"{worst['bound'] * 1e12:.4f}", "6"]]


# study

def test_every_point_table_and_kind_of_the_cell_is_a_row(library, monkeypatch):
    folder, build = library
    calls = []
    monkeypatch.setattr(sample_step, "simulate", faked(calls=calls))
    rows = sample_step.main(library=folder, build=build, count=100, log=io.StringIO())
    assert len(rows) == 3 * len(TABLES) * 2
    assert all(row["pass"] and row["error"] == 0.0 for row in rows)

    # both transients on the same points and draws
    assert [call[:3] for call in calls] == [("edge", 1, 100), ("edge_long", 4, 100)]
    assert calls[0][3] == calls[1][3]
    expected = [(SLEWS[0] / 1e9, LOADS[0] / 1e12), (SLEWS[2] / 1e9, LOADS[2] / 1e12),
                (SLEWS[-1] / 1e9, LOADS[-1] / 1e12)]
    assert [(point.slew, point.load) for point in calls[0][3][CELL]] == expected
    assert {(row["slew"], row["load"]) for row in rows} == set(expected)

    report = json.loads((build / "reports" / "sample_step.json").read_text())
    assert report["samples"] == 100 and report["reference"] == {"transient": "edge_long",
                                                                 "step_share": 4}
    for field in ("bound", "edge", "reference", "error", "cell", "corner", "arc", "table",
                  "kind", "slew", "load", "pass"):
        assert field in report["points"][0], field
    assert {row["arc"] for row in report["points"]} == {"A_Y"}


def test_a_table_two_percent_off_misses_and_its_misses_come_last(library, monkeypatch, capsys):
    folder, build = library
    monkeypatch.setattr(sample_step, "simulate", faked(spread={"fall_transition": 1.02}))
    status = cli.main(["study", "sample_step", "--lib", str(folder), "--build", str(build),
                       "--cell", CELL])
    assert status == 1
    captured = capsys.readouterr()
    assert captured.err.strip().endswith("sample_step study: 6 misses")
    report = json.loads((build / "reports" / "sample_step.json").read_text())
    missed = [row for row in report["points"] if not row["pass"]]
    assert {(row["table"], row["kind"]) for row in missed} == {("fall_transition", "early"),
                                                               ("fall_transition", "late")}
    assert len(missed) == 6
    for row in report["points"]:
        assert row["error"] == pytest.approx(0.02 * row["reference"] if not row["pass"] else 0.0,
                                             rel=1e-6, abs=1e-24)
    printed = captured.out.splitlines()
    assert len(printed) == 24 + 1 + 1 + 6
    assert all(line.startswith("sample_step MISS: ") for line in printed[-6:])
    assert all("fall_transition" in line for line in printed[-6:])
    assert any(line.startswith(f"sample_step {CELL} at {CORNER}: worst error") for line in
               printed)


def _drop_a_sample(transient, found):
    if transient == "edge_long":
        rows = next(iter(found[CELL].values()))[0]
        rows["cell_fall"].pop(37)


def _drop_a_point(transient, found):
    if transient == "edge":
        found[CELL].pop(sorted(found[CELL])[-1])


def _nan_in_a_sample(transient, found):
    if transient == "edge":
        rows = next(iter(found[CELL].values()))[0]
        rows["rise_transition"][12] = float("nan")


@pytest.mark.parametrize("damage, words", [
    (_drop_a_sample, "reference .* cell_fall .* 99 samples, not 100"),
    (_drop_a_point, "edge .*: no samples"),
    (_nan_in_a_sample, "edge .* rise_transition .* sample 12 is nan")],
    ids=["missing_sample", "missing_point", "not_finite"])
def test_a_missing_or_garbled_sample_fails(library, monkeypatch, damage, words):
    folder, build = library
    monkeypatch.setattr(sample_step, "simulate", faked(damage=damage))
    with pytest.raises(StudyError, match=words):
        sample_step.main(library=folder, build=build, log=io.StringIO())


def test_a_missing_library_or_a_cell_without_lvf_fails(library, monkeypatch, tmp_path):
    folder, build = library
    monkeypatch.setattr(sample_step, "simulate", faked())
    with pytest.raises(StudyError, match="no library"):
        sample_step.main(library=tmp_path / "nowhere", build=build)
    with pytest.raises(StudyError, match="no LVF of sky130_fd_sc_hd__nand2_1"):
        sample_step.main(library=folder, build=build, cells=["sky130_fd_sc_hd__nand2_1"])
    with pytest.raises(StudyError, match="no library"):
        sample_step.main(library=folder, build=build, corners=["tt_125C_1v80"])


def test_a_study_error_is_one_error_line(tmp_path, capsys):
    status, err = run_cli(capsys, "study", "sample_step", "--lib", str(tmp_path / "nowhere"),
                          "--build", str(tmp_path / "build"))
    assert status == 1
    assert err.startswith("error:") and "no library" in err and "Traceback" not in err


# the study's own loop

def test_simulate_passes_the_transient_to_every_sample(library, monkeypatch):
    _, build = library
    entry = flow.cell_entries(names=[CELL])[0]
    settings, _, _ = flow.settings_for(CORNER, build, [CELL])
    point = samples.Point(CORNER, 27.0, "A_Y", 1e-11, 1e-15)
    runs = []

    def run(jobs, root, label, log=None):
        if "nominal" in label:
            return [[({}, "settle") for _ in args[2]] for _, args in jobs]
        runs.append([(function, args[4], args[6:]) for function, args in jobs])
        return [[[{table: 1e-11 * (number + 1) for table in TABLES} for _ in args[5]]
                 for number in args[4]] for _, args in jobs]

    monkeypatch.setattr(sigma.pool, "run", run)
    found = sigma.simulate({CELL: (entry, settings, [point])}, build, None, 2)
    assert found[CELL][point.key][0]["cell_rise"] == [1e-11, 2e-11]
    found = sigma.simulate({CELL: (entry, settings, [point])}, build, None, 25,
                           transient="former", step_share=4)
    assert found[CELL][point.key][0]["cell_fall"] == [1e-11 * (number + 1)
                                                      for number in range(25)]
    assert runs == [[(sigma.rerun, [0, 1], ("edge", 1))],
                    [(sigma.rerun, list(range(0, 10)), ("former", 4)),
                     (sigma.rerun, list(range(10, 20)), ("former", 4)),
                     (sigma.rerun, list(range(20, 25)), ("former", 4))]]


def test_rerun_passes_the_transient_to_the_bench(monkeypatch):
    taken = []

    class Bench:
        def __init__(self, engine, cell, corner, model_path, thresholds):
            self.engine = self

        def load(self):
            pass

        def output(self, commands, where):
            taken.append(commands[0])

        def sample_arc(self, arc, point, settle, transient="edge", step_share=1):
            taken.append((arc.label, settle, transient, step_share))
            return {}

    monkeypatch.setattr(samples, "SampleBench", Bench)
    monkeypatch.setattr(sigma.pool, "engine", lambda: None)
    entry = flow.cell_entries(names=[CELL])[0]
    point = samples.Point(CORNER, 27.0, "A_Y", 1e-11, 1e-15)
    assert sigma.rerun(entry, "models", None, 1.8, [0], [(point, "settle")]) == [[{}]]
    assert sigma.rerun(entry, "models", None, 1.8, [7, 3], [(point, "settle")], "former",
                       4) == [[{}], [{}]]
    assert taken == ["setseed 1000", ("A_Y", "settle", "edge", 1),
                     "setseed 1007", ("A_Y", "settle", "former", 4),
                     "setseed 1003", ("A_Y", "settle", "former", 4)]


# simulator

def test_study_runs_end_to_end_on_a_made_up_library(tmp_path, monkeypatch):
    monkeypatch.setenv("INDEX_SIGMA_WORKERS", "2")
    made_up_library(tmp_path / "lib", [0.01, 0.1], [0.0005, 0.01])
    log = io.StringIO()
    rows = sample_step.main(library=tmp_path / "lib", build=tmp_path / "build", count=3,
                            log=log)
    assert len(rows) == 2 * len(TABLES) * 2
    assert all(math.isfinite(row["edge"]) and row["reference"] >= 0.0 for row in rows)
    assert any(row["reference"] > 0.0 for row in rows)
    out = log.getvalue().splitlines()
    assert len([line for line in out if line.endswith(("pass", "MISS"))]) == len(rows)
    assert "sample_step: 3 samples, " in "\n".join(out)
    report = json.loads((tmp_path / "build" / "reports" / "sample_step.json").read_text())
    assert report["samples"] == 3 and len(report["points"]) == len(rows)


# committed summary

STAMPS = {(CELL, "edge"): "a" * 64, (CELL, "edge_long"): "b" * 64}


def committed_summary(path, misses=0):
    rows = [{"cell": CELL, "corner": CORNER, "error": 0.03e-12, "bound": 0.05e-12,
             "pass": not misses}]
    sample_step.write_summary(path, "lib", rows, 100, STAMPS)
    return path


def test_summary_stamps_and_misses_are_read_back(tmp_path):
    settings, stamps, misses = sample_step.read_summary(committed_summary(tmp_path / "s.txt", 1))
    assert settings == sample_step.settings_line(100)
    assert stamps == STAMPS and misses == {(CELL, CORNER): 1}


@pytest.mark.parametrize("change, words", [
    (None, "no sample step summary"),
    (lambda text: text + "a line of nothing\n", "line 8 can't be read"),
    (lambda text: "\n".join(line for line in text.splitlines() if "stamp" not in line),
     "lacks its settings, stamps or cells")])
def test_a_missing_or_garbled_summary_raises(tmp_path, change, words):
    path = tmp_path / "s.txt"
    if change is not None:
        path.write_text(change(committed_summary(path).read_text()))
    with pytest.raises(StudyError, match=words):
        sample_step.read_summary(path)


@pytest.mark.parametrize("stamps, misses, failing", [
    (STAMPS, 0, set()),
    ({**STAMPS, (CELL, "edge_long"): "c" * 64}, 0, {"stamp"}),
    (STAMPS, 2, {"misses"})])
def test_committed_summary_is_current_only_with_equal_stamps_and_no_miss(
        library, monkeypatch, tmp_path, stamps, misses, failing):
    folder, build = library
    committed_summary(folder / "sample_step.txt", misses)
    monkeypatch.setattr(sample_step, "stamps_of", lambda points, build: stamps)
    rows = sample_step.current(library=folder, build=build, log=io.StringIO())
    assert {row["check"] for row in rows if not row["pass"]} == failing
    assert len(rows) == 1 + 1 + 2


def test_a_cell_with_lvf_but_no_summary_line_misses(library, monkeypatch):
    folder, build = library
    rows = [{"cell": NAND3, "corner": CORNER, "error": 0.0, "bound": 0.05e-12, "pass": True}]
    sample_step.write_summary(folder / "sample_step.txt", "lib", rows, 100, STAMPS)
    monkeypatch.setattr(sample_step, "stamps_of", lambda points, build: STAMPS)
    rows = sample_step.current(library=folder, build=build, log=io.StringIO())
    [missing] = [row for row in rows if not row["pass"]]
    assert (missing["cell"], missing["misses"]) == (CELL, None)
