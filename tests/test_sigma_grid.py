import json
from dataclasses import replace

import numpy as np
import pytest

from index_sigma.char import flow, lvf, samples
from index_sigma.char.bench import CellSpec
from index_sigma.liberty import edit, writer
from index_sigma.liberty.header import header_from_tree
from index_sigma.liberty.reader import cell_tables, read_library
from index_sigma.studies import StudyError, sigma, sigma_grid

from conftest import ROOT

CELL = "sky130_fd_sc_hd__inv_8"
ARC = "A_Y"
SIMULATED = "tt_027C_1v80"
RERUN = "tt_125C_1v80"
SLEWS = [lvf.written(value, lvf.NS) for value in (10e-12, 1.5e-9)]
LOADS = [lvf.written(value, lvf.PF) for value in (0.5e-15, 100e-15)]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# skewed deviations, so that early and late differ
DEVIATIONS = [((number % 7) - 3) * (1.6 if number % 7 > 3 else 1.0) for number in range(100)]


def made_up_samples(corner, slew, load):
    """{table: 100 samples} of one point, every table and point different."""
    base = {"cell_rise": 20e-12, "cell_fall": 15e-12, "rise_transition": 30e-12,
            "fall_transition": 25e-12}
    scale = (1 + slew * 1e9) * (1 + load * 1e13) * (1.2 if corner == RERUN else 1.0)
    return {table: [base[table] * scale * (1 + 0.004 * (index + 1) * deviation)
                    for deviation in DEVIATIONS]
            for index, table in enumerate(TABLES)}


def point(corner, slew, load):
    return samples.Point(corner, flow.CORNERS[corner].temp, ARC, slew, load)


def library_with_sigmas(folder, corner, swap=False):
    """inv_8 of the committed library with LVF made from the made-up samples."""
    committed = flow.library_file(ROOT / "lib", corner)
    tree = edit.subset(read_library(committed), [CELL], lvf=False)
    header = header_from_tree(tree, committed)
    cell = cell_tables(tree, CELL, committed)
    sigmas = {}
    for table in TABLES:
        rows = {"early": [], "late": []}
        for slew in SLEWS:
            pairs = [lvf.early_late(made_up_samples(corner, slew, load)[table]) for load in LOADS]
            for position, kind in enumerate(lvf.KINDS):
                rows[kind].append([pair[position] * 1e9 for pair in pairs])
        for kind in lvf.KINDS:
            written = rows["late" if swap and kind == "early" else
                           "early" if swap and kind == "late" else kind]
            sigmas[(table, kind)] = writer.Table([value * 1e9 for value in SLEWS],
                                                 [value * 1e12 for value in LOADS], written)
    pins = [replace(pin, timings=[replace(timing, sigmas=sigmas) for timing in pin.timings])
            for pin in cell.pins]
    conditions = writer.OperatingConditions(corner, 1.0, flow.CORNERS[corner].temp, 1.8)
    library = writer.Library(f"index_sigma__{corner}", header, conditions,
                             [replace(cell, pins=pins)])
    path = flow.library_file(folder, corner)
    writer.write_library(library, path, "made-up LVF for a test")
    return path


def write_store(build, corner):
    for number in range(sigma_grid.SAMPLES):
        path = samples.store_path(build / "lvf" / "samples", CELL, number)
        path.parent.mkdir(parents=True, exist_ok=True)
        stored = json.loads(path.read_text())["points"] if path.exists() else {}
        for slew in SLEWS:
            for load in LOADS:
                values = made_up_samples(corner, slew, load)
                stored[point(corner, slew, load).key] = {table: values[table][number]
                                                          for table in TABLES}
        path.write_text(json.dumps({"stamp": "test", "seed": samples.seed(number),
                                    "points": stored}))


def entry_list(folder, corner, cell, row):
    """lib/CORNER/sigma_entries.toml with one row, by the characteriser's writer. A row
    without states is written with its states line taken out."""
    path = flow.library_file(folder, corner).with_name("sigma_entries.toml")
    flow.write_sigma_entries(path, corner, {cell: {"states": [], **row}})
    if "states" not in row:
        path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                                if not line.startswith("states =")))
    return path


def write_entries(folder, corner):
    slew, load = SLEWS[-1], LOADS[-1]
    early, late = lvf.early_late(made_up_samples(corner, slew, load)["rise_transition"])
    entry_list(folder, corner, CELL, {"group": ARC, "states": [ARC], "table": "rise_transition",
                                      "slew": slew, "load": load, "early": early, "late": late})


def middle(values):
    """A nominal value of each table, the middle one of its samples."""
    return {table: sorted(rows)[len(rows) // 2] for table, rows in values.items()}


def fake_simulate(points, build, log=None, count=100):
    """The study's own loop, answered with the made-up samples."""
    answers = {}
    for name, (_, _, cell_points) in points.items():
        answers[name] = {}
        for item in cell_points:
            values = made_up_samples(item.corner, item.slew, item.load)
            answers[name][item.key] = (values, middle(values))
    return answers


@pytest.fixture
def folders(tmp_path, monkeypatch):
    library, build = tmp_path / "lib", tmp_path / "build"
    for corner in (SIMULATED, RERUN):
        library_with_sigmas(library, corner)
        write_entries(library, corner)
    monkeypatch.setattr(sigma_grid, "simulate", fake_simulate)
    return library, build


@pytest.fixture
def sampled(folders):
    """The folders after a CI sample run: the rebuilt library and the stored samples."""
    library, build = folders
    library_with_sigmas(build / "lib" / "sample", SIMULATED)
    write_store(build, SIMULATED)
    return library, build


def test_a_simulated_cell_on_an_empty_build_fails(folders):
    library, build = folders
    with pytest.raises(StudyError, match="CI sample"):
        sigma_grid.main(library=library, build=build, corners=[SIMULATED], log=None)


def test_the_samples_are_read_from_the_store_that_the_environment_names(folders, monkeypatch,
                                                                         tmp_path):
    library, build = folders
    library_with_sigmas(build / "lib" / "sample", SIMULATED)
    elsewhere = tmp_path / "store"
    write_store(elsewhere, SIMULATED)
    monkeypatch.setenv(samples.STORE_VARIABLE, str(elsewhere / "lvf" / "samples"))
    rows = sigma_grid.main(library=library, build=build, corners=[SIMULATED], log=None)
    assert rows and all(row["pass"] for row in rows)

    # the build folder's own store is not read then
    monkeypatch.setenv(samples.STORE_VARIABLE, str(tmp_path / "empty"))
    with pytest.raises(StudyError, match="CI sample"):
        sigma_grid.main(library=library, build=build, corners=[SIMULATED], log=None)


def test_every_cell_and_corner_with_lvf_is_listed_as_checked(sampled):
    library, build = sampled
    rows = sigma_grid.main(library=library, build=build, corners=[SIMULATED, RERUN])
    report = json.loads((build / "reports" / "sigma_grid.json").read_text())
    held = {(item["cell"], item["corner"]): item["held"] for item in report["checked"]}
    assert held == {(CELL, SIMULATED): "every entry against the CI samples",
                    (CELL, RERUN): "largest entry against a same-seed rerun"}
    assert all(row["pass"] for row in rows)

    # committed and rebuilt entries, the fixed entry's samples, the rerun's early and late
    checks = [row["check"] for row in rows]
    assert checks.count("entry") == 2 * len(TABLES) * 2 * len(SLEWS) * len(LOADS)
    assert checks.count("samples") == len(TABLES)
    assert checks.count("rerun") == 2


def test_swapped_early_and_late_in_the_committed_library_miss(sampled):
    library, build = sampled
    library_with_sigmas(library, SIMULATED, swap=True)
    rows = sigma_grid.main(library=library, build=build, corners=[SIMULATED])
    missed = {(row["source"], row["where"].split()[2]) for row in rows if not row["pass"]}
    assert missed == {("committed", "early"), ("committed", "late")}


def test_a_rerun_of_the_largest_entry_off_by_two_percent_misses(folders, monkeypatch):
    library, build = folders

    def off(points, build, log=None, count=100):
        return {name: {key: ({table: [value * 1.02 for value in values]
                              for table, values in rows.items()}, nominal)
                       for key, (rows, nominal) in found.items()}
                for name, found in fake_simulate(points, build).items()}

    monkeypatch.setattr(sigma_grid, "simulate", off)
    rows = sigma_grid.main(library=library, build=build, corners=[RERUN])
    assert [row["pass"] for row in rows] == [False, False]


def _nan_in_sample_3(path):
    data = json.loads(path.read_text())
    data["points"][next(iter(data["points"]))]["cell_rise"] = float("nan")
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("number, damage, message", [
    (57, lambda path: path.unlink(), "no stored sample"),
    (12, lambda path: path.write_text("{ not json"), "can't be read"),
    (3, _nan_in_sample_3, "not a finite number"),
], ids=["missing", "garbled", "not_finite"])
def test_a_damaged_stored_sample_fails(sampled, number, damage, message):
    library, build = sampled
    damage(samples.store_path(build / "lvf" / "samples", CELL, number))
    with pytest.raises(StudyError, match=message):
        sigma_grid.main(library=library, build=build, corners=[SIMULATED])


def test_an_entry_list_that_disagrees_with_the_library_fails(folders):
    library, build = folders
    path = flow.library_file(library, RERUN).with_name("sigma_entries.toml")
    path.write_text(path.read_text().replace("table = \"rise_transition\"",
                                             "table = \"fall_transition\""))
    with pytest.raises(StudyError, match="in the list and"):
        sigma_grid.main(library=library, build=build, corners=[RERUN])


# groups without when

XNOR = "sky130_fd_sc_hd__xnor2_1"
A_STATES = ["A_Y_B0", "A_Y_B1"]

# each state's samples spread about the middle made-up value by its own share and draws, so
# that the per-sample largest value takes from both states of a group
STATE_SPREADS = {"A_Y_B0": 0.01, "A_Y_B1": 0.025, "B_Y_A0": 0.02, "B_Y_A1": 0.012}
STATE_DRAWS = {label: np.random.default_rng(number).standard_normal(100).tolist()
               for number, label in enumerate(STATE_SPREADS)}


def state_samples(label, corner, slew, load):
    centre = middle(made_up_samples(corner, slew, load))
    spread, draws = STATE_SPREADS[label], STATE_DRAWS[label]
    return {table: [centre[table] * (1 + spread * draw) for draw in draws] for table in TABLES}


def group_sigmas(labels, corner, slew, load, table):
    """Early and late sigma of a group over the states in labels, by the characteriser's
    reduction of the made-up samples."""
    found = [state_samples(label, corner, slew, load) for label in labels]
    sigmas = lvf.group_early_late([(middle(values)[table], values[table]) for values in found])
    return sigmas["early"], sigmas["late"]


def xnor_library(folder, corner, states=A_STATES):
    """xnor2_1 of the committed library with made-up LVF, and the largest entry of its group
    A_Y listed with the states given, or with none where states is None."""
    committed = flow.library_file(ROOT / "lib", corner)
    tree = edit.subset(read_library(committed), [XNOR], lvf=False)
    header = header_from_tree(tree, committed)
    cell = cell_tables(tree, XNOR, committed)
    groups = CellSpec.from_entry(flow.cell_entries(names=[XNOR])[0]).groups

    def sigmas_of(labels):
        sigmas = {}
        for table in TABLES:
            rows = {"early": [], "late": []}
            for slew in SLEWS:
                pairs = [group_sigmas(labels, corner, slew, load, table) for load in LOADS]
                for position, kind in enumerate(lvf.KINDS):
                    rows[kind].append([pair[position] * 1e9 for pair in pairs])
            for kind in lvf.KINDS:
                sigmas[(table, kind)] = writer.Table([value * 1e9 for value in SLEWS],
                                                     [value * 1e12 for value in LOADS],
                                                     rows[kind])
        return sigmas

    pins = []
    for pin in cell.pins:
        timings = []
        for timing in pin.timings:
            group = next(group for group in groups if group.input == timing.related_pin and
                         group.when == timing.when)
            timings.append(replace(timing, sigmas=sigmas_of([arc.label for arc in group.arcs])))
        pins.append(replace(pin, timings=timings))
    conditions = writer.OperatingConditions(corner, 1.0, flow.CORNERS[corner].temp, 1.8)
    library = writer.Library(f"index_sigma__{corner}", header, conditions,
                             [replace(cell, pins=pins)])
    writer.write_library(library, flow.library_file(folder, corner), "made-up LVF for a test")

    # the largest entry listed in a group without when
    slew, load = SLEWS[-1], LOADS[-1]
    early, late = group_sigmas(A_STATES, corner, slew, load, "cell_rise")
    row = {"group": "A_Y", "table": "cell_rise", "slew": slew, "load": load, "early": early,
           "late": late}
    if states is not None:
        row["states"] = states
    return entry_list(folder, corner, XNOR, row)


def state_simulate(scales=None):
    """The study's own loop, answered with each state's made-up samples and their middle
    values as nominal, the samples of the states in scales scaled."""
    scales = scales or {}

    def simulate(points, build, log=None, count=100):
        answers = {}
        for name, (_, _, cell_points) in points.items():
            answers[name] = {}
            for item in cell_points:
                values = state_samples(item.arc, item.corner, item.slew, item.load)
                scale = scales.get(item.arc, 1.0)
                answers[name][item.key] = ({table: [value * scale for value in rows]
                                            for table, rows in values.items()}, middle(values))
        return answers
    return simulate


def test_the_states_of_a_group_take_from_each_other_at_the_rerun_entry():
    # the group's sigma is neither state's own, so a rerun of one state would miss
    slew, load = SLEWS[-1], LOADS[-1]
    group = group_sigmas(A_STATES, RERUN, slew, load, "cell_rise")
    for label in A_STATES:
        alone = sigma.early_late(state_samples(label, RERUN, slew, load)["cell_rise"])
        assert any(abs(mine - own) > 2 * sigma_grid.RERUN_BOUND * own
                   for mine, own in zip(alone, group)), label


def test_a_group_without_when_is_rerun_in_every_state_and_reduced_as_a_group(tmp_path,
                                                                           monkeypatch):
    library, build = tmp_path / "lib", tmp_path / "build"
    xnor_library(library, RERUN)
    pending_with(tmp_path, monkeypatch)
    monkeypatch.setattr(sigma_grid, "simulate", state_simulate())
    rows = sigma_grid.main(library=library, build=build, corners=[RERUN], cells=[XNOR])
    assert [row["pass"] for row in rows] == [True, True]
    assert all(row["states"] == A_STATES for row in rows)
    assert [row["where"].split()[-1] for row in rows] == ["early", "late"]


# the narrow state's upper tail lies under the wide one's, whose own late sigma floors the
# group's, so samples of the narrow state 5% off move the early sigma alone
@pytest.mark.parametrize("label, passed", [("A_Y_B0", [False, True]),
                                           ("A_Y_B1", [False, False])])
def test_a_rerun_with_the_samples_of_one_state_off_misses(tmp_path, monkeypatch, label, passed):
    library, build = tmp_path / "lib", tmp_path / "build"
    xnor_library(library, RERUN)
    pending_with(tmp_path, monkeypatch)
    monkeypatch.setattr(sigma_grid, "simulate", state_simulate({label: 1.05}))
    rows = sigma_grid.main(library=library, build=build, corners=[RERUN], cells=[XNOR])
    assert [row["pass"] for row in rows] == passed
    assert all(row["floored"] is True for row in rows)


@pytest.mark.parametrize("states", [A_STATES[::-1], A_STATES[:1], A_STATES + ["B_Y_A1"],
                                    ["A_Y_B0", "B_Y_A1"], "A_Y_B0"],
                         ids=["backwards", "one_missing", "one_more", "other_group", "text"])
def test_listed_states_unlike_the_group_fail(tmp_path, monkeypatch, states):
    library, build = tmp_path / "lib", tmp_path / "build"
    xnor_library(library, RERUN, states)
    pending_with(tmp_path, monkeypatch)
    monkeypatch.setattr(sigma_grid, "simulate", state_simulate())
    expected = f"lists the states {states!r}, but the group has {A_STATES!r}"
    with pytest.raises(StudyError) as error:
        sigma_grid.main(library=library, build=build, corners=[RERUN], cells=[XNOR])
    assert expected in str(error.value)


def test_an_entry_without_states_fails(tmp_path, monkeypatch):
    library, build = tmp_path / "lib", tmp_path / "build"
    xnor_library(library, RERUN, None)
    pending_with(tmp_path, monkeypatch)
    monkeypatch.setattr(sigma_grid, "simulate", state_simulate())
    with pytest.raises(StudyError, match="A_Y lists no states"):
        sigma_grid.main(library=library, build=build, corners=[RERUN], cells=[XNOR])


# groups left out

def xnor_cell_without(tmp_path, label):
    """xnor2_1 of a made-up library, with the LVF of one group taken out."""
    library = tmp_path / "lib"
    xnor_library(library, RERUN)
    path = flow.library_file(library, RERUN)
    cell = cell_tables(read_library(path), XNOR, path)
    pins = [replace(pin, timings=[replace(timing, sigmas={})
                                  if (timing.related_pin, timing.when) == label else timing
                                  for timing in pin.timings])
            for pin in cell.pins]
    return replace(cell, pins=pins)


def pending_with(tmp_path, monkeypatch, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}    left out for a test\n" for key in keys) +
                    "plan:peer    not built yet\n")
    monkeypatch.setattr(flow, "PENDING", path)


def test_a_group_left_out_and_listed_is_skipped(tmp_path, monkeypatch):
    cell = xnor_cell_without(tmp_path, ("B", None))
    pending_with(tmp_path, monkeypatch, f"lvf:{XNOR}/{RERUN}/B_Y")
    entry = flow.cell_entries(names=[XNOR])[0]
    pairs = sigma.groups_of(entry, cell, "made-up", RERUN)
    assert [group.label for group, _ in pairs] == ["A_Y_B0", "A_Y_B1", "A_Y", "B_Y_A0",
                                                   "B_Y_A1"]


@pytest.mark.parametrize("keys", [[], [f"lvf:{XNOR}/tt_025C_1v80/B_Y"],
                                  [f"lvf:sky130_fd_sc_hd__nand2_1/{RERUN}/B_Y"]],
                         ids=["unlisted", "other_corner", "other_cell"])
def test_a_group_left_out_but_not_listed_fails(tmp_path, monkeypatch, keys):
    cell = xnor_cell_without(tmp_path, ("B", None))
    pending_with(tmp_path, monkeypatch, *keys)
    entry = flow.cell_entries(names=[XNOR])[0]
    with pytest.raises(StudyError, match="has no LVF for timing group B_Y"):
        sigma.groups_of(entry, cell, "made-up", RERUN)


def test_a_listed_group_that_has_lvf_fails(tmp_path, monkeypatch):
    cell = xnor_cell_without(tmp_path, ("B", None))
    pending_with(tmp_path, monkeypatch, f"lvf:{XNOR}/{RERUN}/B_Y", f"lvf:{XNOR}/{RERUN}/A_Y")
    entry = flow.cell_entries(names=[XNOR])[0]
    with pytest.raises(StudyError, match="A_Y has LVF, but .* lists it as left out"):
        sigma.groups_of(entry, cell, "made-up", RERUN)


def test_a_missing_pending_list_fails(tmp_path, monkeypatch):
    cell = xnor_cell_without(tmp_path, ("B", None))
    monkeypatch.setattr(flow, "PENDING", tmp_path / "nothing")
    entry = flow.cell_entries(names=[XNOR])[0]
    with pytest.raises(StudyError, match="no pending list"):
        sigma.groups_of(entry, cell, "made-up", RERUN)
