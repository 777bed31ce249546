import math
from pathlib import Path

import numpy as np
import pytest

from index_sigma.spice import goals, runs
from index_sigma.spice.deck import Deck, DeckError
from index_sigma.spice.engine import Engine, SimulationError

CASES = Path(__file__).parent / "cases"
DIVIDER = CASES / "divider_supply.cir"
TC_RESISTOR = CASES / "tc_resistor.cir"
RC_STEP = CASES / "rc_step.cir"
RC_SINE = CASES / "rc_sine.cir"

# tc_resistor.cir puts 1 V across 1k with tc1 = 2e-3 and tc2 = 1e-6 about the nominal 27 C
TC1, TC2, TNOM = 2e-3, 1e-6, 27.0


def tc_current(temp, resistance=1e3):
    delta = temp - TNOM
    return 1.0 / (resistance * (1.0 + TC1 * delta + TC2 * delta * delta))


def supply_current(result):
    return -result.array("i(vsupply)")[:, 0]


class NoEngine:
    """Stands where an engine would be, so that a bad argument must fail before any run."""

    def __getattr__(self, name):
        raise AssertionError(f"the run reached the engine ({name})")


def _engine(folder):
    return Engine(folder)


# dc sweep of a supply

def _divider(folder):
    engine = _engine(folder)
    sweep = runs.dc(DIVIDER, "vsupply", 6, 12, 1, engine=engine)
    point = runs.op(DIVIDER, engine=engine)
    return sweep.row("v-sweep"), sweep.row("v(mid)"), point.row("v(mid)")


def test_dc_sweep_of_the_supply_and_the_divider_value(isolated, tmp_path):
    status, value = isolated(_divider, tmp_path / "run")
    assert status == "ok", value
    supply, mid, operating = value
    assert list(supply) == [6, 7, 8, 9, 10, 11, 12]
    # 3k over 4k of the supply
    assert mid == pytest.approx(0.75 * supply, rel=1e-9)
    assert operating[0] == pytest.approx(9.0, rel=1e-9)


# temperature sweep and step

def _temperature_sweep(folder):
    engine = _engine(folder)
    sweep = runs.dc(TC_RESISTOR, "TEMP", -55, 125, 5, engine=engine)
    step = runs.op(TC_RESISTOR, step={"param": "TEMP", "method": "list", "values": [-40, 125]},
                   engine=engine)
    separate = []
    base = TC_RESISTOR.read_text().replace(".end", "")
    for temp in (-40, 125):
        deck = Deck.from_text(f"{base}.temp {temp}\n.end\n", f"tc_resistor at {temp} C")
        separate.append(supply_current(runs.op(deck, engine=engine))[0])
    return sweep.row("temp-sweep"), -sweep.row("i(vsupply)"), supply_current(step), separate


def test_temperature_sweep_step_and_separate_decks(isolated, tmp_path):
    status, value = isolated(_temperature_sweep, tmp_path / "run")
    assert status == "ok", value
    temps, currents, stepped, separate = value
    assert len(temps) == 37 and temps[0] == -55 and temps[-1] == 125
    assert currents == pytest.approx([tc_current(temp) for temp in temps], rel=1e-9)
    assert stepped == pytest.approx(separate, rel=1e-12)
    assert stepped == pytest.approx([tc_current(-40), tc_current(125)], rel=1e-9)


def _param_step_with_temperature(folder):
    engine = _engine(folder)
    step = {"param": "rnom", "method": "list", "values": ["1k", "2k"]}
    given = runs.op(TC_RESISTOR, step=step, temp=125, engine=engine)
    base = TC_RESISTOR.read_text().replace(".end", "")
    deck = Deck.from_text(f"{base}.temp 125\n.end\n", "tc_resistor at 125 C")
    own = runs.op(deck, step=step, engine=engine)
    nominal = runs.op(TC_RESISTOR, engine=engine)
    return supply_current(given), supply_current(own), supply_current(nominal)


def test_param_step_keeps_its_temperature_after_reset(isolated, tmp_path):
    status, value = isolated(_param_step_with_temperature, tmp_path / "run")
    assert status == "ok", value
    given, own, nominal = value
    expected = [tc_current(125, 1e3), tc_current(125, 2e3)]
    assert given == pytest.approx(expected, rel=1e-9)
    assert own == pytest.approx(expected, rel=1e-9)
    # the run after them is back at 27 C and 1k
    assert nominal == pytest.approx([1e-3], rel=1e-9)


def _params_then_deck(folder):
    engine = _engine(folder)
    first = runs.op(TC_RESISTOR, engine=engine)
    larger = runs.op(TC_RESISTOR, params=[("rnom", "10M")], engine=engine)
    again = runs.op(TC_RESISTOR, engine=engine)
    return supply_current(first)[0], supply_current(larger)[0], supply_current(again)[0]


def test_params_hold_for_their_run_only(isolated, tmp_path):
    status, value = isolated(_params_then_deck, tmp_path / "run")
    assert status == "ok", value
    first, larger, again = value
    assert first == pytest.approx(1e-3, rel=1e-9)
    assert larger == pytest.approx(100e-9, rel=1e-9, abs=0)
    assert again == first


# transient with a changed stimulus

def _rc_delays(folder):
    engine = _engine(folder)
    stimulus = {"vin": ["PULSE", 0, 1.8, "2n", "1p", "1p", "100n", "200n"]}
    step = {"param": "cval", "method": "lin", "start": "1p", "stop": "3p", "num": 3}
    result = runs.tran(RC_STEP, "1p", "20n", tmax="5p", step=step, stimuli=stimulus,
                       engine=engine)
    delays = runs.measure(result, goals.crossing_delay,
                          {"t": "time", "first": "v(in)", "second": "v(out)"},
                          first_level=0.9, first_edge="rise", second_level=0.9,
                          second_edge="rise")
    starts = runs.measure(result, goals.crossing, {"t": "time", "v": "v(in)"}, level=0.9,
                          edge="rise")
    plain = runs.tran(RC_STEP, "1p", "20n", tmax="5p", engine=engine)
    return (list(result.values), list(delays), list(starts),
            goals.crossing(plain.row("time"), plain.row("v(in)"), 0.5, "rise"),
            goals.maximum(plain.row("time"), plain.row("v(in)")))


def test_rc_step_delay_against_rc_ln2_and_the_deck_waveform_after(isolated, tmp_path):
    status, value = isolated(_rc_delays, tmp_path / "run")
    assert status == "ok", value
    capacitances, delays, starts, plain_start, plain_peak = value
    assert capacitances == pytest.approx([1e-12, 2e-12, 3e-12], rel=1e-12, abs=0)
    # the 50% delay of a 1 ps ramp into 1k and C is RC ln 2, and the ramp shifts it by well
    # under 0.1%.
    assert delays == pytest.approx([1e3 * c * math.log(2) for c in capacitances], rel=1e-3, abs=0)
    # the stimulus starts at 2 ns, and the next run is back at the 1 ns pulse of 1 V in the deck
    assert starts == pytest.approx([2e-9 + 0.5e-12] * 3, rel=1e-6, abs=0)
    assert plain_start == pytest.approx(1e-9 + 0.5e-12, rel=1e-6, abs=0)
    assert plain_peak == pytest.approx(1.0, rel=1e-9)


# fundamental of a stepped sine

FREQUENCY = 100e3
# rc_sine.cir holds 1k and 1n
OMEGA_RC = 2 * math.pi * FREQUENCY * 1e3 * 1e-9


def _fundamentals(folder):
    engine = _engine(folder)
    result = runs.tran(RC_SINE, "10n", "100u", tmax="10n",
                       stimuli={"vin": ["SIN", 0, "{vp}", "100k"]}, params=[("vp", 1)],
                       step={"param": "vp", "method": "list", "values": [0.5, 1]},
                       save=["vac = v(out)"], fourier="100k", engine=engine)
    own = runs.measure(result, goals.fundamental, {"t": "time", "v": "vac"}, frequency=FREQUENCY)
    tables = [row["vac"].harmonics[1, 2:4] for row in result.fourier]
    largest = [int(np.argmax(row["vac"].magnitudes)) for row in result.fourier]
    return own.tolist(), [list(table) for table in tables], largest


def test_fundamental_of_a_stepped_sine_against_hand_and_ngspice(isolated, tmp_path):
    status, value = isolated(_fundamentals, tmp_path / "run")
    assert status == "ok", value
    own, tables, largest = value
    gain = 1 / math.sqrt(1 + OMEGA_RC ** 2)
    phase = -math.degrees(math.atan(OMEGA_RC))
    for amplitude, (magnitude, angle), (table_magnitude, table_angle) in zip((0.5, 1), own, tables):
        assert magnitude == pytest.approx(amplitude * gain, rel=1e-4)
        assert angle == pytest.approx(phase, abs=0.05)
        assert table_magnitude == pytest.approx(amplitude * gain, rel=1e-4)
        assert table_angle == pytest.approx(phase, abs=0.05)
    assert largest == [1, 1]


# ac analysis

def _ac(folder):
    engine = _engine(folder)
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    result = runs.ac(RC_SINE, "lin", 1, corner, corner, engine=engine)
    return result.row("frequency")[0], complex(result.row("v(out)")[0])


def test_ac_at_the_corner_frequency(isolated, tmp_path):
    status, value = isolated(_ac, tmp_path / "run")
    assert status == "ok", value
    frequency, gain = value
    assert frequency == pytest.approx(159154.94, rel=1e-7)
    assert abs(gain) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(gain)) == pytest.approx(-45.0, abs=1e-6)


# the pool

def test_spread_over_the_pool_equals_a_run_in_one_process(isolated, tmp_path):
    step = {"param": "TEMP", "method": "lin", "start": -40, "stop": 125, "num": 4}
    spread = runs.spread("op", TC_RESISTOR, step=step, run_root=tmp_path / "pool")

    def serial(folder):
        return supply_current(runs.op(TC_RESISTOR, step=step, engine=_engine(folder))).tolist()

    status, value = isolated(serial, tmp_path / "run")
    assert status == "ok", value
    assert spread.values == pytest.approx((-40, 15, 70, 125))
    assert supply_current(spread).tolist() == value


# arguments that must fail before a run

@pytest.mark.parametrize("keywords, error, message", [
    ({"params": [("nosuch", 1)]}, DeckError, "no .param nosuch"),
    ({"params": {"rval": 1}}, runs.RunError, "ordered list"),
    ({"params": [("rval",)]}, runs.RunError, r"\(name, value\)"),
    ({"params": [("rval", "1MEG")]}, runs.RunError, "unknown suffix"),
    ({"step": {"param": "nosuch", "method": "list", "values": [1]}}, DeckError, "no .param"),
    ({"step": {"param": "TEMP", "method": "list", "values": [1]}, "temp": 25}, runs.RunError,
     "give one of them"),
    ({"stimuli": {"vnone": ["PULSE", 0, 1]}}, DeckError, "no independent source vnone"),
    ({"stimuli": {"vin": ["SQUARE", 0, 1]}}, runs.RunError, "kind 'SQUARE'"),
    ({"stimuli": {"vin": ["PULSE", 0]}}, runs.RunError, "2 to 7 arguments"),
    ({"stimuli": {"vin": ["PWL", 0, 0, 1e-9]}}, runs.RunError, "even number"),
    ({"stimuli": {"vin": ["SIN", 0, "{nosuch}"]}}, DeckError, "no .param nosuch"),
    ({"stimuli": {"vin": "SIN 0 1"}}, runs.RunError, r"\[kind, arguments"),
    ({"fourier": "100k"}, runs.RunError, "save lists none"),
    ({"fourier": {"freq": "100k", "nfreqs": 1}, "save": ["v(out)"]}, runs.RunError, "nfreqs"),
    ({"fourier": 0, "save": ["v(out)"]}, runs.RunError, "positive"),
    ({"save": ["2x = v(out)"]}, runs.RunError, "name = expression"),
    ({"save": "v(out)"}, runs.RunError, "list of vector names"),
])
def test_bad_run_arguments_fail(keywords, error, message):
    with pytest.raises(error, match=message):
        runs.tran(RC_STEP, "1p", "1n", engine=NoEngine(), **keywords)


@pytest.mark.parametrize("call, message", [
    (lambda: runs.dc(RC_STEP, "rseries", 0, 1, 0.1, engine=NoEngine()), "no independent source"),
    (lambda: runs.dc(RC_STEP, "vin", 0, 1, 0, engine=NoEngine()), "in steps of 0"),
    (lambda: runs.dc(RC_STEP, "vin", 0, 1, -0.1, engine=NoEngine()), "in steps of -0.1"),
    (lambda: runs.dc(RC_STEP, "TEMP", 0, 1, 1, temp=25, engine=NoEngine()), "give one of them"),
    (lambda: runs.ac(RC_STEP, "log", 10, 1, 10, engine=NoEngine()), "mode"),
    (lambda: runs.ac(RC_STEP, "dec", 0, 1, 10, engine=NoEngine()), "whole number"),
    (lambda: runs.ac(RC_STEP, "dec", 10, 0, 10, engine=NoEngine()), "positive start"),
    (lambda: runs.ac(RC_STEP, "dec", 10, 10, 1, engine=NoEngine()), "positive start"),
    (lambda: runs.tran(RC_STEP, 0, "1n", engine=NoEngine()), "tstep > 0"),
    (lambda: runs.tran(RC_STEP, "1p", "1n", tstart="2n", engine=NoEngine()), "tstart < tstop"),
    (lambda: runs.tran(RC_STEP, "1p", "1n", tmax=0, engine=NoEngine()), "tmax"),
    (lambda: runs.spread("noise", RC_STEP, step=None, run_root="."), "analysis must be"),
    (lambda: runs.spread("op", RC_STEP, step=None, run_root="."), "needs a step"),
])
def test_bad_analysis_arguments_fail(call, message):
    with pytest.raises((runs.RunError, DeckError), match=message):
        call()


def test_missing_deck_fails():
    with pytest.raises(DeckError, match="can't be read"):
        runs.op(CASES / "none.cir", engine=NoEngine())


# stored results

def result(rows):
    return runs.Result("tran", "deck", "cval", tuple(range(len(rows))),
                       {"time": [row[0] for row in rows], "out": [row[1] for row in rows],
                        "v1#branch": [row[1] for row in rows]})


def test_result_names_follow_ngspice():
    stored = result([(np.array([0.0, 1.0]), np.array([2.0, 3.0]))])
    assert stored.row("v(out)").tolist() == [2.0, 3.0]
    assert stored.row("V(OUT)").tolist() == [2.0, 3.0]
    assert stored.row("i(v1)").tolist() == [2.0, 3.0]
    with pytest.raises(runs.RunError, match="no vector v\\(nowhere\\)"):
        stored.row("v(nowhere)")


def test_rows_of_unequal_length_are_no_array():
    stored = result([(np.array([0.0, 1.0]), np.array([2.0, 3.0])),
                     (np.array([0.0, 0.5, 1.0]), np.array([2.0, 2.5, 3.0]))])
    with pytest.raises(runs.RunError, match="differ in length"):
        stored.array("out")
    assert stored.row("out", 1).tolist() == [2.0, 2.5, 3.0]


def test_variables_must_be_identifiers():
    stored = result([(np.array([0.0, 1.0]), np.array([2.0, 3.0]))])
    assert set(stored.named({"V_out": "v(out)", "t": "time"})) == {"V_out", "t"}
    for bad in ("v(out)", "class", "2v"):
        with pytest.raises(runs.RunError, match="not a Python identifier"):
            stored.named({bad: "v(out)"})


def test_measure_names_the_step_of_a_failing_goal():
    stored = result([(np.array([0.0, 1.0]), np.array([2.0, 3.0])),
                     (np.array([0.0, 1.0]), np.array([3.0, 2.0]))])
    assert runs.measure(stored, goals.maximum, {"t": "time", "v": "out"}).tolist() == [3.0, 3.0]
    assert runs.measure(stored, goals.minimum, {"t": "time", "v": "out"}).tolist() == [2.0, 2.0]
    with pytest.raises(goals.GoalError, match="at cval = 1"):
        runs.measure(stored, goals.crossing, {"t": "time", "v": "out"}, level=2.5, edge="rise")


def test_join_refuses_results_of_another_run():
    first = result([(np.array([0.0, 1.0]), np.array([2.0, 3.0]))])
    other = runs.Result("op", "deck", "cval", (1,), first.vectors)
    with pytest.raises(runs.RunError, match="can't join"):
        runs.Result.join([first, other])
    fewer = runs.Result("tran", "deck", "cval", (1,), {"time": first.vectors["time"]})
    with pytest.raises(runs.RunError, match="different vectors"):
        runs.Result.join([first, fewer])
    with pytest.raises(runs.RunError, match="no results"):
        runs.Result.join([])


# ngspice's fourier table

TABLE = """Fourier analysis for vac:
  No. Harmonics: 3, THD: 0.5 %, Gridsize: 200, Interpolation Degree: 1
Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
-------- ---------   ---------   -----       ---------   -----------
 0       0           0.001       0           0           0
 1       100000      0.8         -32.1       1           0
 2       200000      0.004       10          0.005       42.1
""".splitlines()


def test_fourier_table_is_read():
    [table] = runs.parse_fourier(TABLE, ["vac"]).values()
    assert table.frequency == 100000 and table.thd_pct == 0.5
    assert table.magnitudes.tolist() == [0.001, 0.8, 0.004]


@pytest.mark.parametrize("lines, message", [
    (TABLE[:-1], "cut short"),
    (TABLE[:-1] + [" 2       200000      0.004       x  0.005       42.1"], "not numbers"),
    (TABLE[:-1] + [" 2       200000      0.004       10  0.005"], "not 6"),
    (["garbage"] + TABLE, "can't read fourier output"),
    (TABLE[:1], "no harmonics line"),
])
def test_garbled_fourier_output_fails(lines, message):
    with pytest.raises(SimulationError, match=message):
        runs.parse_fourier(lines, ["vac"])


def test_fourier_table_of_another_vector_fails():
    with pytest.raises(SimulationError, match="no fourier table for vout"):
        runs.parse_fourier(TABLE, ["vout"])
