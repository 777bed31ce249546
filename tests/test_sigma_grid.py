import json
from dataclasses import replace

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


def write_entries(folder, corner):
    slew, load = SLEWS[-1], LOADS[-1]
    early, late = lvf.early_late(made_up_samples(corner, slew, load)["rise_transition"])
    flow.write_sigma_entries(flow.library_file(folder, corner).with_name("sigma_entries.toml"),
                             corner, {CELL: {"group": ARC, "arc": ARC,
                                             "table": "rise_transition", "slew": slew,
                                             "load": load, "early": early, "late": late}})


def fake_simulate(points, build, log=None, count=100):
    """The study's own loop, answered with the made-up samples."""
    return {name: {item.key: (made_up_samples(item.corner, item.slew, item.load), {})
                   for item in cell_points}
            for name, (_, _, cell_points) in points.items()}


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

# made-up nominal rise_transition (s) of two states over a 3 by 3 table, whose order swaps
# inside it, and the state that each entry must be taken from by hand
STATE_NOMINALS = {"A_Y_B0": [[30e-12, 41e-12, 90e-12], [33e-12, 47e-12, 99e-12],
                             [52e-12, 61e-12, 120e-12]],
                  "A_Y_B1": [[29e-12, 43e-12, 88e-12], [35e-12, 46e-12, 101e-12],
                             [50e-12, 64e-12, 119e-12]]}
HAND_STATES = [["A_Y_B0", "A_Y_B1", "A_Y_B0"], ["A_Y_B1", "A_Y_B0", "A_Y_B1"],
               ["A_Y_B0", "A_Y_B1", "A_Y_B0"]]


def test_the_slowest_state_is_taken_entry_by_entry_as_by_hand():
    for i, row in enumerate(HAND_STATES):
        for j, state in enumerate(row):
            forward = [(label, {"rise_transition": values[i][j]})
                       for label, values in STATE_NOMINALS.items()]
            assert sigma_grid.slowest_state(forward, "rise_transition") == state
            assert sigma_grid.slowest_state(forward[::-1], "rise_transition") == state


def test_a_tie_takes_the_first_state_in_group_order():
    tied = [("A_Y_B1", {"cell_fall": 5e-11}), ("A_Y_B0", {"cell_fall": 5e-11})]
    assert sigma_grid.slowest_state(tied, "cell_fall") == "A_Y_B1"
    assert sigma_grid.slowest_state(tied[::-1], "cell_fall") == "A_Y_B0"


@pytest.mark.parametrize("nominal", [{}, {"cell_fall": float("nan")}, {"cell_fall": "5e-11"},
                                     None], ids=["missing", "nan", "text", "none"])
def test_a_state_without_a_nominal_value_fails(nominal):
    with pytest.raises(StudyError, match="no nominal cell_fall"):
        sigma_grid.slowest_state([("A_Y_B0", {"cell_fall": 5e-11}), ("A_Y_B1", nominal)],
                                 "cell_fall")


# the state whose samples are slower at the rerun entry, and its share of the other's
STATE_SCALES = {"A_Y_B0": 0.8, "A_Y_B1": 1.0, "B_Y_A0": 0.9, "B_Y_A1": 1.0}


def state_samples(label, corner, slew, load):
    return {table: [value * STATE_SCALES[label] for value in values]
            for table, values in made_up_samples(corner, slew, load).items()}


def xnor_library(folder, corner, slower):
    """xnor2_1 of the committed library with made-up LVF, whose groups without when take the
    samples of the states in slower."""
    committed = flow.library_file(ROOT / "lib", corner)
    tree = edit.subset(read_library(committed), [XNOR], lvf=False)
    header = header_from_tree(tree, committed)
    cell = cell_tables(tree, XNOR, committed)
    groups = CellSpec.from_entry(flow.cell_entries(names=[XNOR])[0]).groups

    def sigmas_of(label):
        sigmas = {}
        for table in TABLES:
            rows = {"early": [], "late": []}
            for slew in SLEWS:
                pairs = [lvf.early_late(state_samples(label, corner, slew, load)[table])
                         for load in LOADS]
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
            label = group.arcs[0].label if len(group.arcs) == 1 else slower[group.input]
            timings.append(replace(timing, sigmas=sigmas_of(label)))
        pins.append(replace(pin, timings=timings))
    conditions = writer.OperatingConditions(corner, 1.0, flow.CORNERS[corner].temp, 1.8)
    library = writer.Library(f"index_sigma__{corner}", header, conditions,
                             [replace(cell, pins=pins)])
    writer.write_library(library, flow.library_file(folder, corner), "made-up LVF for a test")

    # the largest entry listed in a group without when
    slew, load = SLEWS[-1], LOADS[-1]
    early, late = lvf.early_late(state_samples(slower["A"], corner, slew, load)["cell_rise"])
    flow.write_sigma_entries(flow.library_file(folder, corner).with_name("sigma_entries.toml"),
                             corner, {XNOR: {"group": "A_Y", "arc": slower["A"],
                                             "table": "cell_rise", "slew": slew, "load": load,
                                             "early": early, "late": late}})


def state_simulate(order):
    """The study's own loop, answered with each state's made-up samples and nominal
    cell_rise in the given order, slowest first."""
    def simulate(points, build, log=None, count=100):
        return {name: {item.key: (state_samples(item.arc, item.corner, item.slew, item.load),
                                  {"cell_rise": 60e-12 - 10e-12 * order.index(item.arc)})
                       for item in cell_points}
                for name, (_, _, cell_points) in points.items()}
    return simulate


@pytest.mark.parametrize("slower", ["A_Y_B0", "A_Y_B1"])
def test_a_group_without_when_is_rerun_in_the_state_that_the_study_finds_slowest(
        tmp_path, monkeypatch, slower):
    library, build = tmp_path / "lib", tmp_path / "build"
    xnor_library(library, RERUN, {"A": slower, "B": "B_Y_A1"})
    pending_with(tmp_path, monkeypatch)
    other = "A_Y_B1" if slower == "A_Y_B0" else "A_Y_B0"

    # the study's nominal order agrees with the list
    monkeypatch.setattr(sigma_grid, "simulate", state_simulate([slower, other]))
    rows = sigma_grid.main(library=library, build=build, corners=[RERUN], cells=[XNOR])
    assert [(row["arc"], row["pass"]) for row in rows] == [(slower, True), (slower, True)]

    # it does not, so the other state's samples are taken and miss
    monkeypatch.setattr(sigma_grid, "simulate", state_simulate([other, slower]))
    rows = sigma_grid.main(library=library, build=build, corners=[RERUN], cells=[XNOR])
    assert [(row["arc"], row["pass"]) for row in rows] == [(other, False), (other, False)]
    assert all(f"own state {other}, listed {slower}" in row["where"] for row in rows)


def test_a_listed_state_outside_its_group_fails(tmp_path, monkeypatch):
    library, build = tmp_path / "lib", tmp_path / "build"
    xnor_library(library, RERUN, {"A": "A_Y_B1", "B": "B_Y_A1"})
    pending_with(tmp_path, monkeypatch)
    path = flow.library_file(library, RERUN).with_name("sigma_entries.toml")
    path.write_text(path.read_text().replace('arc = "A_Y_B1"', 'arc = "B_Y_A1"'))
    monkeypatch.setattr(sigma_grid, "simulate", state_simulate(["A_Y_B1", "A_Y_B0"]))
    with pytest.raises(StudyError, match="A_Y has no state B_Y_A1"):
        sigma_grid.main(library=library, build=build, corners=[RERUN], cells=[XNOR])


# groups left out

def xnor_cell_without(tmp_path, label):
    """xnor2_1 of a made-up library, with the LVF of one group taken out."""
    library = tmp_path / "lib"
    xnor_library(library, RERUN, {"A": "A_Y_B1", "B": "B_Y_A1"})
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
