import math

import pytest

from index_sigma.spice import goals
from index_sigma.spice.engine import Engine, SimulationError

DIVIDER = """* divider
v1 top 0 dc 1
r1 top mid 1k
r2 mid 0 3k
c1 mid 0 1p
.end
"""

STEP = DIVIDER.replace("dc 1", "pulse(0 1 1n 1p 1p 100n 200n)")


def _divider(folder):
    engine = Engine(folder)
    engine.load(DIVIDER, "divider")
    engine.run(["op"])
    return float(engine.vector("mid")[0])


def _broken_deck(folder):
    engine = Engine(folder)
    engine.load("* broken\nv1 a 0 dc 1\nr1 a b nosuchmodel\n.end\n", "broken")


def _failed_analysis(folder):
    engine = Engine(folder)
    engine.load(DIVIDER, "divider")
    engine.run(["tran 1n 10n 0 1n", "nosuchcommand 1 2"], point={"load": 1e-12})


def _missing_vector(folder):
    engine = Engine(folder)
    engine.load(DIVIDER, "divider")
    engine.run(["op"])
    engine.vector("v(nowhere)", point={"case": "missing"})


def _order(folder):
    # default, override, then default again, which must match the first run
    engine = Engine(folder)
    engine.load(STEP, "divider")
    results = []
    for capacitance, temperature in ((1e-12, 25), (10e-12, 125), (1e-12, 25)):
        engine.run([f"alter c1 = {capacitance}", f"option temp={temperature}",
                    "tran 1n 20n 0 0.1n"])
        time, mid = engine.vector("time"), engine.vector("mid")
        results.append(goals.crossing(time, mid, 0.5 * 0.75, "rise") - 1e-9)
    return results


def test_divider_matches_hand_value(isolated, tmp_path):
    status, value = isolated(_divider, tmp_path / "run")
    assert status == "ok", value
    assert math.isclose(value, 0.75, rel_tol=1e-9)


def test_deck_that_does_not_load_raises(isolated, tmp_path):
    status, message = isolated(_broken_deck, tmp_path / "run")
    assert status == "error"
    assert "SimulationError" in message and "broken" in message


def test_failed_command_raises_with_deck_and_point(isolated, tmp_path):
    status, message = isolated(_failed_analysis, tmp_path / "run")
    assert status == "error"
    assert "divider" in message and "load" in message


def test_missing_vector_raises(isolated, tmp_path):
    status, message = isolated(_missing_vector, tmp_path / "run")
    assert status == "error"
    assert "nowhere" in message


def test_alters_of_one_point_do_not_reach_the_next(isolated, tmp_path):
    status, values = isolated(_order, tmp_path / "run")
    assert status == "ok", values
    first, larger, again = values
    assert again == first
    assert larger == pytest.approx(10 * first, rel=0.02, abs=0)


def test_one_instance_and_one_folder_per_process(isolated, tmp_path):
    def two_folders(folder):
        Engine(folder / "a")
        Engine(folder / "b")

    status, message = isolated(two_folders, tmp_path)
    assert status == "error"
    assert "one run folder" in message
