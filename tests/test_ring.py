import math
import subprocess
import sys

import pytest

from index_sigma.char import kit
from index_sigma.liberty import LibertyError
from index_sigma.liberty.header import read_header
from index_sigma.liberty.writer import Cell, Library, OperatingConditions, Pin, Table, Timing, \
    write_library
from index_sigma.ring import RINGS, STAGES, Ring, RingError, longest, predict, report, \
    slowest_stage, wires_of
from index_sigma.ring.predict import TOLERANCE, Edge, Prediction, StageArc, converge, walk, \
    with_variance

from conftest import ROOT, run_cli

SLEWS = [0.01, 0.1]
LOADS = [0.001, 0.1]

# next stage's input capacitance by edge (pF)
RISE_CAP = 0.002
FALL_CAP = 0.0018


def linear(constant, per_slew, per_load):
    """A table exact under bilinear lookup and linear extrapolation anywhere."""
    return Table(SLEWS, LOADS, [[constant + per_slew * slew + per_load * load for load in LOADS]
                                for slew in SLEWS])


def flat(value):
    return Table(SLEWS, LOADS, [[value, value], [value, value]])


def made_up_arc(rise_slope=0.8, fall_slope=0.5, sigma=None):
    delay = {"rise": linear(0.015, 0.4, 2.5), "fall": linear(0.010, 0.3, 1.5)}
    transition = {"rise": linear(0.006, rise_slope, 3.0), "fall": linear(0.004, fall_slope, 2.0)}
    return StageArc(delay, transition, sigma or {}, {"rise": RISE_CAP, "fall": FALL_CAP}, True)


# two-lap walk

def test_two_lap_fixed_point_of_unequal_rise_and_fall_tables_matches_a_hand_solution():
    edges, iterations = converge(made_up_arc(), [0.0] * STAGES)

    # stage 0's rising input s comes back through one fall and one rise output:
    # s = 0.006 + 0.8 * (0.004 + 0.5 * s + 2 * FALL_CAP) + 3 * RISE_CAP
    rising = (0.006 + 0.8 * 0.004 + 0.8 * 2.0 * FALL_CAP + 3.0 * RISE_CAP) / (1 - 0.8 * 0.5)
    falling = 0.004 + 0.5 * rising + 2.0 * FALL_CAP
    fall_delay = 0.010 + 0.3 * rising + 1.5 * FALL_CAP
    rise_delay = 0.015 + 0.4 * falling + 2.5 * RISE_CAP

    assert len(edges) == 2 * STAGES
    assert iterations >= 2
    for edge in edges:
        expected = rising if edge.input_edge == "rise" else falling
        assert edge.transition == pytest.approx(expected, abs=TOLERANCE)
    assert {(edge.stage, edge.input_edge) for edge in edges} == \
        {(stage, side) for stage in range(STAGES) for side in ("rise", "fall")}
    period = math.fsum(edge.delay for edge in edges)
    assert period == pytest.approx(STAGES * (fall_delay + rise_delay), rel=1e-6)
    assert rising - falling > 0.007


def test_edges_alternate_and_each_stage_sees_both_input_edges():
    edges, _ = walk(made_up_arc(), [0.0] * STAGES, 0.01)
    assert [edge.stage for edge in edges] == list(range(STAGES)) * 2
    assert [edge.input_edge for edge in edges[:4]] == ["rise", "fall", "rise", "fall"]
    assert edges[STAGES].input_edge == "fall"
    assert all(edge.output_edge != edge.input_edge for edge in edges)
    assert all(edge.load == (FALL_CAP if edge.output_edge == "fall" else RISE_CAP)
               for edge in edges)


def test_a_ring_whose_transitions_grow_does_not_converge():
    with pytest.raises(RingError, match="not converged in 50 iterations"):
        converge(made_up_arc(rise_slope=1.5, fall_slope=1.5), [0.0] * STAGES)


def test_one_wire_loads_its_own_stage_only():
    wires = [0.0] * STAGES
    wires[4] = 0.02
    edges, _ = converge(made_up_arc(), wires)
    assert [edge.load - (FALL_CAP if edge.output_edge == "fall" else RISE_CAP)
            for edge in edges if edge.stage == 4] == pytest.approx([0.02, 0.02], abs=1e-15)
    assert all(edge.load in (FALL_CAP, RISE_CAP) for edge in edges if edge.stage != 4)


def test_walk_looks_up_off_grid_in_the_last_interval():
    # every corner differs, and the first edge lies inside the last interval of both axes
    slews, loads = [0.01, 0.05, 0.2], [0.001, 0.01, 0.05]
    values = [[0.011, 0.023, 0.061], [0.017, 0.031, 0.074], [0.042, 0.058, 0.109]]
    table = Table(slews, loads, values)
    arc = StageArc({"rise": table, "fall": table}, {"rise": table, "fall": table}, {},
                   {"rise": 0.0, "fall": 0.0}, True)
    edges, _ = walk(arc, [0.03] * STAGES, 0.14)
    t = (0.14 - 0.05) / (0.2 - 0.05)
    u = (0.03 - 0.01) / (0.05 - 0.01)
    hand = ((1 - t) * (1 - u) * 0.031 + t * (1 - u) * 0.058 + (1 - t) * u * 0.074
            + t * u * 0.109)
    assert edges[0].delay == pytest.approx(hand, rel=1e-12)
    assert edges[0].output_transition == pytest.approx(hand, rel=1e-12)


# period sigma

def test_period_sigma_adds_variances_of_skewed_edges():
    # 0.05 and 0.14 ps on every fall output, 0.2 and 0.1 ps on every rise output
    sigma = {("fall", "early"): flat(0.05e-3), ("fall", "late"): flat(0.14e-3),
             ("rise", "early"): flat(0.2e-3), ("rise", "late"): flat(0.1e-3)}
    arc = made_up_arc(sigma=sigma)
    edges, _ = converge(arc, [0.0] * STAGES)
    edges = with_variance(arc, edges)
    spread = math.sqrt(math.fsum(edge.variance for edge in edges))
    hand = math.sqrt(13 * (0.05 ** 2 + 0.14 ** 2) / 2 + 13 * (0.2 ** 2 + 0.1 ** 2) / 2) * 1e-3
    assert spread == pytest.approx(hand, rel=1e-12)

    # the root sums of early alone and late alone are not the figure
    early = math.sqrt(13 * (0.05 ** 2 + 0.2 ** 2)) * 1e-3
    late = math.sqrt(13 * (0.14 ** 2 + 0.1 ** 2)) * 1e-3
    assert abs(early - hand) > 0.05 * hand and abs(late - hand) > 0.01 * hand


# worst stage and corner

def made_up_prediction(delays, period_scale=1.0, library="lib"):
    edges = [Edge(stage, "rise", "fall", 0.01, 0.001, delays[stage] * period_scale, 0.01)
             for stage in range(STAGES)]
    return Prediction("inv_8", "cell", library, 27.0, [0.0] * STAGES, edges, 2, None)


@pytest.mark.parametrize("slow, fast", [(3, 7), (7, 3)])
def test_slowest_stage_is_the_greatest_in_both_orders(slow, fast):
    delays = [0.05] * STAGES
    delays[slow], delays[fast] = 0.09, 0.07
    assert slowest_stage(made_up_prediction(delays)) == slow


def test_equal_stages_give_the_first():
    assert slowest_stage(made_up_prediction([0.05] * STAGES)) == 0


@pytest.mark.parametrize("scales", [(1.0, 1.3), (1.3, 1.0)])
def test_longest_period_is_the_greatest_in_both_orders(scales):
    predictions = [made_up_prediction([0.05] * STAGES, scale, f"lib{number}")
                   for number, scale in enumerate(scales)]
    assert longest(predictions).library == f"lib{scales.index(1.3)}"
    with pytest.raises(RingError, match="no prediction"):
        longest([])


# wire list

def test_wire_values():
    assert wires_of(None) == [0.0] * STAGES
    assert wires_of(0.005) == [0.005] * STAGES
    assert wires_of([0.001] * STAGES) == [0.001] * STAGES
    for wrong, words in (([0.001] * 12, "not 12"), (-0.001, "not -1 fF"), (math.nan, "finite"),
                         (True, "a number or a list"), ("5", "a number or a list")):
        with pytest.raises(RingError, match=words):
            wires_of(wrong)


# written libraries

def made_up_library(folder, sigma=True, sense="negative_unate", name="inv"):
    slews, loads = [0.01, 0.05, 0.2], [0.001, 0.01, 0.05]

    def table(base):
        return Table(slews, loads, [[base * (1 + 0.3 * i + 0.7 * j + 0.05 * i * j)
                                     for j in range(3)] for i in range(3)])

    sigmas = {(kind_table, kind): table(scale)
              for kind_table, kind, scale in (("cell_rise", "early", 0.0004),
                                              ("cell_rise", "late", 0.0005),
                                              ("cell_fall", "early", 0.0002),
                                              ("cell_fall", "late", 0.0003))} if sigma else {}
    timing = Timing("A", sense, table(0.03), table(0.02), table(0.025), table(0.015),
                    sigmas=sigmas)
    cell = Cell("sky130_fd_sc_hd__inv_8", 11.2608, [
        Pin("A", "input", capacitance=0.0165, rise_capacitance=0.0166, fall_capacitance=0.0164),
        Pin("Y", "output", function="(!A)", max_capacitance=1.13, timings=[timing])])
    header = read_header(kit.shipped_liberty("tt_025C_1v80"))
    library = Library("index_sigma__tt_027C_1v80", header,
                      OperatingConditions("tt_027C_1v80", 1.0, 27.0, 1.8), [cell])
    return write_library(library, folder / f"{name}.lib", "made up for tests/test_ring.py")


def test_written_library_gives_a_prediction_with_its_temperature_and_loads(tmp_path):
    prediction = predict(made_up_library(tmp_path), RINGS["inv_8"], 0.005)
    assert prediction.temperature == 27.0
    assert prediction.wires == [0.005] * STAGES
    assert {round(edge.load, 9) for edge in prediction.edges} == {0.0216, 0.0214}
    assert prediction.sigma > 0
    assert prediction.period == pytest.approx(math.fsum(prediction.stage_delays()), rel=1e-12)


def test_library_without_sigma_tables_raises(tmp_path):
    path = made_up_library(tmp_path, sigma=False)
    with pytest.raises(RingError, match="no early ocv_sigma_cell_rise table"):
        predict(path, RINGS["inv_8"])
    assert predict(path, RINGS["inv_8"], sigma=False).sigma is None


def test_positive_unate_stage_and_missing_cell_raise(tmp_path):
    with pytest.raises(RingError, match="do not oscillate"):
        predict(made_up_library(tmp_path, sense="positive_unate"), RINGS["inv_8"])
    with pytest.raises(RingError, match="has no cell sky130_fd_sc_hd__mux2_4"):
        predict(made_up_library(tmp_path), RINGS["mux2_4"])


def test_when_group_is_picked_by_its_condition(tmp_path):
    path = made_up_library(tmp_path)
    text = path.read_text()
    ring = Ring("made_up", "sky130_fd_sc_hd__inv_8", "A", "Y", when="!A")
    with pytest.raises(RingError, match="0 timing groups A to Y when !A"):
        predict(path, ring)
    path.write_text(text.replace('related_pin : "A";', 'related_pin : "A";\n when : "! A";', 1))
    assert predict(path, ring).period > 0


def test_missing_and_garbled_libraries_raise(tmp_path):
    with pytest.raises(RingError, match="no library at"):
        predict(tmp_path / "none.lib", RINGS["inv_8"])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(made_up_library(tmp_path).read_text()[:-200])
    with pytest.raises(LibertyError):
        predict(garbled, RINGS["inv_8"])


def test_report_prints_every_figure_and_the_longest_library(tmp_path):
    import io
    first = made_up_library(tmp_path, name="first")
    log = io.StringIO()
    predictions = report.run([first], ["inv_8"], [0.005] * 12 + [0.025], log)
    text = log.getvalue()
    [prediction] = predictions["inv_8"]
    assert f"period {prediction.period * 1e3:.2f} ps" in text
    assert f"sigma early {prediction.sigma * 1e3:.3f} ps, late {prediction.sigma * 1e3:.3f} ps" \
        in text
    assert "wire 5 5 5 5 5 5 5 5 5 5 5 5 25 fF by stage" in text
    assert "slowest stage 12" in text
    assert "longest period" in text and "of 1 library" in text


def test_command_line_errors_are_one_line(tmp_path, capsys):
    path = str(made_up_library(tmp_path))
    assert run_cli(capsys, "ring", path, "--ring", "inv_8", "--wire", "5")[0] == 0
    for words, message in (((str(tmp_path / "none.lib"),), "no library at"),
                           ((path, "--wire", "5,5"), "not 2"),
                           ((path, "--wire", "x"), "--wire takes capacitances"),
                           ((path, "--ring", "nokit"), "invalid choice")):
        status, error = run_cli(capsys, "ring", *words)
        assert status == 1
        assert error.startswith("error:") and message in error and "Traceback" not in error
        assert len(error.strip().splitlines()) == 1


def test_predictor_imports_neither_the_characteriser_nor_the_stepped_run_layer():
    code = ("import sys, index_sigma.ring, index_sigma.ring.report; "
            "print(' '.join(name for name in sys.modules if name.startswith("
            "('index_sigma.char', 'index_sigma.spice', 'index_sigma.studies'))))")
    found = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.split()
    assert found == []
