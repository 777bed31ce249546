import math
import statistics
import sys

import pytest

from index_sigma.char import flow, nldm
from index_sigma.char.bench import Corner, Thresholds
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
    # the project's own environment has no CharLib
    with pytest.raises(StudyError, match="CharLib failed: ModuleNotFoundError: No module named "
                                         "'charlib'"):
        peer.run_charlib(tmp_path, sys.executable)
    assert (tmp_path / "charlib.log").is_file()
