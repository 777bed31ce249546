import io
import json
import math
import re
from dataclasses import replace

import pytest

from index_sigma.char import flow
from index_sigma.char.flow import library_file
from index_sigma.liberty import edit, writer
from index_sigma.liberty.header import header_from_tree
from index_sigma.liberty.reader import cell_names, cell_tables, read_library
from index_sigma.liberty.table import table_lookup
from index_sigma.liberty.tree import Group, format_liberty
from index_sigma.studies import StudyError, sigma_path

from conftest import ROOT

CORNER = sigma_path.CORNER
COMMITTED = library_file(ROOT / "lib", CORNER)
INV, TIED, XNOR = sigma_path.INV, sigma_path.TIED, sigma_path.XNOR
CELLS = sorted({cell for path in sigma_path.PATHS for _, cell, *_ in path.stages})
TIED_PATH, LOW_PATH, HIGH_PATH = sigma_path.PATHS

# made-up sigma as a share of the nominal table, different for every table and sigma_type
SHARES = {("cell_rise", "early"): 0.03, ("cell_rise", "late"): 0.05,
          ("cell_fall", "early"): 0.04, ("cell_fall", "late"): 0.07,
          ("rise_transition", "early"): 0.02, ("rise_transition", "late"): 0.035,
          ("fall_transition", "early"): 0.025, ("fall_transition", "late"): 0.045}
SCALES = {INV: 1.0, TIED: 1.3, XNOR: 1.1}

# xnor2_1's group without when takes the largest nominal of its states and the largest share
# here, so its sigma stands well above either when group's
WHEN_SCALES = {None: 1.0, "!B": 0.6, "B": 0.45, "!A": 0.6, "A": 0.45}

# made-up index of the sigma tables, coarser than the nominal one (ns, pF)
SIGMA_INDEX_1 = [0.01, 0.035, 0.1225, 0.4286, 1.5]
SIGMA_INDEX_2 = {INV: [0.0005, 0.00345, 0.00853, 0.0588, 1.13],
                 TIED: [0.0005, 0.00206, 0.00527, 0.03497, 0.144],
                 XNOR: [0.0005, 0.00241, 0.00612, 0.0202, 0.0695]}


def made_up_sigmas(timing, cell, wanted):
    """Sigma tables on their own index: a share of the nominal table plus a step that makes
    every entry, the corners among them, different."""
    sigmas = {}
    for key, share in SHARES.items():
        if not wanted(cell, timing.when, key):
            continue
        nominal = getattr(timing, key[0])
        index_2 = SIGMA_INDEX_2[cell]
        scale = SCALES[cell] * WHEN_SCALES[timing.when] * share
        values = [[scale * table_lookup(nominal, slew, load) + 1e-4 * (1 + i + 3 * j)
                   for j, load in enumerate(index_2)] for i, slew in enumerate(SIGMA_INDEX_1)]
        sigmas[key] = writer.Table(SIGMA_INDEX_1, index_2, values)
    return sigmas


def made_up_library(folder, wanted=lambda cell, when, key: True,
                    keep=lambda cell, timing: True):
    """The cells of the paths from the committed library with made-up LVF tables, written as
    the corner's library under folder. keep drops timing groups, wanted drops sigma tables."""
    tree = edit.subset(read_library(COMMITTED), CELLS)
    header = header_from_tree(tree, COMMITTED)
    cells = []
    for name in cell_names(tree):
        cell = cell_tables(tree, name, COMMITTED)
        pins = [replace(pin, timings=[replace(timing, sigmas=made_up_sigmas(timing, name, wanted))
                                      for timing in pin.timings if keep(name, timing)])
                for pin in cell.pins]
        cells.append(replace(cell, pins=pins))
    library = writer.Library(header.library_name, header, header.operating_conditions[0], cells)
    return writer.write_library(library, library_file(folder, CORNER),
                                "made-up LVF for the sigma path tests")


def pending_list(folder, *keys):
    """A pending list of the keys given and one row of another kind."""
    path = folder / "pending"
    rows = [f"{key}    no LVF yet" for key in keys] + ["plan:peer    not built yet"]
    path.write_text("\n".join(rows) + "\n")
    return path


def xnor_groups(path):
    """xnor2_1's A to Y timing groups of a library by their when."""
    cell = cell_tables(read_library(path), XNOR, path)
    return {timing.when: timing for timing in cell.pin("Y").timings if timing.related_pin == "A"}


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """The study run once on the made-up library: its path, rows and OpenSTA's output."""
    folder = tmp_path_factory.mktemp("sigma_path")
    path = made_up_library(folder / "lib")

    # xnor2_1's plan row stands, as it does while its LVF is put off
    pending = pending_list(folder, f"plan:lvf:{XNOR}")
    rows = sigma_path.main(library=folder / "lib", build=folder / "build", pending=pending)
    text = (folder / "build" / "sigma_path" / CORNER / "sigma_path.log").read_text()
    return path, rows, text, folder / "build"


def judged(path, text, change=lambda timed_path, arc: arc):
    """Rows of every report judged against hand sums of the library's arcs, each arc passed
    through change first."""
    tree = read_library(path)
    reports = sigma_path.reports_of(text, CORNER)
    rows = []
    for timed_path in sigma_path.PATHS:
        arcs = [change(timed_path, arc) for arc in sigma_path.arcs_of(tree, path, timed_path)]
        for path_delay in sigma_path.SIGMA_TYPES:
            for edge in sigma_path.EDGES:
                report, sigmas = reports[(timed_path.name, path_delay, edge)]
                hand = sigma_path.hand_sum(arcs, edge, path_delay)
                rows.append(sigma_path.judge(CORNER, timed_path, path_delay, edge, report,
                                             sigmas, hand))
    return rows


def missed(row):
    return not row["pass"] and abs(row["difference_ns"]) > 10 * row["bound_ns"]


# the study on a made-up library

def test_opensta_arrivals_equal_the_hand_sums(timed):
    _, rows, _, build = timed
    assert [(row["path"], row["path_delay"], row["edge"]) for row in rows] == [
        (path.name, path_delay, edge) for path in sigma_path.PATHS
        for path_delay in ("max", "min") for edge in ("rise", "fall")]
    assert all(row["pass"] for row in rows)
    for row in rows:
        assert abs(row["difference_ns"]) <= sigma_path.BOUND_NS
        sign = 1 if row["sigma_type"] == "late" else -1
        assert row["hand_ns"] == pytest.approx(row["mean_ns"] + sign * 3 * row["sigma_ns"],
                                               rel=1e-12)
    written = json.loads((build / "reports" / "sigma_path.json").read_text())
    assert [figure["pass"] for figure in written["figures"]] == [True] * 12
    assert {figure["path"]: figure["held"] for figure in written["figures"]} == {
        "a to y": {}, "c to z, b at 0": {"b": 0}, "c to z, b at 1": {"b": 1}}


def test_each_stage_edge_follows_its_timing_sense(timed):
    _, rows, _, _ = timed
    for row in rows:
        flipped = "fall" if row["edge"] == "rise" else "rise"
        expected = [flipped, flipped if row["path"] == HIGH_PATH.name else row["edge"]]
        assert [stage["edge"] for stage in row["stages"]] == expected
        assert [stage["sta_edge"] for stage in row["stages"]] == expected


def test_opensta_stage_sigmas_are_the_written_tables_looked_up(timed):
    _, rows, _, _ = timed
    for row in rows:
        for stage in row["stages"]:
            assert stage["sta_sigma_ns"] == pytest.approx(stage["sigma_ns"], rel=0, abs=2e-6)


@pytest.mark.parametrize("timed_path, when, sense", [(LOW_PATH, "!B", "negative_unate"),
                                                     (HIGH_PATH, "B", "positive_unate")],
                         ids=["b at 0", "b at 1"])
def test_xnor_stage_takes_the_when_group_of_the_held_level(timed, timed_path, when, sense):
    path, rows, _, _ = timed
    groups = xnor_groups(path)
    assert groups[when].timing_sense == sense and groups[None].timing_sense == "non_unate"
    for row in rows:
        if row["path"] != timed_path.name:
            continue
        stage = row["stages"][1]
        assert (stage["instance"], stage["when"]) == ("u4", when)
        table = f"cell_{stage['edge']}"
        key = (table, row["sigma_type"])
        own = table_lookup(groups[when].sigmas[key], stage["slew_ns"], stage["load_pf"])
        default = table_lookup(groups[None].sigmas[key], stage["slew_ns"], stage["load_pf"])
        assert stage["sigma_ns"] == pytest.approx(own, rel=1e-12)
        assert stage["sta_sigma_ns"] == pytest.approx(own, rel=0, abs=2e-6)
        assert abs(stage["sta_sigma_ns"] - default) > 10 * sigma_path.BOUND_NS


def _swap_kinds(timed_path, arc):
    other = {"early": "late", "late": "early"}
    sigmas = {(table, other[kind]): value for (table, kind), value in arc.timing.sigmas.items()}
    return replace(arc, timing=replace(arc.timing, sigmas=sigmas))


def _swap_edges(timed_path, arc):
    other = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
             "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    timing = arc.timing
    tables = {name: getattr(timing, other[name]) for name in other}
    sigmas = {(other[table], kind): value for (table, kind), value in timing.sigmas.items()}
    return replace(arc, timing=replace(timing, sigmas=sigmas, **tables))


def _swap_sense(timed_path, arc):
    other = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}
    return replace(arc, timing=replace(arc.timing, timing_sense=other[arc.timing.timing_sense]))


def _swap_loads(timed_path, arc):
    return replace(arc, loads={"rise": arc.loads["fall"], "fall": arc.loads["rise"]})


def test_a_planned_cell_with_its_sigma_is_timed(timed):
    _, rows, _, build = timed
    assert f"plan:lvf:{XNOR} " in (build.parent / "pending").read_text()
    assert [row["path"] for row in rows].count(LOW_PATH.name) == 4
    assert [row["path"] for row in rows].count(HIGH_PATH.name) == 4


def test_the_study_passes_with_the_written_groups(timed):
    path, _, text, _ = timed
    assert all(row["pass"] for row in judged(path, text))


# the load swap changes only stage 1's load, which moves the path least
@pytest.mark.parametrize("swap", [_swap_kinds, _swap_edges, _swap_sense, _swap_loads],
                         ids=["early and late", "rise and fall", "sense", "pin capacitance"])
def test_a_hand_sum_with_a_swap_misses(timed, swap):
    path, _, text, _ = timed
    assert all(missed(row) for row in judged(path, text, swap))


@pytest.mark.parametrize("whole", [False, True], ids=["its sigmas", "its tables"])
def test_a_hand_sum_with_the_group_without_when_misses(timed, whole):
    path, _, text, _ = timed
    default = xnor_groups(path)[None]

    def change(timed_path, arc):
        if arc.cell != XNOR:
            return arc
        if whole:
            timing = replace(default, timing_sense=arc.timing.timing_sense)
        else:
            timing = replace(arc.timing, sigmas=default.sigmas)
        return replace(arc, timing=timing)

    rows = [row for row in judged(path, text, change) if row["path"] != TIED_PATH.name]
    assert len(rows) == 8 and all(missed(row) for row in rows)


def test_a_hand_sum_with_the_other_when_group_misses(timed):
    path, _, text, _ = timed
    groups = xnor_groups(path)
    other = {"!B": "B", "B": "!B"}

    def change(timed_path, arc):
        if arc.cell != XNOR:
            return arc
        sigmas = groups[other[arc.timing.when]].sigmas
        return replace(arc, timing=replace(arc.timing, sigmas=sigmas))

    rows = [row for row in judged(path, text, change) if row["path"] != TIED_PATH.name]
    assert len(rows) == 8 and all(missed(row) for row in rows)


def test_the_group_without_when_cannot_be_summed(timed):
    path, _, text, _ = timed
    default = xnor_groups(path)[None]
    with pytest.raises(StudyError, match="xnor2_1 A to Y is non_unate"):
        judged(path, text, lambda timed_path, arc: arc if arc.cell != XNOR else
               replace(arc, timing=default))


# libraries the study cannot judge

EIGHT = ("early cell_rise, late cell_rise, early cell_fall, late cell_fall, early "
         "rise_transition, late rise_transition, early fall_transition, late fall_transition")


def test_a_library_without_sigma_tables_fails(tmp_path):
    made_up_library(tmp_path / "lib", wanted=lambda cell, when, key: False)
    with pytest.raises(StudyError, match=re.escape(
            f"sky130_fd_sc_hd__inv_8 A to Y (timing group A negative_unate without when) at "
            f"{CORNER} has no LVF sigma table for {EIGHT}")):
        sigma_path.main(library=tmp_path / "lib", build=tmp_path / "build",
                        pending=pending_list(tmp_path))
    assert not (tmp_path / "build" / "reports" / "sigma_path.json").exists()


@pytest.mark.parametrize("key", [("cell_fall", "late"), ("fall_transition", "early")],
                         ids=["a delay table", "a transition table"])
def test_one_missing_sigma_table_fails(tmp_path, key):
    made_up_library(tmp_path / "lib", wanted=lambda cell, when, table: (cell, table) != (TIED, key))
    with pytest.raises(StudyError, match=re.escape(
            "index_sigma_nand3_1_tied A to Y (timing group A negative_unate without when) at "
            f"{CORNER} has no LVF sigma table for {key[1]} {key[0]}, and")):
        sigma_path.main(library=tmp_path / "lib", build=tmp_path / "build",
                        pending=pending_list(tmp_path))


# the group without when keeps every sigma table in both cases
@pytest.mark.parametrize("when, tables, words", [
    ("!B", set(SHARES), f"A negative_unate when !B) at {CORNER} has no LVF sigma table for "
                        f"{EIGHT}"),
    ("B", {("cell_fall", "late")}, f"A positive_unate when B) at {CORNER} has no LVF sigma "
                                   "table for late cell_fall"),
], ids=["when !B, every table", "when B, one table"])
def test_an_xnor_when_group_without_sigma_fails(tmp_path, when, tables, words):
    path = made_up_library(tmp_path / "lib", wanted=lambda cell, group, key: not (
        cell == XNOR and group == when and key in tables))
    assert set(xnor_groups(path)[None].sigmas) == set(SHARES)
    with pytest.raises(StudyError, match=re.escape(
            f"sky130_fd_sc_hd__xnor2_1 A to Y (timing group {words}")):
        sigma_path.main(library=tmp_path / "lib", build=tmp_path / "build",
                        pending=pending_list(tmp_path))
    assert not (tmp_path / "build" / "reports" / "sigma_path.json").exists()


def _committed_without_sigma(folder, test):
    """The path cells cut from the committed library, with the sigma groups of the tied
    nand3_1 that test picks taken out, written as the corner's library under folder."""
    tree = edit.subset(read_library(COMMITTED), CELLS)
    for timing in tree.group("cell", TIED).group("pin", "Y").groups("timing"):
        timing.items = [item for item in timing.items if not (
            isinstance(item, Group) and item.type.startswith("ocv_sigma_") and test(item))]
    path = library_file(folder, CORNER)
    path.parent.mkdir(parents=True)
    path.write_text(format_liberty(tree))
    return path


@pytest.mark.parametrize("test, missing", [
    (lambda group: True, EIGHT),
    (lambda group: group.type == "ocv_sigma_fall_transition" and
     group.value("sigma_type") == "late", "late fall_transition")],
    ids=["every sigma table", "one sigma table"])
def test_a_committed_library_with_one_group_without_sigma_fails(tmp_path, test, missing):
    path = _committed_without_sigma(tmp_path / "lib", test)
    pending = pending_list(tmp_path, f"plan:lvf:{XNOR}")
    with pytest.raises(StudyError) as raised:
        sigma_path.main(library=tmp_path / "lib", build=tmp_path / "build", pending=pending)
    assert str(raised.value) == (
        f"{path}: index_sigma_nand3_1_tied A to Y (timing group A negative_unate without "
        f"when) at {CORNER} has no LVF sigma table for {missing}, and {pending} has no row "
        "plan:lvf:index_sigma_nand3_1_tied")


# cells whose LVF the pending list puts off

def _without_xnor_sigma(folder):
    return made_up_library(folder / "lib", wanted=lambda cell, when, key: cell != XNOR)


def test_a_path_through_a_planned_cell_without_sigma_is_not_timed(tmp_path):
    path = _without_xnor_sigma(tmp_path)
    pending = pending_list(tmp_path, f"plan:lvf:{XNOR}")
    log = io.StringIO()
    rows = sigma_path.run(path, CORNER, tmp_path / "build", log, pending)
    assert [row["path"] for row in rows] == [TIED_PATH.name] * 4
    assert all(row["pass"] for row in rows)
    skipped = [line for line in log.getvalue().splitlines() if "not timed" in line]
    assert skipped == [
        f"sigma_path {CORNER} {timed_path.name}: not timed, because sky130_fd_sc_hd__xnor2_1 A "
        f"to Y (timing group A {sense} when {when}) has no LVF, and {pending} holds "
        f"plan:lvf:{XNOR}"
        for timed_path, sense, when in [(LOW_PATH, "negative_unate", "!B"),
                                        (HIGH_PATH, "positive_unate", "B")]]
    text = (tmp_path / "build" / "sigma_path" / CORNER / "sigma_path.log").read_text()
    assert "sigma path a to y max rise" in text and "sigma path c to z" not in text


# a group's own row, or the plan row of a cell with a like name, puts off nothing
@pytest.mark.parametrize("keys", [[], [f"lvf:{XNOR}/{CORNER}/A_Y"],
                                  ["plan:lvf:sky130_fd_sc_hd__xnor2"]],
                         ids=["no row", "a group's row", "a row of another cell"])
def test_a_cell_without_sigma_and_without_its_plan_row_fails(tmp_path, keys):
    _without_xnor_sigma(tmp_path)
    pending = pending_list(tmp_path, *keys)
    with pytest.raises(StudyError) as raised:
        sigma_path.main(library=tmp_path / "lib", build=tmp_path / "build", pending=pending)
    lines = str(raised.value).splitlines()
    assert [line[line.index(XNOR):line.index(" at ")] for line in lines] == [
        f"{XNOR} A to Y (timing group A negative_unate when !B)",
        f"{XNOR} A to Y (timing group A positive_unate when B)"]
    assert all(line.endswith(f"{pending} has no row plan:lvf:{XNOR}") for line in lines)
    assert not (tmp_path / "build" / "reports" / "sigma_path.json").exists()


@pytest.mark.parametrize("by_keyword", [True, False], ids=["given", "flow.PENDING"])
def test_a_missing_pending_list_fails(tmp_path, monkeypatch, by_keyword):
    made_up_library(tmp_path / "lib")
    missing = tmp_path / "signoff" / "pending"
    options = {"pending": missing} if by_keyword else {}
    if not by_keyword:
        monkeypatch.setattr(flow, "PENDING", missing)
    with pytest.raises(StudyError, match=f"no pending list at {re.escape(str(missing))}$"):
        sigma_path.main(library=tmp_path / "lib", build=tmp_path / "build", **options)
    assert not (tmp_path / "build" / "sigma_path").exists()


def test_an_xnor_arc_without_when_groups_fails(tmp_path):
    made_up_library(tmp_path / "lib", keep=lambda cell, timing: not (
        cell == XNOR and timing.related_pin == "A" and timing.when))
    with pytest.raises(StudyError, match="sky130_fd_sc_hd__xnor2_1 A to Y has no when group "
                                         "for B 0$"):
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
    (lambda text: _drop_section(text, "a to y min fall"), "no a to y min fall report"),
    (lambda text: _drop_section(text, "c to z, b at 1 max rise"),
     "no c to z, b at 1 max rise report"),
    (lambda text: text.replace("sigma path c to z, b at 0 ", "sigma path c to z, b at 2 "),
     "no c to z, b at 0 max rise report"),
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
    (lambda text: text.replace(" u4/B ", " u4/A ").replace(" u4/A ", " u4/B ", 1),
     "c to z, b at 0 max rise: OpenSTA went through u3/A u3/Y u4/B u4/Y"),
    (lambda text: text.replace("Startpoint: c", "Startpoint: a", 1), "OpenSTA timed a to z"),
    (lambda text: text[:text.index("sigma path c to z")], "no c to z, b at 0 max rise report"),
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


def _arc(instance, offset, loads, sense="negative_unate"):
    tables = {"cell_rise": _plane(0.5, 10.0, offset), "cell_fall": _plane(0.2, 5.0, 2 * offset),
              "rise_transition": _plane(0.1, 4.0, 0.001),
              "fall_transition": _plane(0.3, 2.0, 0.002)}
    sigmas = {("cell_rise", "early"): _plane(0.01, 0.1, 0.001),
              ("cell_rise", "late"): _plane(0.02, 0.2, 0.002),
              ("cell_fall", "early"): _plane(0.03, 0.3, 0.003),
              ("cell_fall", "late"): _plane(0.04, 0.4, 0.004)}
    timing = writer.Timing("A", sense, sigmas=sigmas, **tables)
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


def test_hand_sum_keeps_the_edge_through_a_positive_unate_stage():
    arcs = [_arc("u3", 0.01, {"rise": 0.1, "fall": 0.1}),
            _arc("u4", 0.02, {"rise": 0.004, "fall": 0.006}, "positive_unate")]
    late = sigma_path.hand_sum(arcs, "rise", "max", transition=0.05, load=0.008, quantile=3.0)

    # u3 falls into u4's fall load, and u4 falls too at u3's fall transition
    slew = 0.002 + 0.3 * 0.05 + 2.0 * 0.006
    means = [0.02 + 0.2 * 0.05 + 5.0 * 0.006, 0.04 + 0.2 * slew + 5.0 * 0.008]
    sigmas = [0.004 + 0.04 * 0.05 + 0.4 * 0.006, 0.004 + 0.04 * slew + 0.4 * 0.008]
    expected = sum(means) + 3.0 * math.sqrt(sigmas[0] ** 2 + sigmas[1] ** 2)
    assert [stage["edge"] for stage in late["stages"]] == ["fall", "fall"]
    assert late["arrival_ns"] == pytest.approx(expected, rel=1e-12)


def test_a_hand_sum_without_a_sigma_table_fails():
    arcs = [_arc("u1", 0.01, {"rise": 0.1, "fall": 0.1})]
    arcs[0].timing.sigmas.pop(("cell_fall", "late"))

    # a rising input makes u1 fall, so only the max path needs late cell_fall
    early = sigma_path.hand_sum(arcs, "rise", "min")
    assert early["stages"][0]["sigma_ns"] > 0
    with pytest.raises(StudyError, match=re.escape(
            "cell A to Y (timing group A negative_unate without when) has no late sigma of "
            "cell_fall")):
        sigma_path.hand_sum(arcs, "rise", "max")


def test_a_non_unate_stage_fails():
    arc = _arc("u1", 0.01, {"rise": 0.1, "fall": 0.1})
    arc = replace(arc, timing=replace(arc.timing, timing_sense="non_unate"))
    with pytest.raises(StudyError, match="non_unate"):
        sigma_path.hand_sum([arc], "rise", "max")


# the bound

def _one_stage_report(arrival):
    text = f"""Startpoint: c (input port)
Endpoint: z (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay   Variation        Time   Description
---------------------------------------------------------------------------------------
                           0.000000                0.000000 ^ input external delay
   0.004000    0.100000    0.000000                0.000000 ^ c (in)
               0.100000    0.000000                0.000000 ^ u4/A (sky130_fd_sc_hd__xnor2_1)
                                       0.003000               sigma
   0.005000    0.060000    {arrival:.6f}                {arrival:.6f} v u4/Y (xnor2_1)
               0.060000    0.000000                {arrival:.6f} v z (out)
                                                   {arrival:.6f}   data arrival time
"""
    return sigma_path.parse_variation(text, "max", "case")


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False), (-0.999, True),
                                           (-1.001, False)])
def test_a_difference_just_past_the_bound_misses(share, passes):
    report, sigmas = _one_stage_report(0.05)
    hand = {"arrival_ns": 0.05 - share * sigma_path.BOUND_NS, "mean_ns": 0.041,
            "sigma_ns": 0.003, "stages": [{"instance": "u4", "output": "Y", "edge": "fall"}]}
    row = sigma_path.judge(CORNER, LOW_PATH, "max", "rise", report, sigmas, hand)
    assert row["pass"] is passes
    assert row["stages"][0]["sta_sigma_ns"] == 0.003


def test_a_stage_edge_unlike_opensta_misses():
    report, sigmas = _one_stage_report(0.05)
    hand = {"arrival_ns": 0.05, "mean_ns": 0.041, "sigma_ns": 0.003,
            "stages": [{"instance": "u4", "output": "Y", "edge": "rise"}]}
    assert not sigma_path.judge(CORNER, HIGH_PATH, "max", "rise", report, sigmas, hand)["pass"]
