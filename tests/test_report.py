import io
import json

import numpy as np
import pytest

from index_sigma import report
from index_sigma.char.flow import CORNERS, library_file, sample_plan
from index_sigma.report import ReportError

from conftest import run_cli

# two groups of made_up_xnor2 A to Y, the positive unate one without sigma
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
VALUES = 'values ("0.02, 0.04", "0.03, 0.05");'
LIBRARY = """library (made_up) {{
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    lu_table_template (delay) {{
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }}
    cell (made_up_xnor2) {{
        area : 8.8;
        pin (A) {{ direction : input; capacitance : 0.002; }}
        pin (B) {{ direction : input; capacitance : 0.002; }}
        pin (Y) {{
            direction : output;
            timing () {{
                related_pin : "A";
                timing_sense : negative_unate;
                when : "!B";
{with_sigma}
            }}
            timing () {{
                related_pin : "A";
                timing_sense : positive_unate;
                when : "B";
{without_sigma}
            }}
        }}
    }}
}}
"""


def made_up_rows(name):
    """One passing and one missing row of a study, in the form the study writes."""
    return [{"corner": "tt_027C_1v80", "cell": "sky130_fd_sc_hd__inv_8", "arc": "A_Y",
             "error": 0.01, "bound": 0.1, "pass": True},
            {"corner": "tt_125C_1v80", "cell": "sky130_fd_sc_hd__inv_8", "arc": "A_Y",
             "error": -0.2, "bound": 0.1, "pass": False}]


def made_up_library(path, drop=()):
    """A library of one cell with sigma in one group and none in the other, less the sigma
    tables named in drop as (table, sigma_type)."""
    nominal = [f"                {table} (delay) {{ {VALUES} }}" for table in TABLES]
    sigma = [f"                ocv_sigma_{table} (delay) {{ sigma_type : {kind}; {VALUES} }}"
             for table in TABLES for kind in ("early", "late") if (table, kind) not in drop]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(LIBRARY.format(with_sigma="\n".join(nominal + sigma),
                                   without_sigma="\n".join(nominal)))
    return path


def made_up_build(tmp_path, after="lib"):
    """Study reports, a pending list and libraries at every corner that the run reads."""
    build = tmp_path / "build"
    for name in report.AFTER[after]:
        report.write_study(build, name, made_up_rows(name), f"study {name}", "abc1234")
    pending = tmp_path / "pending"
    pending.write_text("plan:peer    not built yet\n")
    library = tmp_path / "lib"
    for folder, corners in report.libraries(build, after, library):
        for corner in corners:
            made_up_library(library_file(folder, corner))
    return build, pending, library


# the list

def test_one_miss_of_each_study_gives_exactly_that_list(tmp_path):
    build, pending, library = made_up_build(tmp_path)
    log = io.StringIO()
    count = report.run(build, "lib", pending, log, library)
    lines = log.getvalue().splitlines()
    start = lines.index(f"misses ({len(report.AFTER['lib'])}):")
    assert lines[start + 1:] == [
        f"  {name}: corner tt_125C_1v80 cell sky130_fd_sc_hd__inv_8 arc A_Y error -0.2"
        for name in report.AFTER["lib"]] + [
        f"open items of {pending} (1):", "  plan:peer    not built yet"]
    assert count == len(report.AFTER["lib"])


def test_a_passing_run_lists_only_the_open_items(tmp_path):
    build, pending, library = made_up_build(tmp_path)
    for name in report.AFTER["lib"]:
        report.write_study(build, name, made_up_rows(name)[:1], f"study {name}", "abc1234")
    log = io.StringIO()
    assert report.run(build, "lib", pending, log, library) == 0
    assert "misses (0):" in log.getvalue()
    assert log.getvalue().splitlines()[-1] == "  plan:peer    not built yet"


@pytest.mark.parametrize("text, words", [(None, "is missing"), ("", "is empty"),
                                         ("{\"study\": ", "can't be read"),
                                         ("[]", "is not the report of study ring_sigma"),
                                         ('{"study": "ring_sigma", "rows": []}', "holds no rows"),
                                         ('{"study": "ring_sigma", "rows": [{"error": 1}]}',
                                          "row 0 has no pass or fail")])
def test_a_missing_empty_or_garbled_report_fails_the_step(tmp_path, text, words):
    build, pending, library = made_up_build(tmp_path)
    path = build / "reports" / report.STUDY_FOLDER / "ring_sigma.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    log = io.StringIO()
    assert report.run(build, "lib", pending, log, library) == len(report.AFTER["lib"])
    assert any(line.startswith("  unread: ") and words in line
               for line in log.getvalue().splitlines())


def test_a_row_without_an_error_fails_its_histogram(tmp_path):
    rows = made_up_rows("ring")
    del rows[0]["error"]
    with pytest.raises(ReportError, match="study ring row 0 error is None"):
        report.study_check("ring", rows, "study ring", "abc1234")


# timing groups without sigma

def test_the_group_without_sigma_is_listed_at_each_corner_before_the_misses(tmp_path):
    build, pending, library = made_up_build(tmp_path)
    log = io.StringIO()
    assert report.run(build, "lib", pending, log, library) == len(report.AFTER["lib"])
    lines = log.getvalue().splitlines()
    start = lines.index(f"timing groups without sigma, which OpenSTA times at sigma 0 "
                        f"({len(CORNERS)}):")
    assert lines[start + 1:start + 2 + len(CORNERS)] == [
        f"  {library} {corner} made_up_xnor2: A to Y positive_unate when B"
        for corner in CORNERS] + [f"misses ({len(report.AFTER['lib'])}):"]


def test_a_group_short_of_one_sigma_table_is_listed_with_it(tmp_path):
    path = made_up_library(tmp_path / "made_up.lib", drop={("fall_transition", "late")})
    assert report.without_sigma(path) == [("made_up_xnor2", [
        "A to Y negative_unate when !B (no late fall_transition)",
        "A to Y positive_unate when B"])]


@pytest.mark.parametrize("change, words", [
    (None, "no such file"),
    (lambda text: text[:text.rindex("}")], "a '}' is missing"),
    (lambda text: text.replace("sigma_type : late", "sigma_type : mean", 1),
     "has sigma_type mean"),
], ids=["missing", "unclosed", "garbled sigma_type"])
def test_a_library_that_cannot_be_read_fails_the_step(tmp_path, change, words):
    build, pending, library = made_up_build(tmp_path)
    path = library_file(library, "tt_125C_1v80")
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    log = io.StringIO()
    assert report.run(build, "lib", pending, log, library) == len(report.AFTER["lib"]) + 1
    unread = [line for line in log.getvalue().splitlines()
              if line.startswith("  unread: groups without sigma: ")]
    assert len(unread) == 1 and str(path) in unread[0] and words in unread[0]


def test_the_test_run_lists_the_committed_libraries_and_the_sample(tmp_path):
    build, pending, library = made_up_build(tmp_path, "test")
    made_up_signoff(build / report.SIGNOFF_FOLDER)
    log = io.StringIO()
    report.run(build, "test", pending, log, library)
    listed = [line.split(":")[0] for line in log.getvalue().splitlines()
              if line.endswith(" A to Y positive_unate when B")]
    assert listed == [f"  {library} {corner} made_up_xnor2" for corner in CORNERS] + [
        f"  {build / 'lib' / 'sample'} {corner} made_up_xnor2" for corner in sample_plan()]


# histograms

def test_histogram_counts_equal_a_hand_count():
    # range +-(0.5 * 1.05) in 4 bins of 0.2625: edges -0.525, -0.2625, 0, 0.2625, 0.525
    edges, counts = report.histogram([-0.5, -0.3, -0.1, 0.0, 0.1, 0.2, 0.45, float("inf")],
                                     bound=0.2, bins=4)
    assert edges == pytest.approx([-0.525, -0.2625, 0.0, 0.2625, 0.525], abs=1e-12)
    assert counts.tolist() == [2, 1, 3, 1]


def test_rows_of_several_bounds_are_drawn_as_a_share_of_their_bound():
    rows = [{"error": 0.5e-12, "bound": 1e-12, "pass": True},
            {"error": -0.4e-12, "bound": 0.5e-12, "pass": True}]
    check = report.study_check("sigma_off_grid", rows, "study sigma_off_grid", "abc1234")
    assert check.unit == "share of bound"
    assert check.errors == pytest.approx([0.5, -0.8], rel=1e-12)
    assert check.bounds == [1.0, 1.0]
    same = report.study_check("ring", made_up_rows("ring"), "study ring", "abc1234")
    assert same.unit == "as reported" and same.errors == [0.01, -0.2]
    assert same.misses == ["ring: corner tt_125C_1v80 cell sky130_fd_sc_hd__inv_8 arc A_Y "
                           "error -0.2 against 0.1"]


def test_each_histogram_check_gets_a_png_named_in_the_title(tmp_path):
    build, pending, library = made_up_build(tmp_path)
    report.run(build, "lib", pending, io.StringIO(), library)
    drawn = sorted(path.name for path in (build / "reports").glob("*.png"))
    assert drawn == sorted(f"{name}.png" for name in report.AFTER["lib"]
                           if name in report.HISTOGRAMS)
    assert all((build / "reports" / name).stat().st_size > 1000 for name in drawn)
    check = report.study_check("ring", made_up_rows("ring"), "study ring", "abc1234")
    assert "commit abc1234" in check.title and "study ring" in check.title


def test_command_line_report_of_an_empty_build_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    status, error = run_cli(capsys, "report", "--build", str(tmp_path / "build"), "--after",
                            "lib")
    assert status == 1


# signoff's figures

def made_up_signoff(folder, items=None):
    folder.mkdir(parents=True, exist_ok=True)
    items = items if items is not None else [
        {"name": "inv_8/tt_025C_1v80/delay/A-Y/fall", "status": "pass", "table_ps": 103.0,
         "ngspice_ps": [100.0, 100.0]},
        {"name": "inv_8/tt_025C_1v80/delay/A-Y/fall/between", "status": "pass",
         "table_ps": 98.0, "ngspice_ps": [99.0, 101.0]},
        {"name": "a221oi_1/tt_025C_1v80/delay/C1-Y/fall", "status": "pass", "table_ps": -23.0,
         "ngspice_ps": [-24.0, -24.0]},
        {"name": "inv_8/tt_025C_1v80/leakage/mean", "status": "pass", "text": "no table"}]
    (folder / "report.json").write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    models = folder / "models"
    models.mkdir(exist_ok=True)
    for corner in report.MEDIAN_CORNERS:
        (models / f"reference.{corner}.csv").write_text(
            "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
            "inv_8,A-Y,combinational,cell_fall,0 0,90,100\n"
            "inv_8,A-Y,combinational,cell_fall,0 1,-5,-4\n"
            "inv_8,A-Y,combinational,cell_fall,0 2,120,100\n")


def test_arc_errors_are_shares_of_signoff_bound_by_hand(tmp_path):
    made_up_signoff(tmp_path)
    grid, between = report.arc_checks(tmp_path / "report.json", "abc1234")
    # 3 ps over 100 ps against 5 ps allowed; 1 ps over -24 ps against the 2 ps floor
    assert grid.errors == pytest.approx([0.6, 0.5], rel=1e-12)
    # 98 ps lies 1 ps under the range 99 to 101 ps, whose nearer end allows 4.95 ps
    assert between.errors == pytest.approx([-1 / 4.95], rel=1e-12)
    assert grid.unit == "share of bound" and grid.bounds == [1.0, 1.0]


@pytest.mark.parametrize("items, words", [
    ([], "no arcs items with table_ps"),
    ([{"name": "x/between", "table_ps": 1.0, "ngspice_ps": [1.0]}], "no arcs items with"),
    ([{"name": "x", "table_ps": "1", "ngspice_ps": [1.0]}], "table_ps is '1'"),
    ([{"name": "x", "table_ps": 1.0, "ngspice_ps": []}], "has ngspice_ps"),
    ([{"name": "x", "table_ps": 1.0, "ngspice_ps": [None]}], "ngspice_ps is None")])
def test_garbled_arcs_items_fail(tmp_path, items, words):
    made_up_signoff(tmp_path, items)
    with pytest.raises(ReportError, match=words):
        report.arc_checks(tmp_path / "report.json", "abc1234")


def test_kit_errors_and_their_median_by_hand(tmp_path):
    made_up_signoff(tmp_path)
    check = report.median_check(tmp_path / "models" / "reference.tt_025C_1v80.csv",
                                "tt_025C_1v80", 25.0, "abc1234")
    # -10%, -25% on a negative kit value and +20%: the median magnitude is 20%
    assert check.errors == pytest.approx([-10.0, -25.0, 20.0], rel=1e-12)
    assert check.note == "median 20.000%"


@pytest.mark.parametrize("text, words", [("", "is empty"),
                                         ("cell,own_ps\ninv_8,1\n", "no own_ps and kit_ps"),
                                         ("own_ps,kit_ps\n1,x\n", "holds 'x'"),
                                         ("own_ps,kit_ps\n1,nan\n", "holds nan"),
                                         ("own_ps,kit_ps\n1,0\n", "line 2 has kit_ps 0")])
def test_a_garbled_kit_comparison_fails(tmp_path, text, words):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=words):
        report.median_check(path, "tt_025C_1v80", 25.0, "abc1234")


def test_the_test_run_draws_signoff_and_every_study(tmp_path):
    build, pending, library = made_up_build(tmp_path, "test")
    made_up_signoff(build / report.SIGNOFF_FOLDER)
    log = io.StringIO()
    assert report.run(build, "test", pending, log, library) == len(report.AFTER["test"])
    drawn = {path.stem for path in (build / "reports").glob("*.png")}
    assert drawn == ({name for name in report.AFTER["test"] if name in report.HISTOGRAMS}
                     | {"signoff_arcs_grid", "signoff_arcs_between"}
                     | {f"kit_median_{corner}" for corner in report.MEDIAN_CORNERS})
    (build / report.SIGNOFF_FOLDER / "report.json").unlink()
    log = io.StringIO()
    assert report.run(build, "test", pending, log, library) == len(report.AFTER["test"]) + 1
    assert "unread: " in log.getvalue() and "report.json is missing" in log.getvalue()


def test_numpy_figures_of_a_study_are_written_as_numbers(tmp_path):
    rows = [{"cell": "inv_8", "error": np.float64(0.01), "pass": np.bool_(True)}]
    report.write_study(tmp_path, "power", rows, "study power", "abc1234")
    command, commit, read = report.read_study(tmp_path, "power")
    assert read == [{"cell": "inv_8", "error": 0.01, "pass": True}]
