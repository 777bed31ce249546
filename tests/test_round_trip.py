from pathlib import Path

import pytest

from index_sigma.liberty import grammar, scanner, tree
from index_sigma.liberty.tree import Attribute, ComplexAttribute, Group, LibertyError
from index_sigma.studies import round_trip

CASES = Path(__file__).parent / "cases"


def library(*items):
    return Group("library", ['"x"'], list(items))


def cell(name, *items):
    return Group("cell", [f'"{name}"'], list(items))


# first difference

def test_equal_trees_have_no_difference():
    one = library(Attribute("time_unit", '"1ns"'), cell("a", Attribute("area", "1.0")))
    assert round_trip.first_difference(one, grammar.parse_text(tree.format_liberty(one))) is None


@pytest.mark.parametrize("change, words", [
    (lambda: library(Attribute("time_unit", '"1ps"'), cell("a", Attribute("area", "1.0"))),
     "/time_unit: '\"1"),
    (lambda: library(Attribute("time_unit", '"1ns"'), cell("a", Attribute("area", "1.00"))),
     'cell ("a")/area'),
    (lambda: library(Attribute("time_unit", '"1ns"'), cell("b", Attribute("area", "1.0"))),
     'cell ("'),
    (lambda: library(Attribute("time_unit", '"1ns"'), cell("a", Attribute("area", "1.0"),
                                                          Attribute("dont_use", "true"))),
     'cell ("a"): '),
    (lambda: library(ComplexAttribute("time_unit", ['"1ns"']), cell("a", Attribute("area", "1.0"))),
     "Attribute time_unit against "),
])
def test_differences_are_found_in_both_orders(change, words):
    one = library(Attribute("time_unit", '"1ns"'), cell("a", Attribute("area", "1.0")))
    other = change()
    for first, second in ((one, other), (other, one)):
        found = round_trip.first_difference(first, second)
        assert found is not None and found.startswith('/library ("x")'), found
        assert words in found, found


def test_complex_arguments_are_compared():
    one = library(ComplexAttribute("voltage_map", ['"VPWR"', "1.8"]))
    other = library(ComplexAttribute("voltage_map", ['"VPWR"', "1.80"]))
    assert "voltage_map" in round_trip.first_difference(one, other)


# one file

def test_every_construct_round_trips():
    row = round_trip.round_trip(CASES / "liberty_constructs.lib")
    assert row["difference"] is None
    assert row["cells"] == 1 and row["groups"] == 22


def test_constructs_read_as_their_kinds():
    constructs = grammar.parse_file(CASES / "liberty_constructs.lib")
    assert [item.args for item in constructs.complex("define")] == \
        [["def_sim_opt", "library", "string"], ["sim_opt", "timing", "string"]]
    inverter = constructs.group("cell", "case_inv")
    vector = inverter.group("pin", "A").group("ccsn_first_stage") \
        .group("propagated_noise_low").group("vector")
    assert vector.complex_one("index_4").floats() == [5.61, 5.99, 7.58]
    timing = inverter.group("pin", "Y").group("timing")
    assert timing.value("when") == "A&!B"
    assert timing.group("cell_rise").complex_one("index_2").floats() == [0.0005, 0.2]
    assert timing.group("cell_rise").complex_one("values").rows() == [[0.1, 0.2], [0.3, 0.4]]


def test_a_writer_that_loses_a_value_is_caught(monkeypatch):
    real = tree.format_liberty

    def lossy(group):
        return real(group).replace('"negative_unate"', '"positive_unate"')

    monkeypatch.setattr(tree, "format_liberty", lossy)
    row = round_trip.round_trip(CASES / "liberty_constructs.lib")
    assert "timing_sense" in row["difference"]


def test_a_file_that_does_not_parse_fails():
    with pytest.raises(LibertyError, match="unterminated string"):
        round_trip.round_trip(CASES / "liberty_unterminated_string.lib")


# the file list

def test_written_library_must_exist(tmp_path):
    with pytest.raises(round_trip.StudyError, match="no library"):
        round_trip.run([tmp_path / "none.lib"], tmp_path)
    with pytest.raises(round_trip.StudyError, match="no written library"):
        round_trip.run([], tmp_path)


def test_a_kit_with_another_count_of_corners_fails(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    for index in range(round_trip.SHIPPED - 1):
        (folder / f"sky130_fd_sc_hd__corner{index}.lib").write_text("library (x) { }\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(round_trip.StudyError, match="holds 17 Liberty files"):
        round_trip.shipped_files()


def test_the_kit_ships_eighteen_corners():
    assert len(round_trip.shipped_files()) == 18


# scanner against grammar

def test_written_library_is_read_by_the_scanner_and_agrees_with_the_grammar():
    row = round_trip.round_trip(CASES / "liberty_first_cells.lib")
    assert row["reader"] == "scanner"
    assert row["difference"] is None
    assert row["cells"] == 2


def test_a_scanner_that_differs_from_the_grammar_is_caught(monkeypatch):
    real = scanner.scan

    def drifting(text):
        library = real(text)
        library.items[0] = tree.Attribute("delay_model", '"generic_cmos"')
        return library

    monkeypatch.setattr(scanner, "scan", drifting)
    assert round_trip.round_trip(CASES / "liberty_first_cells.lib")["difference"].startswith("scanner against grammar")
