from pathlib import Path

import pytest

from index_sigma.char import logic
from index_sigma.liberty import writer
from index_sigma.studies import StudyError, design, sdf, timed_path

from conftest import ROOT

# a made-up two-stage report in OpenSTA's form
REPORT = """Startpoint: a (input port)
Endpoint: y (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.004000    0.100000    0.000000    0.000000 ^ a (in)
               0.100000    0.000000    0.000000 ^ u1/A (sky130_fd_sc_hd__inv_8)
   0.003000    0.020000    0.030000    0.030000 v u1/Y (sky130_fd_sc_hd__inv_8)
               0.020000    0.000000    0.030000 v u2/B (sky130_fd_sc_hd__nand2_1)
   0.005000    0.060000    0.050000    0.080000 ^ u2/Y (sky130_fd_sc_hd__nand2_1)
               0.060000    0.000000    0.080000 ^ y (out)
                                       0.080000   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)
"""


# report parsing

def test_report_gives_arrival_stages_edges_and_loads():
    report = design.parse_report(REPORT, "case")
    assert (report.start, report.end, report.arrival) == ("a", "y", 0.08)
    stage = report.stage("u2", "Y")
    assert (stage.edge, stage.slew, stage.delay, stage.cap) == ("rise", 0.06, 0.05, 0.005)
    assert report.stage("u2", "B").edge == "fall" and report.stage("u2", "B").cap is None
    with pytest.raises(StudyError, match="no pin u3/A"):
        report.stage("u3", "A")


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("(Path is unconstrained)", "(Path is constrained)"),
     "unparsed report line"),
    (lambda text: text.replace("   0.080000   data arrival time", ""), "no whole path"),
    (lambda text: text.replace("0.050000    0.080000 ^ u2/Y", "0.05000x    0.080000 ^ u2/Y"),
     "unparsed report line"),
    (lambda text: "No paths found.\n", "unparsed report line"),
    (lambda text: "", "no whole path"),
    (lambda text: text.replace("   0.080000   data arrival", "   0.070000   data arrival"),
     "not at y at its arrival"),
])
def test_a_garbled_or_partial_report_fails(change, words):
    with pytest.raises(StudyError, match=words):
        design.parse_report(change(REPORT), "case")


def test_reports_are_split_at_their_markers():
    text = "noise\ntimed path one rise\nfirst\ntimed path one fall\nsecond\ndone\nafter\n"
    assert design.split_reports(text, "timed path ", "done") == {"one rise": "first",
                                                                 "one fall": "second"}
    with pytest.raises(StudyError, match="two reports"):
        design.split_reports(text + "timed path one rise\n", "timed path ", "done")


# bound and worst path

@pytest.mark.parametrize("ratio, passes", [(1.0, True), (1.09, True), (0.91, True),
                                           (1.11, False), (0.89, False), (2.0, False)])
def test_bound_is_ten_percent_of_the_simulated_delay(ratio, passes):
    assert timed_path.judge("c", "p", "rise", 0.5 * ratio, 0.5)["pass"] is passes


@pytest.mark.parametrize("sta, ngspice, words", [
    (None, 0.5, "no OpenSTA delay"), (0.5, float("nan"), "no ngspice delay"),
    (0.5, 0.0, "not positive"), (0.5, -0.1, "not positive")])
def test_a_missing_or_impossible_delay_fails(sta, ngspice, words):
    with pytest.raises(StudyError, match=words):
        timed_path.judge("c", "p", "rise", sta, ngspice)


def test_worst_path_is_the_largest_error_in_either_order():
    small = timed_path.judge("c", "small", "rise", 0.52, 0.5)
    large = timed_path.judge("c", "large", "fall", 0.44, 0.5)
    assert timed_path.worst([small, large])["path"] == "large"
    assert timed_path.worst([large, small])["path"] == "large"
    with pytest.raises(StudyError, match="no timed path"):
        timed_path.worst([])


# paths and logic levels

def _netlist():
    # a -> u1 (inverter) -> n1 -> u2 (nand2 with b) -> y, and b -> u3 (buffer) -> z
    instances = [design.Instance("u1", "inv", {"A": "a", "Y": "n1"}),
                 design.Instance("u2", "nand2", {"A": "n1", "B": "b", "Y": "y"}),
                 design.Instance("u3", "buf", {"A": "b", "X": "z"})]
    return design.Netlist(ROOT / "none.lib", ROOT / "none.v", ["a", "b"], ["y", "z"],
                          instances)


FUNCTIONS = {"inv": (["A"], {"Y": logic.parse("!A")}),
             "nand2": (["A", "B"], {"Y": logic.parse("!(A&B)")}),
             "buf": (["A"], {"X": logic.parse("A")})}


def test_levels_follow_the_cell_functions():
    levels = design.levels(_netlist(), FUNCTIONS, {"a": False, "b": True})
    assert (levels["n1"], levels["y"], levels["z"]) == (True, False, True)
    with pytest.raises(StudyError, match="no level for input b"):
        design.levels(_netlist(), FUNCTIONS, {"a": False})


def test_a_sensitised_path_gives_its_stages_and_side_levels():
    path = design.TimedPath("through", "a", "y", ("b",))
    route = design.stages(_netlist(), FUNCTIONS, path)
    assert [(instance.name, pin, output, side) for instance, pin, output, side in route] == [
        ("u1", "A", "Y", {}), ("u2", "A", "Y", {"B": True})]


def test_a_path_that_its_side_levels_block_fails():
    with pytest.raises(StudyError, match="not sensitised"):
        design.stages(_netlist(), FUNCTIONS, design.TimedPath("blocked", "a", "y", ()))
    with pytest.raises(StudyError, match="not an output"):
        design.stages(_netlist(), FUNCTIONS, design.TimedPath("inside", "a", "n1", ("b",)))


def test_a_path_whose_side_input_switches_too_fails():
    instances = [design.Instance("u1", "nand2", {"A": "a", "B": "a", "Y": "y"})]
    netlist = design.Netlist(ROOT / "none.lib", ROOT / "none.v", ["a"], ["y"], instances)
    with pytest.raises(StudyError, match="side input B of u1 switches with a"):
        design.stages(netlist, FUNCTIONS, design.TimedPath("tied", "a", "y", ()))


def test_path_list_is_checked(tmp_path):
    listed = design.paths(inputs=[f"{name}" for name in "abcdefghkmp"] + [
        f"{bus}[{index}]" for bus in "xy" for index in range(4)] + ["cin"])
    assert [path.name for path in listed][:2] == ["chain", "inverter"]
    cases = {
        "missing": '[[path]]\nname = "p"\nfrom = "a"\nto = "y"\n',
        "unknown": '[[path]]\nname = "p"\nfrom = "a"\nto = "y"\nhigh = []\nlow = []\n',
        "twice": '[[path]]\nname = "p"\nfrom = "a"\nto = "y"\nhigh = []\n' * 2,
        "empty": "",
        "stranger": '[[path]]\nname = "p"\nfrom = "nokit"\nto = "y"\nhigh = []\n',
        "typed": '[[path]]\nname = "p"\nfrom = "a"\nto = "y"\nhigh = "b"\n',
    }
    words = {"missing": "takes name", "unknown": "takes name", "twice": "share a name",
             "empty": "no \\[\\[path\\]\\]", "stranger": "lacks: nokit", "typed": "list of input names"}
    for name, text in cases.items():
        (tmp_path / f"{name}.toml").write_text(text)
        with pytest.raises(StudyError, match=words[name]):
            design.paths(tmp_path / f"{name}.toml", inputs=["a", "b"])


# when groups

def _timing(when):
    table = writer.Table([0.01, 1.0], [0.001, 0.1], [[1.0, 2.0], [3.0, 4.0]])
    return writer.Timing("A", "negative_unate", table, table, table, table, when=when,
                         sdf_cond=when)


def _cell(*whens):
    output = writer.Pin("Y", "output", function="!(A&B&C)",
                        timings=[_timing(when) for when in whens])
    return writer.Cell("cell", 1.0, [writer.Pin("A", "input"), output])


def test_the_when_group_of_the_side_levels_is_taken_in_either_order():
    cell = _cell("B&C", "B&!C", None)
    assert timed_path.timing_group(cell, "A", "Y", {"B": True, "C": True}, "c").when == "B&C"
    assert timed_path.timing_group(cell, "A", "Y", {"B": True, "C": False}, "c").when == "B&!C"
    cell = _cell(None, "B&!C", "B&C")
    assert timed_path.timing_group(cell, "A", "Y", {"B": True, "C": True}, "c").when == "B&C"
    assert timed_path.timing_group(_cell(None), "A", "Y", {}, "c").when is None


def test_no_or_two_holding_when_groups_fail():
    with pytest.raises(StudyError, match="0 when groups"):
        timed_path.timing_group(_cell("B&C"), "A", "Y", {"B": False, "C": True}, "c")
    with pytest.raises(StudyError, match="2 when groups"):
        timed_path.timing_group(_cell("B", "C"), "A", "Y", {"B": True, "C": True}, "c")


# SDF

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "index_sigma_paths")
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_8")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.031000::0.031000) (0.024000::0.024000))
   )
  )
 )
)
"""


def test_sdf_arc_gives_rise_then_fall():
    delayfile = sdf.parse_sdf(SDF, "case")
    assert sdf.iopath(delayfile, "u1", "A", "Y", "case") == (0.031, 0.024)


@pytest.mark.parametrize("text, words", [
    (SDF.replace("(INSTANCE u1)", "(INSTANCE u9)"), "0 IOPATH"),
    (SDF[:-2], "not one DELAYFILE"),
    (SDF + ")", "unbalanced"),
    (SDF.replace("(0.024000::0.024000)", "(0.024000:0.03:0.024000)"), "gives"),
    (SDF.replace(" (0.024000::0.024000)", ""), "not rise and fall"),
])
def test_a_garbled_sdf_fails(text, words):
    with pytest.raises(StudyError, match=words):
        sdf.iopath(sdf.parse_sdf(text, "case"), "u1", "A", "Y", "case")


@pytest.mark.parametrize("difference, passes", [(0.0, True), (1.9e-6, True), (-1.9e-6, True),
                                                (2.1e-6, False), (-2.1e-6, False)])
def test_sdf_delay_equals_the_reported_delay_to_the_written_digits(difference, passes):
    assert sdf.judge("c", "arc", 0.031 + difference, 0.031)["pass"] is passes


# cells of a mapped design

CELLS = """library (cells) {
  cell (kept) { area : 1; }
  cell (spare) { area : 1; }
  cell (avoided) { area : 1; dont_use : true; }
}
"""


def test_mapped_cells_are_held_to_the_library():
    from index_sigma.liberty.grammar import parse_text
    tree = parse_text(CELLS, "cells.lib")
    design.check_cells(["kept", "spare"], tree, "cells.lib")
    with pytest.raises(StudyError, match="lacks: nokit"):
        design.check_cells(["kept", "spare", "nokit"], tree, "cells.lib")
    with pytest.raises(StudyError, match="dont_use cells: avoided"):
        design.check_cells(["kept", "spare", "avoided"], tree, "cells.lib")
    with pytest.raises(StudyError, match="unused: spare"):
        design.check_cells(["kept"], tree, "cells.lib")


# tools on the committed library

LIBRARY = ROOT / "lib" / "tt_025C_1v80" / "index_sigma__tt_025C_1v80.lib"


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(StudyError, match="no library at"):
        design.map_design(tmp_path / "none.lib", tmp_path / "map")


def test_a_library_without_a_two_input_nand_does_not_map(tmp_path):
    from index_sigma.liberty import edit
    from index_sigma.liberty.reader import cell_names, read_library
    cells = [name for name in cell_names(read_library(LIBRARY))
             if name != "sky130_fd_sc_hd__nand2_1"]
    edit.subset_file(LIBRARY, cells, tmp_path / "cut.lib")
    with pytest.raises(StudyError, match="yosys could not map synth/design.v onto .*cut.lib"):
        design.map_design(tmp_path / "cut.lib", tmp_path / "map")


def _variables(netlist, paths, top=design.TOP, transition=0.1, load=0.005):
    return {"library": LIBRARY, "netlist": netlist, "top": top, "input_transition": transition,
            "output_load": load, "digits": design.DIGITS, "paths": paths}


def test_an_opensta_warning_fails(tmp_path):
    netlist = design.map_design(LIBRARY, tmp_path)
    variables = _variables(netlist.verilog.resolve(), [["stranger", "nokit", "chain_out", []]])
    with pytest.raises(StudyError, match="Warning"):
        design.run_sta("timed_paths.tcl", variables, tmp_path, "warned", "timed paths done")


def _failed_run(folder):
    text = ("* a deck whose cell has no subcircuit\nvvpwr vpwr 0 1.8\nvvgnd vgnd 0 0\n"
            "va a 0 dc 0\nx1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__nokit_1\n"
            "cy y 0 5f\n.end\n")
    from index_sigma.char.bench import Thresholds
    return timed_path._simulate(text, "nokit deck", "a", "y", 1.8, Thresholds(), 25.0,
                                {"rise": "fall", "fall": "rise"}, 1e-12, 1e-9)


def test_a_failed_ngspice_run_fails(isolated, tmp_path):
    status, message = isolated(_failed_run, tmp_path)
    assert status == "error"
    assert "nokit deck" in message


ONE_INVERTER = """module one (input wire p, output wire y);
    sky130_fd_sc_hd__inv_8 u1 (.A(p), .Y(y));
endmodule
"""


def test_one_inverter_arrival_is_its_table_entry_interpolated_by_hand(tmp_path, monkeypatch):
    from index_sigma.liberty.reader import cell_tables, read_library
    (tmp_path / "one.v").write_text(ONE_INVERTER)
    transition, load = 0.05, 0.007
    variables = _variables(tmp_path / "one.v", [["one", "p", "y", []]], "one", transition, load)

    # a run folder given relative to the working folder, as make gives build/
    monkeypatch.chdir(tmp_path)
    text = design.run_sta("timed_paths.tcl", variables, Path("run"), "one", "timed paths done")
    reports = design.split_reports(text, "timed path ", "timed paths done")
    timing = cell_tables(read_library(LIBRARY), "sky130_fd_sc_hd__inv_8").pin("Y").timings[0]
    for edge, table in (("rise", timing.cell_fall), ("fall", timing.cell_rise)):
        report = design.parse_report(reports[f"one {edge}"], edge)

        # bilinear between the four entries around the point
        i = max(index for index, value in enumerate(table.index_1[:-1]) if value <= transition)
        j = max(index for index, value in enumerate(table.index_2[:-1]) if value <= load)
        t = (transition - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
        u = (load - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
        assert 0 < t < 1 and 0 < u < 1
        hand = ((1 - t) * (1 - u) * table.values[i][j] + t * (1 - u) * table.values[i + 1][j]
                + (1 - t) * u * table.values[i][j + 1] + t * u * table.values[i + 1][j + 1])
        assert report.arrival == pytest.approx(hand, rel=0, abs=2e-6)


# transient step and rest

def test_step_and_rest_follow_the_reported_slews_and_arrival():
    from index_sigma.char.bench import Thresholds
    rising = design.parse_report(REPORT, "rise")
    falling = design.parse_report(REPORT.replace("0.080000", "0.090000"), "fall")
    step, rest = timed_path.timing_of([rising, falling], Thresholds())

    # slews of 0.02 ns and 0.1 ns over 60% of the swing, 40 steps an edge, five edges of rest
    assert step == pytest.approx(0.02e-9 / 0.6 / 40, rel=1e-9, abs=0)
    assert rest == pytest.approx(0.09e-9 + 5 * 0.1e-9 / 0.6 + 10e-12, rel=1e-9, abs=0)


# hand sum of the written tables

def _plane(slope_slew, slope_load, offset):
    index_1, index_2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    return writer.Table(index_1, index_2, [[offset + slope_slew * slew + slope_load * load
                                            for load in index_2] for slew in index_1])


def test_hand_sum_takes_each_stage_s_edge_table_and_when_group(monkeypatch):
    inverter = writer.Timing("A", "negative_unate", _plane(0.5, 10.0, 0.001),
                             _plane(0.2, 5.0, 0.002), _plane(1, 1, 0), _plane(1, 1, 0))
    held = writer.Timing("B", "negative_unate", _plane(0.3, 20.0, 0.004),
                         _plane(0.1, 2.0, 0.003), _plane(1, 1, 0), _plane(1, 1, 0), when="A",
                         sdf_cond="A")
    other = writer.Timing("B", "negative_unate", _plane(9.0, 90.0, 0.9), _plane(9, 9, 0.9),
                          _plane(1, 1, 0), _plane(1, 1, 0), when="!A", sdf_cond="!A")
    cells = {"sky130_fd_sc_hd__inv_8": writer.Cell("sky130_fd_sc_hd__inv_8", 1.0, [
                 writer.Pin("A", "input"), writer.Pin("Y", "output", timings=[inverter])]),
             "sky130_fd_sc_hd__nand2_1": writer.Cell("sky130_fd_sc_hd__nand2_1", 1.0, [
                 writer.Pin("A", "input"), writer.Pin("B", "input"),
                 writer.Pin("Y", "output", timings=[other, held])])}
    monkeypatch.setattr(timed_path, "cell_tables", lambda tree, name, path: cells[name])
    route = [(design.Instance("u1", "sky130_fd_sc_hd__inv_8", {}), "A", "Y", {}),
             (design.Instance("u2", "sky130_fd_sc_hd__nand2_1", {}), "B", "Y", {"A": True})]
    report = design.parse_report(REPORT, "case")

    # u1 falls: 0.002 + 0.2 * 0.1 + 5 * 0.003, u2 rises: 0.004 + 0.3 * 0.02 + 20 * 0.005
    expected = (0.002 + 0.02 + 0.015) + (0.004 + 0.006 + 0.1)
    assert timed_path.hand_sum(report, route, None, "case") == pytest.approx(expected, rel=1e-9)
