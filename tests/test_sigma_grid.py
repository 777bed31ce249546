import json
from dataclasses import replace

import pytest

from index_sigma.char import flow, lvf, samples
from index_sigma.liberty import edit, writer
from index_sigma.liberty.header import header_from_tree
from index_sigma.liberty.reader import cell_tables, read_library
from index_sigma.studies import StudyError, sigma_grid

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
