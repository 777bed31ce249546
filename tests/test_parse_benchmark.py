import pytest

from index_sigma.benchmarks.parse import (OPENSTA, BenchmarkError, cell_count, cpu_model,
                                          failure, median, opensta_cells, ratio, run_reader,
                                          target_met)
from index_sigma.benchmarks.read import read_liberty_parser

TINY = """library(tiny) {
  time_unit : "1ns" ;
  cell(buffer) {
    area : 1.0 ;
    pin(A) { direction : input ; capacitance : 0.001 ; }
    pin(X) { direction : output ; function : "A" ; }
  }
}
"""


@pytest.fixture
def tiny(tmp_path):
    path = tmp_path / "tiny.lib"
    path.write_text(TINY)
    return path


def test_median_of_unequal_repeats_in_either_order():
    assert median([0.9, 1.4, 1.1]) == median([1.1, 1.4, 0.9]) == 1.1
    assert median([4.0, 1.0, 3.0, 2.0]) == median([2.0, 3.0, 1.0, 4.0]) == 2.5
    with pytest.raises(BenchmarkError):
        median([])


def test_target_verdict_either_side_of_two():
    assert ratio(3.0, 1.5) == 2.0
    assert not target_met(ratio(2.0001, 1.0))
    assert target_met(ratio(1.9999, 1.0))
    with pytest.raises(BenchmarkError, match="OpenSTA"):
        ratio(1.0, 0.0)


def test_child_that_exits_non_zero_gives_its_message():
    traceback = "Traceback (most recent call last):\n  File \"x.py\"\nValueError: bad token\n"
    assert failure(1, "", traceback) == "exit code 1: ValueError: bad token"
    assert failure(-9, "", "") == "signal 9: no output"
    assert failure(0, "cells 3\n", "") is None


@pytest.mark.parametrize("line", [
    "Warning 1130: tiny.lib line 4, function references unknown port B.",
    "Error: tiny.lib line 2, syntax error",
])
def test_opensta_warning_or_error_line_fails(line):
    assert failure(0, f"{line}\n", "") == line
    assert failure(1, f"{line}\n", "") == f"exit code 1: {line}"


def test_unparsed_child_output_fails():
    assert cell_count("cells 428\n") == 428
    assert cell_count("", counted=False) is None
    for stdout in ["", "cells 0", "cells 3\ncells 3", "done"]:
        with pytest.raises(BenchmarkError):
            cell_count(stdout)
    with pytest.raises(BenchmarkError, match="unexpected output"):
        cell_count("read 1 library", counted=False)


def test_reader_child_that_raises_fails_the_benchmark(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text("library(broken) {\n  cell(a) {\n    area : ;\n  }\n}\n")
    with pytest.raises(BenchmarkError, match=r"index_sigma failed on .*exit code 1: .*lib:3"):
        run_reader("index_sigma", broken, tmp_path)


@pytest.mark.parametrize("reader, message", [("index_sigma", "no such file"),
                                             (OPENSTA, "cannot read file")])
def test_missing_file_fails(tmp_path, reader, message):
    with pytest.raises(BenchmarkError, match=message):
        run_reader(reader, tmp_path / "missing.lib", tmp_path)


def test_readers_count_the_cells_of_a_tiny_library(tiny, tmp_path):
    child, cells = run_reader("index_sigma", tiny, tmp_path)
    assert cells == 1 and child.cpu_s > 0 and child.peak_mib > 1
    assert run_reader(OPENSTA, tiny, tmp_path)[1] is None
    assert opensta_cells(tiny, tmp_path) == 1


def test_liberty_parser_counts_the_cells_of_a_tiny_library(tiny):
    assert read_liberty_parser(tiny) == 1


def test_cpu_model_comes_from_cpuinfo():
    assert cpu_model("processor\t: 0\nmodel name\t: AMD EPYC 7763\n") == "AMD EPYC 7763"
    with pytest.raises(BenchmarkError):
        cpu_model("processor\t: 0\n")
