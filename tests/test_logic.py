import pytest

from index_sigma.char import logic


def test_nand3_arcs_hold_the_other_inputs_high():
    arcs = logic.arcs(["A", "B", "C"], {"Y": "!(A&B&C)"})
    assert [(arc.input, arc.sense, arc.side) for arc in arcs] == [
        ("A", "negative_unate", (("B", True), ("C", True))),
        ("B", "negative_unate", (("A", True), ("C", True))),
        ("C", "negative_unate", (("A", True), ("B", True))),
    ]
    assert arcs[0].when == "B&C"
    assert arcs[0].sdf_cond == "B == 1'b1 && C == 1'b1"


def test_xnor_gives_both_senses_with_their_states():
    arcs = logic.arcs(["A", "B"], {"Y": "!(A^B)"})
    senses = {(arc.input, arc.when): arc.sense for arc in arcs}
    assert senses == {("A", "!B"): "negative_unate", ("A", "B"): "positive_unate",
                      ("B", "!A"): "negative_unate", ("B", "A"): "positive_unate"}


def test_inverter_has_one_arc_without_side_inputs():
    [arc] = logic.arcs(["A"], {"Y": "!A"})
    assert arc.sense == "negative_unate" and arc.when is None and arc.label == "A_Y"


def test_precedence_and_postfix_not():
    tree = logic.parse("A | B & C'")
    assert logic.evaluate(tree, {"A": 0, "B": 1, "C": 0}) is True
    assert logic.evaluate(tree, {"A": 0, "B": 1, "C": 1}) is False
    assert logic.evaluate(logic.parse("A B"), {"A": 1, "B": 1}) is True


def test_input_that_never_matters_has_no_arc():
    arcs = logic.arcs(["A", "B"], {"Y": "A"})
    assert {arc.input for arc in arcs} == {"A"}


@pytest.mark.parametrize("text", ["", "A &", "(A", "A $ B", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.LogicError):
        logic.arcs(["A", "B"], {"Y": text})


def test_function_naming_an_unknown_pin_fails():
    with pytest.raises(logic.LogicError, match="not inputs"):
        logic.arcs(["A"], {"Y": "!(A&D)"})


A221OI = (["A1", "A2", "B1", "B2", "C1"], {"Y": "!((A1&A2) | (B1&B2) | C1)"})


def _sdf_state(sdf_cond):
    state = {}
    for term in sdf_cond.split(" && "):
        name, level = term.split(" == ")
        state[name] = {"1'b1": True, "1'b0": False}[level]
    return state


def test_a221oi_c1_has_nine_states_and_a_group_over_all_of_them():
    groups = [group for group in logic.timing_groups(logic.arcs(*A221OI)) if group.input == "C1"]
    conditional = [group for group in groups if group.conditional]
    [unconditional] = [group for group in groups if not group.conditional]
    assert len(conditional) == 9
    assert unconditional.when is None and unconditional.sdf_cond is None
    assert unconditional.sense == "negative_unate" and len(unconditional.arcs) == 9
    assert unconditional.label == "C1_Y"


def test_when_and_sdf_cond_name_the_side_state_that_sensitises_the_input():
    inputs, outputs = A221OI
    tree = logic.parse(outputs["Y"])
    for group in logic.timing_groups(logic.arcs(*A221OI)):
        if not group.conditional:
            continue
        [arc] = group.arcs
        side = dict(arc.side)
        when = logic.parse(group.when)
        # the when is true in the group's own state and false with any one side input flipped
        assert logic.evaluate(when, side)
        for name in side:
            assert not logic.evaluate(when, {**side, name: not side[name]})
        assert _sdf_state(group.sdf_cond) == side
        low = logic.evaluate(tree, {**side, group.input: False})
        high = logic.evaluate(tree, {**side, group.input: True})
        assert low != high
        assert group.sense == ("positive_unate" if high else "negative_unate")


def test_xnor_inputs_have_two_states_of_opposite_sense_and_a_non_unate_group():
    groups = logic.timing_groups(logic.arcs(["A", "B"], {"Y": "!(A^B)"}))
    for pin in ("A", "B"):
        mine = [group for group in groups if group.input == pin]
        assert sorted(group.sense for group in mine if group.conditional) == \
            ["negative_unate", "positive_unate"]
        [unconditional] = [group for group in mine if not group.conditional]
        assert unconditional.sense == "non_unate"


def test_mux_select_is_sensitised_by_unequal_data_inputs():
    arcs = [arc for arc in logic.arcs(["A0", "A1", "S"], {"X": "(A0&!S) | (A1&S)"})
            if arc.input == "S"]
    assert {arc.side: arc.sense for arc in arcs} == {
        (("A0", True), ("A1", False)): "negative_unate",
        (("A0", False), ("A1", True)): "positive_unate",
    }


def test_input_with_one_state_keeps_one_group_without_when():
    groups = logic.timing_groups(logic.arcs(["A", "B", "C"], {"Y": "!(A&B&C)"}))
    assert [(group.label, group.when, group.conditional) for group in groups] == [
        ("A_Y_B1_C1", None, False), ("B_Y_A1_C1", None, False), ("C_Y_A1_B1", None, False)]


def test_full_adder_groups_each_output_apart():
    groups = logic.timing_groups(logic.arcs(
        ["A", "B", "CIN"], {"COUT": "(A&B) | (A&CIN) | (B&CIN)", "SUM": "A^B^CIN"}))
    states = sum(len(group.arcs) for group in groups if group.conditional)
    assert states == 18
    senses = {(group.input, group.output): group.sense for group in groups
              if not group.conditional}
    assert senses == {("A", "COUT"): "positive_unate", ("B", "COUT"): "positive_unate",
                      ("CIN", "COUT"): "positive_unate", ("A", "SUM"): "non_unate",
                      ("B", "SUM"): "non_unate", ("CIN", "SUM"): "non_unate"}
