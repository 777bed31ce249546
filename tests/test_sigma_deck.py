import io
import json
import math
from pathlib import Path

import pytest

from index_sigma.char import flow, kit, samples
from index_sigma.liberty.header import read_header
from index_sigma.liberty.writer import Cell, Library, OperatingConditions, Pin, Table, Timing, \
    write_library
from index_sigma.studies import StudyError, sigma_deck

# early and late sigma (s) of a 20-sample run of the check deck at 122 ps and 23.8 fF (seeds
# 5000 to 5019). they stand in for the written entry until a library with LVF is committed.
STAND_IN = {("cell_rise", "early"): 0.4844e-12, ("cell_rise", "late"): 0.4765e-12,
            ("cell_fall", "early"): 1.5772e-12, ("cell_fall", "late"): 1.4028e-12}

SLEW = 0.1224744871e-9
LOAD = 0.02377041539e-12

# what ngspice prints for a meas
LINES = ["cell_fall           =  4.710652e-11 targ=  1.991686e-10 trig=  1.520621e-10",
         "cell_rise           =  8.511649e-11 targ=  1.041303e-09 trig=  9.561862e-10",
         "high                =  1.800000e+00"]


# meas results

def test_meas_results_are_read_from_ngspice_lines():
    values = sigma_deck.measured(LINES, ["cell_rise", "cell_fall", "high"])
    assert values == {"cell_rise": 8.511649e-11, "cell_fall": 4.710652e-11, "high": 1.8}


@pytest.mark.parametrize("lines, words", [
    (LINES[:1], "0 results of meas cell_rise"),
    (LINES[:1] + ["meas tran cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1 "
                  "failed!"], "0 results of meas cell_rise"),
    (LINES + LINES[1:2], "2 results of meas cell_rise"),
    (LINES[:1] + ["cell_rise = failed"], "not a number"),
    (LINES[:1] + ["cell_rise = nan"], "gave nan")])
def test_a_missing_or_unread_meas_result_raises(lines, words):
    with pytest.raises(StudyError, match=words):
        sigma_deck.measured(lines, ["cell_fall", "cell_rise"], "sample 3")


# reduction

def test_early_and_late_of_made_up_samples():
    # mean 14: 10 and 12 lie 4 and 2 below it, 20 lies 6 above, and 14 itself on neither
    # side, over 4 samples
    early, late = sigma_deck.early_late([10.0, 12.0, 14.0, 20.0])
    assert early == pytest.approx(math.sqrt(2 * (16 + 4) / 4), rel=1e-12, abs=0)
    assert late == pytest.approx(math.sqrt(2 * 36 / 4), rel=1e-12, abs=0)


# bound

@pytest.mark.parametrize("own, passes", [(1.0, True), (1.2999, True), (0.7001, True),
                                         (1.3001, False), (0.6999, False)])
def test_bound_is_30_percent_of_the_written_sigma(own, passes):
    assert sigma_deck.judge("cell_fall late", 1e-12, own * 1e-12)["pass"] is passes


@pytest.mark.parametrize("written, own, words", [
    (None, 1e-12, "no written sigma"), (1e-12, float("nan"), "no own sigma"),
    (0.0, 1e-12, "not positive")])
def test_judge_without_a_figure_raises(written, own, words):
    with pytest.raises(StudyError, match=words):
        sigma_deck.judge("cell_rise early", written, own)


# faults the bound must catch

@pytest.mark.parametrize("scale", [1.0, 0.75, 1.25])
def test_factor_of_two_and_swap_are_caught_on_the_stand_in_figures(scale):
    own = {key: scale * value for key, value in STAND_IN.items()}
    rows = sigma_deck.figures(STAND_IN, own)
    assert [row["check"] for row in rows].count("written") == 4
    assert all(row["pass"] for row in rows if row["check"] == "written")
    faults = [row for row in rows if row["check"] in ("doubled", "halved", "swapped")]
    assert len(faults) == 12
    assert all(row["pass"] and not row["within"] for row in faults)
    for kind in sigma_deck.KINDS:
        assert sigma_deck.apart(STAND_IN[("cell_rise", kind)], STAND_IN[("cell_fall", kind)])


def test_rise_and_fall_too_close_leave_a_swap_uncaught():
    written = {("cell_rise", "early"): 1.0e-12, ("cell_rise", "late"): 1.0e-12,
               ("cell_fall", "early"): 1.2e-12, ("cell_fall", "late"): 1.2e-12}
    rows = sigma_deck.figures(written, dict(written))
    assert not any(row["pass"] for row in rows if row["check"] in ("swapped", "apart"))
    assert all(row["pass"] for row in rows if row["check"] in ("written", "doubled", "halved"))


def test_committed_entry_has_rise_and_fall_apart():
    path = flow.library_file(Path(__file__).resolve().parents[1] / "lib", sigma_deck.CORNER)
    _, _, written, _ = sigma_deck.written_entry(path)
    for kind in sigma_deck.KINDS:
        assert sigma_deck.apart(written[("cell_rise", kind)], written[("cell_fall", kind)]), kind


# library

def made_up_library(folder):
    """A library of inv_8 alone whose sigma tables hold the stand-in figures at entry 2,2."""
    slews = [0.01, 0.03499635512, SLEW * 1e9]
    loads = [0.0005, 0.003447492958, LOAD * 1e12]

    def table(last):
        return Table(slews, loads, [[last * (1 + 0.1 * (i + j - 4)) for j in range(3)]
                                    for i in range(3)])

    sigmas = {key: table(value * 1e9) for key, value in STAND_IN.items()}
    timing = Timing("A", "negative_unate", table(0.086), table(0.045), table(0.07),
                    table(0.04), sigmas=sigmas)
    cell = Cell(sigma_deck.CELL, 11.2608, [
        Pin("A", "input", capacitance=0.0176),
        Pin("Y", "output", function="(!A)", max_capacitance=1.13, timings=[timing])])
    header = read_header(kit.shipped_liberty("tt_025C_1v80"))
    library = Library(f"index_sigma__{sigma_deck.CORNER}", header,
                      OperatingConditions(sigma_deck.CORNER, 1.0, 27.0, 1.8), [cell])
    return write_library(library, flow.library_file(folder, sigma_deck.CORNER),
                         "made up for tests/test_sigma_deck.py")


def test_written_entry_is_read_at_its_index(tmp_path):
    slew, load, written, thresholds = sigma_deck.written_entry(made_up_library(tmp_path))
    assert slew == pytest.approx(SLEW, rel=1e-9, abs=0)
    assert load == pytest.approx(LOAD, rel=1e-9, abs=0)
    assert written == pytest.approx(STAND_IN, rel=1e-6, abs=0)
    assert thresholds.full_swing(slew, "rise") == pytest.approx(SLEW / 0.6, rel=1e-12, abs=0)


def test_missing_library_and_other_corner_raise(tmp_path):
    with pytest.raises(StudyError, match="no library"):
        sigma_deck.run(tmp_path, tmp_path)
    with pytest.raises(StudyError, match="tt_027C_1v80 only"):
        sigma_deck.main(tmp_path, tmp_path, ["tt_025C_1v80"])


# deck

def test_seeds_are_not_the_characteriser_seeds():
    own = {sigma_deck.seed(number) for number in range(sigma_deck.SAMPLES)}
    product = {samples.seed(number) for number in range(sigma_deck.SAMPLES)}
    assert not own & product


def _three_samples(run_folder, build):
    from index_sigma.spice.engine import Engine
    entry = flow.cell_entries(names=[sigma_deck.CELL])[0]
    check = sigma_deck.Check(SLEW, LOAD, flow.thresholds_of(flow.shipped_header()),
                             flow.CORNERS[sigma_deck.CORNER],
                             samples.model_file(entry, build / "models"))
    engine = Engine(run_folder)
    values = [check.sample(engine, number) for number in (0, 1, 0)]

    # a third rise of the input does not exist
    try:
        engine.output(["meas tran extra trig v(a) val=0.9 rise=3 targ v(y) val=0.9 fall=1"])
    except RuntimeError:
        return check.text, values
    raise AssertionError("a meas without a crossing did not raise")


def test_deck_draws_again_for_each_seed(isolated, tmp_path):
    status, answer = isolated(_three_samples, tmp_path / "run", tmp_path)
    assert status == "ok", answer
    text, (first, second, again) = answer
    assert text.splitlines()[0].startswith("* index-sigma sigma check")
    assert ".include" in text and "pwl(" in text
    assert first == again and first != second
    assert 40e-12 < first["cell_fall"] < 50e-12 and 80e-12 < first["cell_rise"] < 92e-12


def test_study_runs_end_to_end_on_a_made_up_library(tmp_path):
    made_up_library(tmp_path / "lib")
    log = io.StringIO()
    rows = sigma_deck.run(tmp_path / "lib", tmp_path, count=3, log=log)
    assert len(rows) == 18
    assert all(row["pass"] for row in rows if row["check"] == "apart")
    out = log.getvalue().splitlines()
    assert len([line for line in out if line.endswith(("pass", "MISS"))]) == 18
    assert out[-1].startswith("sigma_deck: 3 samples, seeds 5000 to 5002")
    report = json.loads((tmp_path / "reports" / "sigma_deck.json").read_text())
    assert report["samples"] == 3 and len(report["figures"]) == 18
