import json
import math
from dataclasses import replace

import pytest

from index_sigma.char.flow import library_file
from index_sigma.liberty import edit, writer
from index_sigma.liberty.header import header_from_tree
from index_sigma.liberty.reader import cell_names, cell_tables, read_library
from index_sigma.liberty.table import table_lookup
from index_sigma.studies import StudyError, sigma_path

from conftest import ROOT

CORNER = sigma_path.CORNER
COMMITTED = library_file(ROOT / "lib", CORNER)
CELLS = [cell for _, cell, _, _ in sigma_path.STAGES]

# made-up sigma as a share of the nominal table, different for every table and sigma_type
SHARES = {("cell_rise", "early"): 0.03, ("cell_rise", "late"): 0.05,
          ("cell_fall", "early"): 0.04, ("cell_fall", "late"): 0.07,
          ("rise_transition", "early"): 0.02, ("rise_transition", "late"): 0.035,
          ("fall_transition", "early"): 0.025, ("fall_transition", "late"): 0.045}
SCALES = {"sky130_fd_sc_hd__inv_8": 1.0, "index_sigma_nand3_1_tied": 1.3}

# made-up index of the sigma tables, coarser than the nominal one (ns, pF)
SIGMA_INDEX_1 = [0.01, 0.035, 0.1225, 0.4286, 1.5]
SIGMA_INDEX_2 = {"sky130_fd_sc_hd__inv_8": [0.0005, 0.00345, 0.00853, 0.0588, 1.13],
                 "index_sigma_nand3_1_tied": [0.0005, 0.00206, 0.00527, 0.03497, 0.144]}


def made_up_sigmas(timing, cell, wanted):
    """Sigma tables on their own index: a share of the nominal table plus a step that makes
    every entry, the corners among them, different."""
    sigmas = {}
    for key, share in SHARES.items():
        if not wanted(cell, key):
            continue
        nominal = getattr(timing, key[0])
        index_2 = SIGMA_INDEX_2[cell]
        scale = SCALES[cell] * share
        values = [[scale * table_lookup(nominal, slew, load) + 1e-4 * (1 + i + 3 * j)
                   for j, load in enumerate(index_2)] for i, slew in enumerate(SIGMA_INDEX_1)]
        sigmas[key] = writer.Table(SIGMA_INDEX_1, index_2, values)
    return sigmas


def made_up_library(folder, wanted=lambda cell, key: True):
    """The path's two cells of the committed library with made-up LVF tables, written as the
    corner's library under folder."""
    tree = edit.subset(read_library(COMMITTED), CELLS)
    header = header_from_tree(tree, COMMITTED)
    cells = []
    for name in cell_names(tree):
        cell = cell_tables(tree, name, COMMITTED)
        pins = [replace(pin, timings=[replace(timing, sigmas=made_up_sigmas(timing, name, wanted))
                                      for timing in pin.timings])
                for pin in cell.pins]
        cells.append(replace(cell, pins=pins))
    library = writer.Library(header.library_name, header, header.operating_conditions[0], cells)
    return writer.write_library(library, library_file(folder, CORNER),
                                "made-up LVF for the sigma path tests")


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """The study run once on the made-up library: its path, rows and OpenSTA's output."""
    folder = tmp_path_factory.mktemp("sigma_path")
    path = made_up_library(folder / "lib")
    rows = sigma_path.main(library=folder / "lib", build=folder / "build")
    text = (folder / "build" / "sigma_path" / CORNER / "sigma_path.log").read_text()
    return path, rows, text, folder / "build"


# the study on a made-up library

def test_opensta_arrivals_equal_the_hand_sums(timed):
    _, rows, _, build = timed
    assert [(row["path_delay"], row["edge"]) for row in rows] == [
        ("max", "rise"), ("max", "fall"), ("min", "rise"), ("min", "fall")]
    assert all(row["pass"] for row in rows)
    for row in rows:
        assert abs(row["difference_ns"]) <= sigma_path.BOUND_NS
        sign = 1 if row["sigma_type"] == "late" else -1
        assert row["hand_ns"] == pytest.approx(row["mean_ns"] + sign * 3 * row["sigma_ns"],
                                               rel=1e-12)
    written = json.loads((build / "reports" / "sigma_path.json").read_text())
    assert [figure["pass"] for figure in written["figures"]] == [True] * 4


def test_both_inverting_stages_turn_the_edge(timed):
    _, rows, _, _ = timed
    for row in rows:
        flipped = "fall" if row["edge"] == "rise" else "rise"
        expected = [flipped, row["edge"]]
        assert [stage["edge"] for stage in row["stages"]] == expected
        assert [stage["sta_edge"] for stage in row["stages"]] == expected


def test_opensta_stage_sigmas_are_the_written_tables_looked_up(timed):
    _, rows, _, _ = timed
    for row in rows:
        for stage in row["stages"]:
            assert stage["sta_sigma_ns"] == pytest.approx(stage["sigma_ns"], rel=0, abs=2e-6)


def _swap_kinds(arc):
    other = {"early": "late", "late": "early"}
    sigmas = {(table, other[kind]): value for (table, kind), value in arc.timing.sigmas.items()}
    return replace(arc, timing=replace(arc.timing, sigmas=sigmas))


def _swap_edges(arc):
    other = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
             "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    timing = arc.timing
    tables = {name: getattr(timing, other[name]) for name in other}
    sigmas = {(other[table], kind): value for (table, kind), value in timing.sigmas.items()}
    return replace(arc, timing=replace(timing, sigmas=sigmas, **tables))


def _swap_sense(arc):
    return replace(arc, timing=replace(arc.timing, timing_sense="positive_unate"))


def _swap_loads(arc):
    return replace(arc, loads={"rise": arc.loads["fall"], "fall": arc.loads["rise"]})


@pytest.mark.parametrize("swap", [_swap_kinds, _swap_edges, _swap_sense, _swap_loads],
                         ids=["early and late", "rise and fall", "sense", "pin capacitance"])
def test_a_hand_sum_with_a_swap_misses(timed, swap):
    path, _, text, _ = timed
    arcs = sigma_path.arcs_of(read_library(path), path)
    reports = sigma_path.reports_of(text, CORNER)
    for (path_delay, edge), (report, sigmas) in reports.items():
        hand = sigma_path.hand_sum(arcs, edge, path_delay)
        assert sigma_path.judge(CORNER, path_delay, edge, report, sigmas, hand)["pass"]

    # the load swap changes only stage 1's load, which moves the path least
    misses = []
    for (path_delay, edge), (report, sigmas) in reports.items():
        hand = sigma_path.hand_sum([swap(arc) for arc in arcs], edge, path_delay)
        row = sigma_path.judge(CORNER, path_delay, edge, report, sigmas, hand)
        misses.append(not row["pass"] and abs(row["difference_ns"]) > 10 * row["bound_ns"])
    assert all(misses)


# libraries the study cannot judge

def test_a_library_without_sigma_tables_fails(tmp_path):
    made_up_library(tmp_path / "lib", wanted=lambda cell, key: False)
    with pytest.raises(StudyError, match="has no LVF sigma table for early cell_rise, late "
                                         "cell_rise, early cell_fall, late cell_fall"):
        sigma_path.main(library=tmp_path / "lib", build=tmp_path / "build")
    assert not (tmp_path / "build" / "reports" / "sigma_path.json").exists()


def test_one_missing_sigma_table_fails(tmp_path):
    made_up_library(tmp_path / "lib", wanted=lambda cell, key: (
        cell, key) != ("index_sigma_nand3_1_tied", ("cell_fall", "late")))
    with pytest.raises(StudyError, match="index_sigma_nand3_1_tied A to Y has no LVF sigma "
                                         "table for late cell_fall"):
        sigma_path.main(library=tmp_path / "lib", build=tmp_path / "build")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(StudyError, match="no library at"):
        sigma_path.main(library=tmp_path / "lib", build=tmp_path / "build")


# OpenSTA's output

def _drop_section(text, key):
    lines, skipping = [], False
    for line in text.splitlines():
        if line.startswith("sigma path "):
            skipping = line == f"sigma path {key}"
        if line == sigma_path.DONE:
            skipping = False
        if not skipping:
            lines.append(line)
    return "\n".join(lines)


def _drop_first(text, test):
    lines = text.splitlines()
    first = next(number for number, line in enumerate(lines) if test(line))
    return "\n".join(lines[:first] + lines[first + 1:])


@pytest.mark.parametrize("change, words", [
    (lambda text: _drop_section(text, "min fall"), "no min fall report"),
    (lambda text: _drop_first(text, lambda line: line.endswith(" sigma")), "sigma rows at"),
    (lambda text: _drop_first(text, lambda line: line.endswith("data arrival time")),
     "no whole path"),
    (lambda text: _drop_first(text, lambda line: "Path Type" in line), "path type missing"),
    (lambda text: text.replace("Path Type: min", "Path Type: max"), "path type max, not min"),
    (lambda text: text.replace("(Path is unconstrained)", "(Path is constrained)", 1),
     "unparsed report line"),
    (lambda text: text.replace(" sigma\n", " sigma\n garbled\n", 1),
     "sigma row is followed by"),
    (lambda text: text.replace(" u2/A ", " u3/A ", 1), "went through"),
])
def test_a_missing_or_garbled_report_fails(timed, change, words):
    _, _, text, _ = timed
    with pytest.raises(StudyError, match=words):
        sigma_path.reports_of(change(text), CORNER)


# hand sum on analytic tables

def _plane(slope_slew, slope_load, offset):
    index_1, index_2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    return writer.Table(index_1, index_2, [[offset + slope_slew * slew + slope_load * load
                                            for load in index_2] for slew in index_1])


def _arc(instance, offset, loads):
    tables = {"cell_rise": _plane(0.5, 10.0, offset), "cell_fall": _plane(0.2, 5.0, 2 * offset),
              "rise_transition": _plane(0.1, 4.0, 0.001),
              "fall_transition": _plane(0.3, 2.0, 0.002)}
    sigmas = {("cell_rise", "early"): _plane(0.01, 0.1, 0.001),
              ("cell_rise", "late"): _plane(0.02, 0.2, 0.002),
              ("cell_fall", "early"): _plane(0.03, 0.3, 0.003),
              ("cell_fall", "late"): _plane(0.04, 0.4, 0.004)}
    timing = writer.Timing("A", "negative_unate", sigmas=sigmas, **tables)
    return sigma_path.Arc(instance, "cell", "A", "Y", timing, loads)


def test_hand_sum_follows_edges_slews_and_loads_through_both_stages():
    arcs = [_arc("u1", 0.01, {"rise": 0.1, "fall": 0.1}),
            _arc("u2", 0.02, {"rise": 0.004, "fall": 0.006})]
    late = sigma_path.hand_sum(arcs, "rise", "max", transition=0.05, load=0.008, quantile=3.0)

    # u1 falls at 0.05 ns into u2's fall load, u2 rises at u1's fall transition
    slew = 0.002 + 0.3 * 0.05 + 2.0 * 0.006
    means = [0.02 + 0.2 * 0.05 + 5.0 * 0.006, 0.02 + 0.5 * slew + 10.0 * 0.008]
    sigmas = [0.004 + 0.04 * 0.05 + 0.4 * 0.006, 0.002 + 0.02 * slew + 0.2 * 0.008]
    expected = sum(means) + 3.0 * math.sqrt(sigmas[0] ** 2 + sigmas[1] ** 2)
    assert late["arrival_ns"] == pytest.approx(expected, rel=1e-12)
    assert [stage["load_pf"] for stage in late["stages"]] == [0.006, 0.008]

    # the early sigmas of the same edges, taken off
    early = sigma_path.hand_sum(arcs, "rise", "min", transition=0.05, load=0.008, quantile=3.0)
    sigmas = [0.003 + 0.03 * 0.05 + 0.3 * 0.006, 0.001 + 0.01 * slew + 0.1 * 0.008]
    expected = sum(means) - 3.0 * math.sqrt(sigmas[0] ** 2 + sigmas[1] ** 2)
    assert early["arrival_ns"] == pytest.approx(expected, rel=1e-12)


def test_a_non_unate_stage_fails():
    arc = _arc("u1", 0.01, {"rise": 0.1, "fall": 0.1})
    arc = replace(arc, timing=replace(arc.timing, timing_sense="non_unate"))
    with pytest.raises(StudyError, match="non_unate"):
        sigma_path.hand_sum([arc], "rise", "max")
