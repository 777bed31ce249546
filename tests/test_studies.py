import pytest

from index_sigma.char import assemble
from index_sigma.studies import max_capacitance, power, stepped_resistor


# maximum capacitance

@pytest.mark.parametrize("worst, passes", [(1.5, True), (1.485, True), (1.515, True),
                                           (1.4849, False), (1.5151, False), (0.75, False)])
def test_max_capacitance_bound(worst, passes):
    assert max_capacitance.judge("cell", "Y", 0.1, worst, 1.5)["pass"] is passes


def test_pin_without_max_capacitance_fails():
    with pytest.raises(max_capacitance.StudyError, match="no max_capacitance"):
        max_capacitance.judge("cell", "Y", None, 1.5, 1.5)


def test_missing_library_fails(tmp_path):
    with pytest.raises(max_capacitance.StudyError, match="no library"):
        max_capacitance.run(tmp_path / "none.lib", "tt_025C_1v80", tmp_path)


# flow checks

def test_miss_without_a_pending_row_is_reported():
    misses = [("arc:cell_a/tt_025C_1v80/A_Y", "between-point error 1.20"),
              ("arc:cell_b/tt_025C_1v80/B_Y", "between-point error 1.50")]
    pending = "# open items\narc:cell_b/tt_025C_1v80/B_Y   1.50 of the bound\n"
    assert assemble.unlisted(misses, pending) == [misses[0]]
    assert assemble.unlisted(misses, "") == misses


def test_sections_agree_to_one_part_in_a_million():
    from index_sigma.char import flow
    whole = {"cell_rise": 1.0e-11, "cell_fall": 2.0e-11, "rise_transition": 3.0e-11,
             "fall_transition": 4.0e-11}
    flow.sections_agree(whole, {**whole, "cell_fall": 2.0e-11 * (1 + 0.9e-6)})
    with pytest.raises(Exception, match="cell_fall"):
        flow.sections_agree(whole, {**whole, "cell_fall": 2.0e-11 * (1 + 1.1e-6)})
    with pytest.raises(Exception, match="rise_transition"):
        flow.sections_agree(whole, {**whole, "rise_transition": 3.0e-11 * (1 - 1.1e-6)})
    with pytest.raises(Exception, match="no fall_transition"):
        flow.sections_agree(whole, {name: value for name, value in whole.items()
                                    if name != "fall_transition"})


# stepped resistor

@pytest.mark.parametrize("ratio, passes", [(1.0, True), (1.0099, True), (0.9901, True),
                                           (1.0101, False), (0.9899, False), (1e9, False)])
def test_stepped_resistor_bound(ratio, passes):
    assert stepped_resistor.judge("10M", 100e-9 * ratio, 100e-9)["pass"] is passes


@pytest.mark.parametrize("measured", [None, float("nan"), float("inf"), "1e-7"])
def test_stepped_resistor_without_a_current_fails(measured):
    with pytest.raises(stepped_resistor.StudyError, match="no measured current"):
        stepped_resistor.judge("10M", measured, 100e-9)


def test_stepped_resistor_hand_values_are_one_volt_over_the_resistor():
    assert dict(stepped_resistor.CASES) == {"1k": 1 / 1e3, "10M": 1 / 10e6}


def test_stepped_resistor_without_its_deck_fails(tmp_path):
    with pytest.raises(stepped_resistor.StudyError, match="no deck"):
        stepped_resistor.run(tmp_path, tmp_path / "none.sp")


def test_stepped_resistor_passes_on_its_deck(tmp_path, capsys):
    rows = stepped_resistor.run(tmp_path)
    assert [row["rload"] for row in rows] == ["1k", "10M"]
    assert all(row["pass"] for row in rows)
    assert rows[1]["current"] == pytest.approx(100e-9, rel=1e-9, abs=0)
    assert "misses" not in capsys.readouterr().out


# internal power

@pytest.mark.parametrize("written, passes", [(10.0, True), (11.999, True), (8.001, True),
                                             (12.001, False), (7.999, False)])
def test_power_bound(written, passes):
    assert power.judge("cell", "rise_power", written * 1e-15, 10e-15)["pass"] is passes


def test_power_bound_on_a_negative_energy():
    assert power.judge("cell", "fall_power", -1.19e-15, -1.0e-15)["pass"] is True
    assert power.judge("cell", "fall_power", -1.21e-15, -1.0e-15)["pass"] is False


@pytest.mark.parametrize("rise, fall", [(36.7e-15, -17.4e-15), (5.3e-15, -0.85e-15)])
def test_power_fails_on_swapped_edges_and_a_factor_of_two(rise, fall):
    assert not power.judge("cell", "rise_power", fall, rise)["pass"]
    assert not power.judge("cell", "fall_power", rise, fall)["pass"]
    assert not power.judge("cell", "rise_power", 2 * rise, rise)["pass"]
    assert not power.judge("cell", "fall_power", fall / 2, fall)["pass"]


@pytest.mark.parametrize("written, simulated, words", [
    (None, 1e-15, "no written value"), (1e-15, float("nan"), "no simulated value"),
    (1e-15, 0.0, "exactly zero")])
def test_power_without_a_value_fails(written, simulated, words):
    with pytest.raises(power.StudyError, match=words):
        power.judge("cell", "rise_power", written, simulated)


def test_power_without_its_library_fails(tmp_path):
    with pytest.raises(power.StudyError, match="no library"):
        power.run(tmp_path, tmp_path)


# shared stimulus

def test_ramp_pulse_rises_rests_falls_and_rests_again():
    from index_sigma.studies import ramp_pulse
    waveform, fall_at, stop = ramp_pulse(1.8, 1e-9, (2e-10, 1e-10), 3e-9)
    assert fall_at == pytest.approx(4.2e-9, rel=1e-12, abs=0)
    assert stop == pytest.approx(7.3e-9, rel=1e-12, abs=0)
    assert waveform == ["PWL", 0, 0, 1e-9, 0, 1e-9 + 2e-10, 1.8, fall_at, 1.8,
                        fall_at + 1e-10, 0]
