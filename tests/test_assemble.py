import pytest

from index_sigma.char import assemble, flow, nldm
from index_sigma.char.logic import Arc, timing_groups


def test_state_when_names_every_input():
    assert assemble.state_when({"A": False, "B": True, "C": False}) == "!A&B&!C"


def test_leakage_is_the_mean_of_its_states_in_nw():
    mean, groups = assemble.leakage("cell", [({"A": False}, 2e-12), ({"A": True}, 4e-12)])
    assert mean == pytest.approx(0.003)
    assert [(group.when, group.value) for group in groups] == [("!A", pytest.approx(0.002)),
                                                               ("A", pytest.approx(0.004))]


@pytest.mark.parametrize("power", [-1e-12, 0.0])
def test_leakage_of_the_wrong_sign_fails(power):
    with pytest.raises(nldm.CharacterisationError, match="not positive"):
        assemble.leakage("cell", [({"A": False}, 2e-12), ({"A": True}, power)])


def test_cell_without_leakage_states_fails():
    with pytest.raises(nldm.CharacterisationError, match="no leakage state"):
        assemble.leakage("cell", [])


def test_group_without_an_edge_energy_fails():
    [group] = timing_groups([Arc("A", "Y", "negative_unate", ())])
    tables = {name: [[1e-11, 2e-11], [3e-11, 4e-11]] for name in nldm.TABLES}
    result = nldm.ArcResult("cell", group, [1e-11, 1e-10], [1e-15, 1e-14],
                            {**tables, "rise_energy": [[1e-15, 2e-15], [3e-15, 4e-15]]})
    assert assemble._table(result, "rise_energy", assemble.PJ).values[1] == \
        [pytest.approx(0.003), pytest.approx(0.004)]
    with pytest.raises(nldm.CharacterisationError, match="A_Y has no fall_energy"):
        assemble._table(result, "fall_energy", assemble.PJ)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(nldm.CharacterisationError, match="unknown corner nokit_025C_1v80"):
        flow.settings_for("nokit_025C_1v80", tmp_path)


def test_every_corner_of_the_plan_is_known():
    assert sorted(flow.CORNERS) == ["tt_025C_1v80", "tt_027C_1v80", "tt_100C_1v80",
                                    "tt_125C_1v80", "tt_n40C_1v80"]
    assert {name: corner.temp for name, corner in flow.CORNERS.items()} == {
        "tt_025C_1v80": 25.0, "tt_100C_1v80": 100.0, "tt_n40C_1v80": -40.0,
        "tt_027C_1v80": 27.0, "tt_125C_1v80": 125.0}


def test_sample_holds_the_ring_cells_at_tt_027C_and_xnor2_at_tt_025C():
    assert flow.sample_plan() == {
        "tt_027C_1v80": ["sky130_fd_sc_hd__inv_8", "index_sigma_nand3_1_tied"],
        "tt_025C_1v80": ["sky130_fd_sc_hd__xnor2_1"]}
    assert flow.sample_plan(lvf_only=True) == {"tt_027C_1v80": ["sky130_fd_sc_hd__inv_8"]}


@pytest.mark.parametrize("text, words", [
    ('[[sample]]\ncells = ["sky130_fd_sc_hd__inv_8"]\ncorners = ["nokit_025C_1v80"]\n',
     "unknown corner nokit_025C_1v80"),
    ('[[sample]]\ncells = ["nokit_inv_1"]\ncorners = ["tt_025C_1v80"]\n', "nokit_inv_1"),
    ('[[sample]]\ncells = ["sky130_fd_sc_hd__inv_8"]\n', "takes cells, corners and lvf"),
    ("# nothing\n", "lists no"),
])
def test_garbled_sample_list_fails(tmp_path, text, words):
    path = tmp_path / "sample.toml"
    path.write_text(text)
    with pytest.raises(nldm.CharacterisationError, match=words):
        flow.sample_plan(path)
