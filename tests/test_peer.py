import io
import json
import math
import shutil
import statistics
import subprocess
import sys

import pytest

from index_sigma.char import flow, nldm
from index_sigma.char.bench import Corner, Thresholds
from index_sigma.liberty.reader import read_library
from index_sigma.liberty.writer import TABLES
from index_sigma.peer import adapter, config
from index_sigma.studies import StudyError, peer

from conftest import ROOT

FIXTURES = ROOT / "tests" / "fixtures"
CHARLIB_LIB = FIXTURES / "charlib_tt_025C_1v80.lib"
MEAS_OUTPUT = FIXTURES / "ngspice45_shared_meas.txt"


# configuration

MADE_UP = {"name": "made_up_cell", "inputs": ["A", "B"], "outputs": {"Y": "!(A&B) | !A"}}


def made_up_subcircuit(name):
    return (f".subckt {name} A B VGND VNB VPB VPWR Y\n"
            "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
            "X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n",
            ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])


def test_slews_are_the_index_over_the_slew_thresholds_distance():
    # 10 ps and 1.5 ns between 20 and 80% are ramps of 10 / 0.6 ps and 1.5 / 0.6 ns
    slews = config.charlib_slews([10e-12, 1.5e-9], Thresholds())
    assert slews == pytest.approx([0.0166667, 2.5], rel=1e-5)
    wide = config.charlib_slews([1e-9], Thresholds(slew_lower_rise=10.0, slew_upper_rise=90.0))
    assert wide == pytest.approx([1.25], rel=1e-12)


def test_the_configuration_of_a_made_up_cell(tmp_path):
    settings = nldm.Settings(Corner("tt_025C_1v80", "tt", 1.8, 25.0), Thresholds(), "unused")
    data = config.configuration([MADE_UP], settings, {"made_up_cell": {"Y": 20e-15}}, tmp_path,
                                "models.spice")
    cell = data["cells"]["made_up_cell"]
    assert cell["inputs"] == ["A", "B"] and cell["outputs"] == ["Y"]
    assert cell["functions"] == ["Y=~(A&B)|~A"]
    assert cell["models"] == ["models.spice"]
    assert cell["netlist"] == str(tmp_path / "made_up_cell.sp")
    assert cell["slews"][0] == pytest.approx(0.01 / 0.6) and cell["slews"][-1] == pytest.approx(2.5)
    assert cell["loads"][0] == pytest.approx(0.0005) and cell["loads"][-1] == pytest.approx(0.02)
    assert len(cell["slews"]) == len(cell["loads"]) == 5
    assert data["settings"]["temperature"] == 25.0
    assert data["settings"]["named_nodes"] == {"vdd": {"name": "VPWR", "voltage": 1.8},
                                               "vss": {"name": "VGND", "voltage": 0.0}}
    assert data["settings"]["logic_thresholds"] == {"low": 0.2, "high": 0.8,
                                                    "low_to_high": 0.5, "high_to_low": 0.5}

    # written as JSON, which YAML reads as well
    path = config.write(tmp_path, data, {"made_up_cell": "* netlist\n"})
    assert __import__("json").loads(path.read_text()) == data
    assert (tmp_path / "made_up_cell.sp").read_text() == "* netlist\n"


@pytest.mark.parametrize("change, message", [
    ({"output_rise": 40.0}, "same delay threshold"),
    ({"slew_lower_fall": 10.0}, "one pair of slew thresholds"),
])
def test_thresholds_that_charlib_cannot_take_fail(tmp_path, change, message):
    settings = nldm.Settings(Corner("tt_025C_1v80", "tt", 1.8, 25.0), Thresholds(**change),
                             "unused")
    with pytest.raises(config.PeerError, match=message):
        config.configuration([MADE_UP], settings, {"made_up_cell": {"Y": 20e-15}}, tmp_path,
                             "models.spice")


def test_the_wrapper_ties_the_wells_to_the_rails_around_the_renamed_kit_cell():
    text = config.wrapper_text("made_up_cell", made_up_subcircuit)
    lines = text.splitlines()
    subcircuits = [line for line in lines if line.startswith(".subckt")]
    assert subcircuits == [".subckt made_up_cell A B VGND VPWR Y",
                           ".subckt made_up_cell_kit A B VGND VNB VPB VPWR Y"]
    assert "Xcell A B VGND VGND VPWR VPWR Y made_up_cell_kit" in lines


def test_a_cell_without_well_pins_fails():
    def no_wells(name):
        return f".subckt {name} A VGND VPWR Y\n.ends\n", ["A", "VGND", "VPWR", "Y"]
    with pytest.raises(config.PeerError, match="no VNB"):
        config.wrapper_text("made_up_cell", no_wells)


# adapter

def test_the_adapter_reads_both_measurements_of_a_captured_run():
    lines = MEAS_OUTPUT.read_text().splitlines()
    found = adapter.measurements(lines, ["rise_delay", "out_slew"])
    assert found == {"rise_delay": 7.344776e-10, "out_slew": 1.444012e-09}

    # a ramp of 1 ns into an RC of 1 ns crosses its 20 and 80% about RC ln 4 apart
    assert found["out_slew"] == pytest.approx(1e-9 * math.log(4), rel=0.05)


def test_a_run_without_measurements_fails():
    lines = [line for line in MEAS_OUTPUT.read_text().splitlines()
             if "=" not in line or "targ" not in line]
    with pytest.raises(adapter.AdapterError, match="no value for rise_delay, out_slew"):
        adapter.measurements(lines, ["rise_delay", "out_slew"])
    failed = lines + ["meas tran out_slew failed!"]
    with pytest.raises(adapter.AdapterError, match="out_slew failed"):
        adapter.measurements(failed, ["out_slew"])


# CharLib's Liberty

def test_charlib_s_liberty_is_read_table_by_table():
    tables = peer.charlib_tables(CHARLIB_LIB)
    assert sorted(tables) == [("sky130_fd_sc_hd__nand3_1", pin, "Y") for pin in "ABC"] + \
        [("sky130_fd_sc_hd__xnor2_1", pin, "Y") for pin in "AB"]
    index_1, index_2, rows = tables[("sky130_fd_sc_hd__nand3_1", "A", "Y")]["cell_rise"]
    assert index_1[0] == pytest.approx(0.01 / 0.6) and index_2[0] == 0.0005
    assert len(rows) == 5 and all(len(row) == 5 for row in rows)


def _changed(tmp_path, old, new, count=1):
    text = CHARLIB_LIB.read_text()
    assert old in text
    path = tmp_path / "charlib.lib"
    path.write_text(text.replace(old, new, count))
    return path


def test_a_charlib_liberty_with_a_missing_or_extra_arc_fails(tmp_path):
    entries = flow.cell_entries(names=list(config.CELLS))
    tables = peer.charlib_tables(CHARLIB_LIB)
    peer.check_arcs(tables, entries)
    path = _changed(tmp_path, 'related_pin : "C";', 'related_pin : "A";')
    with pytest.raises(StudyError, match="two timing groups from A to Y"):
        peer.charlib_tables(path)
    del tables[("sky130_fd_sc_hd__nand3_1", "C", "Y")]
    with pytest.raises(StudyError, match="no arc sky130_fd_sc_hd__nand3_1 C to Y"):
        peer.check_arcs(tables, entries)
    tables = peer.charlib_tables(CHARLIB_LIB)
    with pytest.raises(StudyError, match="sky130_fd_sc_hd__xnor2_1 B to Y that the cell list"):
        peer.check_arcs(tables, [entry for entry in entries
                                 if entry["name"] == "sky130_fd_sc_hd__nand3_1"] +
                        [{"name": "sky130_fd_sc_hd__xnor2_1", "inputs": ["A"],
                          "outputs": {"Y": "A"}}])


def test_a_charlib_liberty_with_a_missing_table_fails(tmp_path):
    path = _changed(tmp_path, "cell_fall (delay_template_5x5)", "cell_fell (delay_template_5x5)")
    with pytest.raises(StudyError, match="has no cell_fall"):
        peer.charlib_tables(path)


def test_a_charlib_liberty_with_a_garbled_table_fails(tmp_path):
    text = CHARLIB_LIB.read_text()
    start = text.index("values (")
    end = text.index(");", start)
    row = text.index('"', start)
    path = tmp_path / "charlib.lib"
    path.write_text(text[:row] + text[text.index('\\\n', row) + 2:])
    with pytest.raises(StudyError, match="4 rows for 5 by 5 points"):
        peer.charlib_tables(path)
    path.write_text(text[:start] + "values ( \"1, 2, ) ;" + text[end + 2:])
    with pytest.raises(StudyError, match="can't be read"):
        peer.charlib_tables(path)


def test_a_charlib_liberty_in_other_units_or_missing_fails(tmp_path):
    with pytest.raises(StudyError, match="not in the 1ns and 1pF"):
        peer.charlib_tables(_changed(tmp_path, 'time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(StudyError, match="wrote no Liberty"):
        peer.charlib_tables(tmp_path / "nothing.lib")


# medians

def test_the_median_and_worst_of_unequal_differences_in_both_orders():
    errors = [0.01, -0.2, 0.05, 0.03, -0.04]
    for order in (errors, errors[::-1]):
        row = peer.median_row("cell", "cell_rise", order)
        assert row["error"] == pytest.approx(0.04) and row["worst"] == -0.2 and row["pass"]


@pytest.mark.parametrize("median, passed", [(0.0999, True), (0.1001, False)])
def test_a_median_just_past_the_bound_misses(median, passed):
    row = peer.median_row("cell", "cell_fall", [0.0, median, -median, 0.3, -0.5])
    assert row["error"] == pytest.approx(median) and row["pass"] is passed


def test_a_table_with_no_entry_fails():
    with pytest.raises(StudyError, match="no entry"):
        peer.median_row("cell", "cell_fall", [])


# comparison against the committed library

NAND3 = "sky130_fd_sc_hd__nand3_1"
XNOR2 = "sky130_fd_sc_hd__xnor2_1"


def _chosen():
    """The side states that CharLib's run at tt_025C_1v80 recorded."""
    chosen = []
    for pin in "ABC":
        side = {other: "1" for other in "ABC" if other != pin}
        chosen += [{"cell": NAND3, "input": pin, "output": "Y", "edge": edge, "side": side}
                   for edge in ("rise", "fall")]
    chosen += [{"cell": XNOR2, "input": "A", "output": "Y", "edge": "rise", "side": {"B": "0"}},
               {"cell": XNOR2, "input": "A", "output": "Y", "edge": "fall", "side": {"B": "1"}},
               {"cell": XNOR2, "input": "B", "output": "Y", "edge": "rise", "side": {"A": "0"}},
               {"cell": XNOR2, "input": "B", "output": "Y", "edge": "fall", "side": {"A": "1"}}]
    return chosen


def _compare(chosen):
    from index_sigma.liberty.reader import read_library
    library = flow.library_file(ROOT / "lib", config.CORNER)
    return peer.compare(peer.charlib_tables(CHARLIB_LIB), chosen, read_library(library),
                        library, Thresholds())


def test_charlib_s_tables_are_held_to_the_when_group_of_their_side_state():
    entries = _compare(_chosen())
    assert len(entries) == 5 * 4 * 25
    xnor = {(entry["pin"], entry["table"]): entry["when"] for entry in entries
            if entry["cell"] == "sky130_fd_sc_hd__xnor2_1"}
    assert xnor[("A", "cell_rise")] == "!B" and xnor[("A", "fall_transition")] == "B"
    assert xnor[("B", "rise_transition")] == "!A" and xnor[("B", "cell_fall")] == "A"
    assert max(abs(entry["error"]) for entry in entries) < 0.05

    # the other side state of xnor2_1's A to Y rise is another arc, and misses by far more
    swapped = [item if (item["cell"], item["input"], item["edge"]) != (XNOR2, "A", "rise")
               else {**item, "side": {"B": "1"}} for item in _chosen()]
    moved = [entry for entry in _compare(swapped)
             if (entry["cell"], entry["pin"], entry["edge"]) ==
             ("sky130_fd_sc_hd__xnor2_1", "A", "rise")]
    assert statistics.median([abs(entry["error"]) for entry in moved]) > 0.1


def test_a_run_that_names_no_side_state_fails():
    chosen = [item for item in _chosen() if (item["input"], item["edge"]) != ("C", "fall")]
    with pytest.raises(StudyError, match="no side state of sky130_fd_sc_hd__nand3_1 C to Y fall"):
        _compare(chosen)

    # a side state recorded for the other cell's pin of the same name does not serve
    chosen = [item for item in _chosen() if (item["cell"], item["input"], item["edge"]) !=
              (NAND3, "A", "rise")]
    with pytest.raises(StudyError, match="no side state of sky130_fd_sc_hd__nand3_1 A to Y rise"):
        _compare(chosen)
    chosen = [item for item in _chosen() if (item["input"], item["edge"]) != ("C", "fall")]
    with pytest.raises(StudyError, match="no side state of sky130_fd_sc_hd__nand3_1 C to Y fall"):
        _compare(chosen)


# CharLib's run

def test_a_missing_charlib_environment_fails(tmp_path):
    with pytest.raises(StudyError, match="no CharLib environment"):
        peer.run_charlib(tmp_path, tmp_path / "python")


def test_a_charlib_that_does_not_import_fails_with_its_own_message(tmp_path):
    # the project's own environment has no CharLib, nor the PySpice that the adapter loads first
    with pytest.raises(StudyError, match="CharLib failed: ModuleNotFoundError: No module named "
                                         "'PySpice'"):
        peer.run_charlib(tmp_path, sys.executable)
    assert (tmp_path / "charlib.log").is_file()


def test_a_configuration_error_reaches_the_study_as_a_study_error(monkeypatch):
    assert not issubclass(config.PeerError, StudyError)

    def refuse(*arguments):
        raise config.PeerError("made_up_cell has 2 outputs; the peer run takes cells of one")
    monkeypatch.setattr(config, "prepare", refuse)
    with pytest.raises(StudyError, match="made_up_cell has 2 outputs"):
        peer.prepared(None, [], None, None, None)


def test_the_peer_package_imports_nothing_from_the_studies():
    code = ("import sys, index_sigma.peer.config, index_sigma.peer.run; "
            "print([name for name in sys.modules if name.startswith('index_sigma.studies')])")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[]"


# committed result

ARCS = [{key: item[key] for key in ("cell", "input", "output", "edge", "side")}
        for item in _chosen()]
POINT = {"cell": XNOR2, "input": "A", "output": "Y", "edge": "rise", "side": {"B": "0"},
         "slew_index": 2, "load_index": 2, "slew_ns": 0.2041241451666667,
         "load_pf": 0.005889487173, "delay_s": 1.961434e-10, "transition_s": 1.620313e-10}
VERSIONS = {"charlib": "1.0.0", "pyspice": "1.5", "ngspice": "45"}


def _rows(median=0.01):
    return [{"cell": cell, "table": table, "entries": 25, "error": median, "worst": -0.02,
             "pass": median <= peer.BOUND} for cell in (NAND3, XNOR2) for table in TABLES]


def _stamps():
    return {**peer.code_stamps(), "configuration": "a" * 64, "models": "b" * 64, **VERSIONS}


def _written(tmp_path, stamps=None):
    path = tmp_path / "peer.toml"
    peer.write_result(path, "python -m index_sigma study peer", _rows(), ARCS, POINT,
                      stamps or _stamps())
    return path


def test_the_result_reads_back_as_written(tmp_path):
    path = _written(tmp_path)
    result = peer.read_result(path)
    assert result["point"] == POINT
    assert result["stamps"] == _stamps()
    assert sorted(map(json.dumps, result["arcs"])) == sorted(map(json.dumps, ARCS))
    assert [(row["cell"], row["table"], row["median"]) for row in result["tables"]] == \
        [(row["cell"], row["table"], row["error"]) for row in _rows()]
    peer.check_listing(result, flow.cell_entries(names=list(config.CELLS)), path)


@pytest.mark.parametrize("old, new, message", [
    ('corner = "tt_025C_1v80"', 'corner = "tt_025C_1v80', "can't be read"),
    ('corner = "tt_025C_1v80"', 'corner = "tt_100C_1v80"', "corner is 'tt_100C_1v80'"),
    ("delay_s = 1.961434e-10", 'delay_s = "fast"', "delay_s is 'fast'"),
    ("delay_s = 1.961434e-10", "delay_s = -1.961434e-10", "not a positive number"),
    ("load_index = 2", "load_index = -2", "load_index is -2"),
    ('side = { "B" = "0" }\nslew_index', 'side = { "B" = "x" }\nslew_index', "side is"),
    ('"models" = "bbbb', '"models" = "zzzz', "stamp models is"),
    ('"charlib" = "1.0.0"', '"charlib" = ""', "stamp charlib is ''"),
    ("[point]", "[spot]", "incomplete or garbled"),
])
def test_a_garbled_result_fails(tmp_path, old, new, message):
    path = _written(tmp_path)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(StudyError, match=message):
        peer.read_result(path)


def test_a_missing_result_fails(tmp_path):
    with pytest.raises(StudyError, match="no committed peer result at .*; make lib writes it"):
        peer.read_result(tmp_path / "peer.toml")


def test_a_result_without_an_arc_or_off_its_arcs_fails(tmp_path):
    entries = flow.cell_entries(names=list(config.CELLS))
    result = peer.read_result(_written(tmp_path))
    short = {**result, "arcs": result["arcs"][1:]}
    with pytest.raises(StudyError, match="not one of each input, output and edge"):
        peer.check_listing(short, entries, "peer.toml")
    moved = {**result, "point": {**result["point"], "side": {"B": "1"}}}
    with pytest.raises(StudyError, match="point's arc and side state are not among its arcs"):
        peer.check_listing(moved, entries, "peer.toml")
    fewer = {**result, "tables": result["tables"][:-1]}
    with pytest.raises(StudyError, match="not one of each cell and table"):
        peer.check_listing(fewer, entries, "peer.toml")


def test_a_missing_or_extra_stamp_fails(tmp_path):
    path = _written(tmp_path)
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith('"models" = '))
    path.write_text(text.replace(line + "\n", ""))
    result = peer.read_result(path)
    assert peer.stamp_problems(result["stamps"], _stamps()) == ["models: no stamp committed"]
    current = {key: value for key, value in _stamps().items() if key != "charlib"}
    assert peer.stamp_problems(_stamps(), current) == ["charlib: committed, and no longer made"]
    assert peer.stamp_problems(_stamps(), {**_stamps(), "charlib": "1.0.1"}) == \
        ["charlib: committed 1.0.0 differs from the current 1.0.1"]


def _copied_code(tmp_path):
    """The peer package and study copied under another root."""
    files = [*sorted((ROOT / "index_sigma" / "peer").glob("*.py")),
             ROOT / "index_sigma" / "studies" / "peer.py"]
    for path in files:
        target = tmp_path / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)
    return tmp_path


def _changed_code(tmp_path, relative, old, new):
    root = _copied_code(tmp_path)
    committed = peer.code_stamps()
    assert peer.stamp_problems(committed, peer.code_stamps(root)) == []
    path = root / relative
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return peer.stamp_problems(committed, peer.code_stamps(root))


def test_a_changed_adapter_fails_the_stamps(tmp_path):
    problems = _changed_code(tmp_path, "index_sigma/peer/adapter.py", "set num_threads=1",
                             "set num_threads=2")
    assert len(problems) == 1
    assert problems[0].startswith("code index_sigma/peer/adapter.py: committed ")


def test_a_changed_study_fails_the_stamps(tmp_path):
    problems = _changed_code(tmp_path, "index_sigma/studies/peer.py", "BOUND = 0.10",
                             "BOUND = 0.20")
    assert len(problems) == 1
    assert problems[0].startswith("code index_sigma/studies/peer.py: committed ")


def test_a_new_peer_file_fails_the_stamps(tmp_path):
    root = _copied_code(tmp_path)
    (root / "index_sigma" / "peer" / "extra.py").write_text("")
    assert peer.stamp_problems(peer.code_stamps(), peer.code_stamps(root)) == \
        ["code index_sigma/peer/extra.py: no stamp committed"]


def _library():
    library = flow.library_file(ROOT / "lib", config.CORNER)
    return read_library(library), library


def test_the_group_stamps_follow_the_side_state():
    tree, library = _library()
    before = peer.group_stamps(tree, library, ARCS)
    assert sorted(before) == [f"groups {NAND3}", f"groups {XNOR2}"]
    swapped = [{**arc, "side": {"B": "1"}} if (arc["cell"], arc["input"], arc["edge"]) ==
               (XNOR2, "A", "rise") else arc for arc in ARCS]
    after = peer.group_stamps(tree, library, swapped)
    assert after[f"groups {NAND3}"] == before[f"groups {NAND3}"]
    assert after[f"groups {XNOR2}"] != before[f"groups {XNOR2}"]


def test_the_run_folder_stamps_alike_in_two_build_folders(tmp_path):
    tree, library = _library()
    stamps = []
    for name in ("one", "two"):
        settings, entries, _ = flow.settings_for(config.CORNER, tmp_path / name,
                                                 list(config.CELLS))
        path = peer.prepared(settings, entries, tree, library, tmp_path / name)
        stamps.append(peer.setup_stamps(path, settings.models))
    assert stamps[0] == stamps[1]
    assert sorted(stamps[1]) == ["configuration", "models", f"netlist {NAND3}",
                                 f"netlist {XNOR2}"]

    # a changed wrapper, then a changed slew
    netlist = path.parent / f"{XNOR2}.sp"
    netlist.write_text(netlist.read_text() + "* changed\n")
    changed = peer.setup_stamps(path, settings.models)
    assert [key for key in changed if changed[key] != stamps[1][key]] == [f"netlist {XNOR2}"]
    data = json.loads(path.read_text())
    data["cells"][XNOR2]["slews"][0] *= 1.001
    path.write_text(json.dumps(data))
    again = peer.setup_stamps(path, settings.models)
    assert [key for key in again if again[key] != changed[key]] == ["configuration"]


@pytest.mark.parametrize("share, passed", [(0.999e-6, True), (-0.999e-6, True),
                                           (1.001e-6, False), (-1.001e-6, False)])
def test_a_rerun_just_past_the_tolerance_misses(share, passed):
    found = {"delay_s": POINT["delay_s"] * (1 + share), "transition_s": POINT["transition_s"]}
    rows = peer.rerun_rows(POINT, found)
    assert [row["table"] for row in rows] == ["cell_rise", "rise_transition"]
    assert rows[0]["pass"] is passed and rows[1]["pass"] and rows[1]["error"] == 0
    found = {"delay_s": POINT["delay_s"], "transition_s": POINT["transition_s"] * (1 + share)}
    assert [row["pass"] for row in peer.rerun_rows(POINT, found)] == [True, passed]


def test_a_rerun_without_a_value_fails():
    with pytest.raises(StudyError, match="gave rise_transition None"):
        peer.rerun_rows(POINT, {"delay_s": POINT["delay_s"]})


@pytest.mark.parametrize("median, passed", [(0.0999, True), (0.1001, False)])
def test_a_committed_median_just_past_the_bound_misses(tmp_path, median, passed):
    path = tmp_path / "peer.toml"
    peer.write_result(path, "test", _rows(median), ARCS, POINT, _stamps())
    rows = peer.committed_rows(peer.read_result(path))
    assert len(rows) == 8 and all(row["pass"] is passed for row in rows)


def _fake_run(values, versions=None):
    """A CharLib run of one arc that gives values, recording the arc that it was asked for."""
    asked = []

    def run(folder, python=None, arc=None):
        asked.append(arc)
        cell = json.loads((folder / "charlib.yml").read_text())["cells"][arc["cell"]]
        return {"slew_ns": cell["slews"][arc["slew_index"]],
                "load_pf": cell["loads"][arc["load_index"]], **values,
                "versions": versions or {"CharLib": "1.0.0", "PySpice": "1.5"},
                "ngspice": "45", "seconds": 1.5, "cpu_seconds": 1.4}
    return run, asked


def _committed(tmp_path):
    """A library folder of the committed tt_025C_1v80 library and a result of this code."""
    library = tmp_path / "lib"
    library.mkdir(parents=True)
    (library / config.CORNER).symlink_to(ROOT / "lib" / config.CORNER)
    build = tmp_path / "build"
    settings, entries, _ = flow.settings_for(config.CORNER, build, list(config.CELLS))
    library_path = flow.library_file(library, config.CORNER)
    tree = read_library(library_path)
    path = peer.prepared(settings, entries, tree, library_path, build)
    grid = [[(100 + 10 * i + j) * 1e-12 for j in range(5)] for i in range(5)]
    chosen = [{**arc, "delay_s": grid, "transition_s": [[value / 2 for value in row]
                                                        for row in grid]} for arc in ARCS]
    point = peer.chosen_point(chosen, json.loads(path.read_text()))
    assert (point["delay_s"], point["transition_s"]) == (122e-12, 61e-12)
    stamps = {**peer.code_stamps(), **peer.setup_stamps(path, settings.models),
              **peer.group_stamps(tree, library_path, ARCS), **VERSIONS}
    peer.write_result(library / peer.COMMITTED, "test", _rows(), ARCS, point, stamps)
    return library, build, point


def test_the_committed_result_is_held_to_its_stamps_and_its_point(tmp_path, monkeypatch):
    library, build, point = _committed(tmp_path)
    run, asked = _fake_run({"delay_s": point["delay_s"], "transition_s": point["transition_s"]})
    monkeypatch.setattr(peer, "run_charlib", run)
    log = io.StringIO()
    rows = peer.main(library=str(library), build=str(build), log=log)
    assert len(rows) == 10 and all(row["pass"] for row in rows)
    assert asked == [{"cell": XNOR2, "input": "A", "output": "Y", "edge": "rise",
                      "side": {"B": "0"}, "slew_index": 2, "load_index": 2}]
    assert "14 stamps as committed (CharLib 1.0.0, PySpice 1.5, ngspice 45)" in log.getvalue()

    # a rerun off by more than the tolerance
    run, _ = _fake_run({"delay_s": point["delay_s"] * (1 + 2e-6),
                        "transition_s": point["transition_s"]})
    monkeypatch.setattr(peer, "run_charlib", run)
    rows = peer.main(library=str(library), build=str(build), log=io.StringIO())
    assert [row["table"] for row in rows if not row["pass"]] == ["cell_rise"]


def test_another_charlib_or_a_changed_adapter_fails_the_committed_result(tmp_path, monkeypatch):
    library, build, point = _committed(tmp_path / "result")
    values = {"delay_s": point["delay_s"], "transition_s": point["transition_s"]}
    run, _ = _fake_run(values, {"CharLib": "1.0.1", "PySpice": "1.5"})
    monkeypatch.setattr(peer, "run_charlib", run)
    log = io.StringIO()
    with pytest.raises(StudyError, match="charlib: committed 1.0.0 differs from the current "
                                         "1.0.1; make lib writes it again"):
        peer.main(library=str(library), build=str(build), log=log)
    assert "peer MISS:" in log.getvalue()

    run, _ = _fake_run(values)
    monkeypatch.setattr(peer, "run_charlib", run)
    root = _copied_code(tmp_path / "code")
    adapter_file = root / "index_sigma" / "peer" / "adapter.py"
    adapter_file.write_text(adapter_file.read_text() + "\n")
    monkeypatch.setattr(peer, "ROOT", root)
    with pytest.raises(StudyError, match=r"is not the result of this code, CharLib and library: "
                                         r"code index_sigma/peer/adapter.py: committed \w+ "
                                         r"differs from the current \w+;"):
        peer.main(library=str(library), build=str(build), log=io.StringIO())
