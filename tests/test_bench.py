import math

import numpy as np
import pytest

from index_sigma.char import bench as bench_module
from index_sigma.char import kit, models
from index_sigma.char.bench import Bench, CellSpec, Corner, Thresholds
from index_sigma.spice.cache import Cache
from index_sigma.spice.engine import Engine

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
INVERTER = ("sky130_fd_sc_hd__inv_8", ["A"], {"Y": "!A"})


def _section(folder):
    text, _ = kit.subcircuit(INVERTER[0])
    return models.write_cut_down("tt", kit.devices_of(text), folder / "models")


def _plain_capacitor(folder):
    cell = CellSpec.from_kit(*INVERTER)
    bench = Bench(Engine(folder / "run"), cell, CORNER, _section(folder), Thresholds(),
                  Cache(None), dut="cpin a 0 5f\nrout y 0 1k")
    return bench.capacitance("A", (), 100e-12, 1e-15)


def _both_sections(folder):
    cell = CellSpec.from_kit(*INVERTER)
    engine = Engine(folder / "run")
    arc = cell.arcs[0]
    values = []
    for section in (kit.combined_library(), _section(folder)):
        bench = Bench(engine, cell, CORNER, section, Thresholds(), Cache(None))
        values.append(bench.arc_point(arc, 34.99e-12, 10e-15))
    return values


def _inverter_truth(folder):
    cell = CellSpec.from_kit(*INVERTER)
    bench = Bench(Engine(folder / "run"), cell, CORNER, _section(folder), Thresholds(),
                  Cache(None))
    return bench.dc_levels({"A": False})["Y"], bench.dc_levels({"A": True})["Y"]


def test_capacitance_bench_measures_a_plain_capacitor(isolated, tmp_path):
    status, value = isolated(_plain_capacitor, tmp_path)
    assert status == "ok", value
    assert value["rise_capacitance"] == pytest.approx(5e-15, rel=0.01, abs=0)
    assert value["fall_capacitance"] == pytest.approx(5e-15, rel=0.01, abs=0)


def test_cut_down_section_gives_the_whole_library_delay(isolated, tmp_path):
    status, values = isolated(_both_sections, tmp_path)
    assert status == "ok", values
    whole, cut = values
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert math.isclose(cut[name], whole[name], rel_tol=1e-6), name


def test_inverter_levels(isolated, tmp_path):
    status, levels = isolated(_inverter_truth, tmp_path)
    assert status == "ok", levels
    high, low = levels
    assert high > 0.99 * 1.8 and low < 0.01 * 1.8


# kit and section errors

def test_cell_whose_ports_differ_from_the_list_fails():
    with pytest.raises(kit.KitError, match="ports"):
        CellSpec.from_kit("sky130_fd_sc_hd__inv_8", ["A", "B"], {"Y": "!A"})


def test_cell_not_in_the_kit_fails():
    with pytest.raises(kit.KitError, match="nokit_inv_1"):
        CellSpec.from_kit("nokit_inv_1", ["A"], {"Y": "!A"})


def test_section_without_a_device_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no subcircuit"):
        models.cut_down("tt", ["sky130_fd_pr__nfet_nosuchdevice"])


def test_unknown_section_fails():
    with pytest.raises(kit.KitError, match="section"):
        models.cut_down("nokit", ["sky130_fd_pr__nfet_01v8"])


# full swing of an edge

def test_full_swing_follows_the_slew_thresholds_and_derate():
    assert Thresholds().full_swing(60e-12, "rise") == pytest.approx(100e-12, rel=1e-9, abs=0)
    narrow = Thresholds(slew_lower_rise=30, slew_upper_rise=70, slew_derate=0.5)
    assert narrow.full_swing(60e-12, "rise") == pytest.approx(75e-12, rel=1e-9, abs=0)
    assert narrow.full_swing(60e-12, "fall") == pytest.approx(50e-12, rel=1e-9, abs=0)


def test_full_swing_of_each_edge_uses_that_edge_s_thresholds():
    thresholds = Thresholds(slew_lower_fall=10, slew_upper_fall=90)
    assert thresholds.full_swing(60e-12, "rise") == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert thresholds.full_swing(60e-12, "fall") == pytest.approx(75e-12, rel=1e-9, abs=0)
    swapped = Thresholds(slew_lower_rise=10, slew_upper_rise=90)
    assert swapped.full_swing(60e-12, "rise") == pytest.approx(75e-12, rel=1e-9, abs=0)
    assert swapped.full_swing(60e-12, "fall") == pytest.approx(100e-12, rel=1e-9, abs=0)


def test_delay_thresholds_follow_each_edge_in_either_order():
    thresholds = Thresholds(input_rise=40, input_fall=60, output_rise=45, output_fall=55)
    assert thresholds.delay("rise", "fall") == (40, 55)
    assert thresholds.delay("fall", "rise") == (60, 45)
    with pytest.raises(ValueError, match="rise' or 'fall"):
        thresholds.delay("rise", "up")


def test_full_swing_of_an_unknown_edge_fails():
    with pytest.raises(ValueError, match="rise' or 'fall"):
        Thresholds().full_swing(60e-12, "up")


# thresholds on an ideal inverter

class FakeEngine:
    """An ideal inverter in place of ngspice, whose output edge is a straight ramp of a fixed
    full-swing time centred a fixed delay after the input's 50% crossing."""

    version = "fake"

    def __init__(self, rise_swing, fall_swing, delay, vdd=1.8):
        self.rise_swing, self.fall_swing, self.delay, self.vdd = rise_swing, fall_swing, delay, vdd
        self.deck = None
        self.runs = []
        self.vectors = {}

    def load(self, text, name):
        self.deck = name

    def run(self, commands, point=None):
        self.runs.append(list(commands))
        if commands[-1] == "op":
            self.vectors = {"vvpwr#branch": np.array([-1e-12]),
                            "vvpb#branch": np.array([-1e-12]),
                            "vvgnd#branch": np.array([0.0]), "vvnb#branch": np.array([0.0]),
                            "va#branch": np.array([0.0])}
            return
        [pulse] = [command for command in commands if command.startswith("alter @va[pulse]")]
        low, high, start, ramp, _, _, _ = (float(word) for word in
                                           pulse.split("= [ ")[1].rstrip(" ]").split())
        stop = float(commands[-1].split()[2])
        time = np.linspace(0.0, stop, 200001)
        vin = np.interp(time, [0.0, start, start + ramp, stop], [low, low, high, high])
        swing = self.fall_swing if high > low else self.rise_swing
        centre = start + ramp / 2 + self.delay
        before, after = (self.vdd, 0.0) if high > low else (0.0, self.vdd)
        vout = np.interp(time, [0.0, centre - swing / 2, centre + swing / 2, stop],
                         [before, before, after, after])
        zero = np.zeros_like(time)
        self.vectors = {"time": time, "a": vin, "y": vout, "vvpwr#branch": zero,
                        "vvpb#branch": zero}

    def vector(self, name, point=None):
        return self.vectors[name]


def test_arc_bench_uses_each_edge_s_own_thresholds(tmp_path):
    models = tmp_path / "models.spice"
    models.write_text("* no devices\n")
    cell = CellSpec("fake_inverter", ["A"], {"Y": "!A"},
                    ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    thresholds = Thresholds(slew_lower_fall=10, slew_upper_fall=90)
    engine = FakeEngine(rise_swing=120e-12, fall_swing=60e-12, delay=30e-12)
    bench = Bench(engine, cell, CORNER, models, thresholds, Cache(None), dut="")
    values = bench.measure_arc(cell.arcs[0], 60e-12, 1e-15, {"case": "unequal thresholds"})

    # 60 ps over 60% of the swing is a 100 ps rise, and over 80% a 75 ps fall, each edge in a
    # transient of its own from the rail before it
    transients = [run for run in engine.runs if run[-1].startswith("tran ")]
    ramps = {}
    for run in transients[-2:]:
        [pulse] = [command for command in run if command.startswith("alter @va[pulse]")]
        low, high, _, ramp = (float(word) for word in pulse.split("= [ ")[1].split()[:4])
        ramps["rise" if high > low else "fall"] = ramp
    assert ramps["rise"] == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert ramps["fall"] == pytest.approx(75e-12, rel=1e-9, abs=0)

    # output edges, and steps from the shorter full swing
    assert values["fall_transition"] == pytest.approx(0.8 * 60e-12, rel=1e-3, abs=0)
    assert values["rise_transition"] == pytest.approx(0.6 * 120e-12, rel=1e-3, abs=0)
    assert values["cell_fall"] == pytest.approx(30e-12, rel=1e-3, abs=0)
    assert values["cell_rise"] == pytest.approx(30e-12, rel=1e-3, abs=0)
    assert values["steps"] == pytest.approx(60e-12 / bench_module.STEPS_PER_EDGE, rel=1e-3, abs=0)
    assert transients[-1][-1].endswith(" " + bench_module.spice(values["steps"]))


# step size

def _step_study(folder):
    from index_sigma.char import bench as bench_module
    cell = CellSpec.from_kit(*INVERTER)
    engine = Engine(folder / "run")
    section = _section(folder)
    results = []
    for steps in (bench_module.STEPS_PER_EDGE, 10 * bench_module.STEPS_PER_EDGE):
        bench_module.STEPS_PER_EDGE = steps
        bench = Bench(engine, cell, CORNER, section, Thresholds(), Cache(None))
        results.append([bench.arc_point(cell.arcs[0], slew, load)
                        for slew, load in ((10e-12, 1e-12), (1.5e-9, 0.5e-15), (100e-12, 30e-15))])
    return results


def test_step_size_keeps_figures_within_a_fifth_of_a_percent(isolated, tmp_path):
    status, results = isolated(_step_study, tmp_path)
    assert status == "ok", results
    for normal, fine in zip(*results):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert abs(normal[name] - fine[name]) <= 0.002 * abs(fine[name]), name


# goal failures

def _no_crossing(folder):
    from index_sigma.spice import goals

    def never(*args, **keywords):
        raise goals.GoalError("no fall crossing of level 0.9")

    goals.delay = never
    cell = CellSpec.from_kit(*INVERTER)
    bench = Bench(Engine(folder / "run"), cell, CORNER, _section(folder), Thresholds(),
                  Cache(None))
    bench.arc_point(cell.arcs[0], 35e-12, 5e-15)


def test_goal_without_a_crossing_raises_with_deck_and_point(isolated, tmp_path):
    status, message = isolated(_no_crossing, tmp_path)
    assert status == "error"
    assert "SimulationError" in message and "no fall crossing" in message
    assert "sky130_fd_sc_hd__inv_8 at tt_025C_1v80" in message and "'slew': 3.5e-11" in message


# energy and leakage

SWITCHES = """s_up vpwr y 0 a pull_up
s_down y vgnd a 0 pull_down
.model pull_up sw vt=-0.9 vh=0 ron=100 roff=1e12
.model pull_down sw vt=0.9 vh=0 ron=100 roff=1e12"""


def _switched_capacitor(folder):
    # with two switches as an ideal inverter, the supply gives the load exactly CV2 on the
    # rising edge and nothing on the falling one, which leaves no internal energy on either.
    cell = CellSpec.from_kit(*INVERTER)
    bench = Bench(Engine(folder / "run"), cell, CORNER, _section(folder), Thresholds(),
                  Cache(None), dut=SWITCHES)
    load = 20e-15
    return load, [bench.arc_point(cell.arcs[0], slew, load) for slew in (20e-12, 500e-12)]


def test_load_cv2_is_taken_off_the_rising_edge_only(isolated, tmp_path):
    status, value = isolated(_switched_capacitor, tmp_path)
    assert status == "ok", value
    load, points = value
    for point in points:
        # within 1 fJ, where the load CV2 is 64.8 fJ
        assert abs(point["rise_energy"]) < 1e-15, point
        assert abs(point["fall_energy"]) < 1e-15, point
    assert load * 1.8 * 1.8 == pytest.approx(64.8e-15, rel=1e-9, abs=0)


NAND3 = ("sky130_fd_sc_hd__nand3_1", ["A", "B", "C"], {"Y": "!(A&B&C)"})


def _nand3_leakage(folder):
    cell = CellSpec.from_kit(*NAND3)
    text, _ = kit.subcircuit(NAND3[0])
    section = models.write_cut_down("tt", kit.devices_of(text), folder / "models")
    engine = Engine(folder / "run")
    bench = Bench(engine, cell, CORNER, section, Thresholds(), Cache(None))
    state = {"A": False, "B": False, "C": False}
    leakage = bench.leakage(state)["leakage_power"]

    # by hand, supply voltage times supply current at the operating point of the same deck
    engine.run([f"alter @v{pin.lower()}[pulse] = [ 0 0 0 1e-12 1e-12 1 2 ]" for pin in state] +
               ["option temp=25", "option gmin=1e-15", "op"])
    current = -(engine.vector("vvpwr#branch")[0] + engine.vector("vvpb#branch")[0])
    return leakage, 1.8 * current


def test_leakage_is_supply_voltage_times_supply_current(isolated, tmp_path):
    status, value = isolated(_nand3_leakage, tmp_path)
    assert status == "ok", value
    leakage, by_hand = value
    assert by_hand > 0
    assert leakage == pytest.approx(by_hand, rel=0.01, abs=0)


# nominal edge from the DC state

A221OI = ("sky130_fd_sc_hd__a221oi_1", ["A1", "A2", "B1", "B2", "C1"],
          {"Y": "!((A1&A2) | (B1&B2) | C1)"})


def _a221oi_edge(folder):
    cell = CellSpec.from_kit(*A221OI)
    text, _ = kit.subcircuit(A221OI[0])
    section = models.write_cut_down("tt", kit.devices_of(text), folder / "models")
    bench = Bench(Engine(folder / "run"), cell, Corner("tt_n40C_1v80", "tt", 1.8, -40.0),
                  section, Thresholds(), Cache(None))
    side = (("A1", True), ("B1", False), ("B2", True), ("C1", False))
    [arc] = [arc for arc in cell.arcs if arc.input == "A2" and tuple(arc.side) == side]
    return bench.arc_point(arc, 1.232e-9, 1.001e-15)


def test_a221oi_1_edge_starts_from_the_dc_state(isolated, tmp_path):
    # A2 falls with A1 and B2 high and B1 and C1 low, so Y rises; a probe gave 578.4 ps and
    # 167.5 ps for one falling edge of A2 from the DC state, and 562.8 ps and 175.9 ps for the
    # second edge of the former two-edge bench
    status, values = isolated(_a221oi_edge, tmp_path)
    assert status == "ok", values
    assert values["cell_rise"] == pytest.approx(578.4e-12, rel=0.01, abs=0)
    assert values["rise_transition"] == pytest.approx(167.5e-12, rel=0.01, abs=0)
