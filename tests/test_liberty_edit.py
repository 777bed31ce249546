import math
from pathlib import Path

import pytest

from index_sigma.char import kit
from index_sigma.liberty.edit import merge, scale, subset, subset_file
from index_sigma.liberty.grammar import parse_file, parse_text
from index_sigma.liberty.tree import Attribute, Group, LibertyError, as_floats, format_liberty

CASES = Path(__file__).parent / "cases"
# the library of the first-cells landing, as that run wrote it
PROJECT = CASES / "liberty_first_cells.lib"
BUF_TEXT = (CASES / "liberty_edit_buf.lib").read_text()
WHEN_TEXT = (CASES / "liberty_edit_nand3_when.lib").read_text()

INV = "sky130_fd_sc_hd__inv_8"
NAND = "sky130_fd_sc_hd__nand3_1"
BUF = "edit_case_buf"
SHIPPED_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
                 "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1",
                 "sky130_fd_sc_hd__sdlclkp_1", "sky130_fd_sc_hd__ebufn_1")


@pytest.fixture(scope="module")
def project():
    return parse_file(PROJECT)


@pytest.fixture(scope="module")
def buf():
    return parse_text(BUF_TEXT)


@pytest.fixture(scope="module")
def when():
    return parse_text(WHEN_TEXT)


@pytest.fixture(scope="module")
def shipped():
    return subset(parse_file(kit.shipped_liberty("tt_025C_1v80")), SHIPPED_CELLS)


def cell_names(library):
    return [item.name for item in library.groups("cell")]


def template_names(library):
    return [item.name for item in library.items
            if isinstance(item, Group) and item.type.endswith("_template")]


def timings(library, cell, pin="Y"):
    return library.group("cell", cell).group("pin", pin).groups("timing")


def table(library, cell, pin, kind, group="timing"):
    return library.group("cell", cell).group("pin", pin).group(group).group(kind)


def rows(group):
    return group.complex_one("values").rows()


def leaves(group, path=()):
    """Every attribute under group, with the group types and names that lead to it."""
    for item in group.items:
        if isinstance(item, Group):
            yield from leaves(item, path + ((item.type, tuple(item.args)),))
        else:
            yield path, item


def untouched_by_time(cell):
    """Leakage, pin capacitance, and energy values and their load index."""
    return [(path, item) for path, item in leaves(cell)
            if item.name in ("value", "cell_leakage_power", "capacitance", "rise_capacitance",
                             "fall_capacitance", "max_capacitance")
            or (item.name in ("values", "index_2") and len(path) > 1
                and path[-2][0] == "internal_power")]


# subset

def test_subset_keeps_the_cell_and_the_templates_it_uses(project):
    cut = subset(project, [INV])
    assert cell_names(cut) == [INV]
    assert template_names(cut) == ["driver_waveform_template", "del_1_11_14"]
    assert cut.group("cell", INV) == project.group("cell", INV)
    header = [item for item in project.items if not isinstance(item, Group)]
    assert [item for item in cut.items if not isinstance(item, Group)] == header
    assert cut.group("normalized_driver_waveform") == project.group("normalized_driver_waveform")
    assert parse_text(format_liberty(cut)) == cut


def test_subset_keeps_library_order(project):
    assert cell_names(subset(project, [NAND, INV])) == [INV, NAND]


@pytest.mark.parametrize("cells, words", [
    ([INV, "sky130_fd_sc_hd__nor9_1"], "no cell sky130_fd_sc_hd__nor9_1"),
    ([], "names no cell"),
])
def test_subset_of_a_missing_cell_or_of_none_fails(project, cells, words):
    with pytest.raises(LibertyError, match=words):
        subset(project, cells)


# merge

def test_merge_adds_the_cell_and_brings_its_templates(project, buf):
    merged = merge(project, buf)
    assert cell_names(merged) == [INV, NAND, BUF]
    assert template_names(merged) == ["driver_waveform_template", "del_1_10_10", "del_1_11_14",
                                      "edit_del_2_3", "edit_power_2_3", "edit_power_in_2"]
    assert merged.group("cell", BUF) == buf.group("cell", BUF)
    assert merged.group("cell", NAND) == project.group("cell", NAND)
    assert parse_text(format_liberty(merged)) == merged


def test_merge_of_a_cell_already_there_fails_unless_replaced(project, buf):
    merged = merge(project, buf)
    with pytest.raises(LibertyError, match=f"cell {BUF} is already in"):
        merge(merged, buf)

    wider = parse_text(BUF_TEXT.replace("area : 4.5;", "area : 6.5;"))
    replaced = merge(merged, wider, replace=True)
    assert cell_names(replaced) == [INV, NAND, BUF]
    assert replaced.group("cell", BUF).attribute("area").value_text == "6.5"
    assert merged.group("cell", BUF).attribute("area").value_text == "4.5"


@pytest.mark.parametrize("old, new, words", [
    ("time_unit : 1ns;", 'time_unit : "1ps";', "time_unit differs: .* has 1ns, .* has 1ps"),
    ("capacitive_load_unit(1.0, pf);", 'capacitive_load_unit(1, "ff");',
     r"capacitive_load_unit differs: .* has \(1, pf\), .* has \(1, ff\)"),
    ('    current_unit : "1mA";\n', "", "current_unit differs: .* has 1mA, .* has none"),
])
def test_merge_needs_the_same_units(project, old, new, words):
    other = parse_text(BUF_TEXT.replace(old, new))
    with pytest.raises(LibertyError, match=words):
        merge(project, other)


def test_merge_of_a_different_template_of_the_same_name_fails_unless_replaced(project):
    other = parse_text(BUF_TEXT.replace("edit_del_2_3", "del_1_10_10"))
    with pytest.raises(LibertyError, match="lu_table_template del_1_10_10 differs"):
        merge(project, other)
    replaced = merge(project, other, replace=True)
    template = replaced.group("lu_table_template", "del_1_10_10")
    assert template.complex_one("index_2").floats() == [1, 2, 3]
    assert template_names(replaced).count("del_1_10_10") == 1


def test_timing_of_adds_an_arc_with_a_new_when(project, when):
    merged = merge(project, when, timing_of=[NAND])
    assert cell_names(merged) == [INV, NAND]
    arcs = timings(merged, NAND)
    assert len(arcs) == len(timings(project, NAND)) + 1
    added = arcs[-1]
    assert added.attribute("when").value_text == '"B&C"'
    assert added.attribute("sdf_cond").value_text == '"B_and_C"'
    assert rows(added.group("cell_rise"))[1] == [0.043, 0.067]
    assert arcs[:-1] == timings(project, NAND)
    assert "edit_when_2_2" in template_names(merged)
    assert merged.group("cell", INV) == project.group("cell", INV)


def test_timing_of_refuses_a_clash_unless_replaced(project, when):
    merged = merge(project, when, timing_of=[NAND])
    with pytest.raises(LibertyError, match=f"cell {NAND} pin Y already has the timing group "
                                           r"\(related_pin A, .*when B&C\)"):
        merge(merged, when, timing_of=[NAND])

    plain = parse_text(WHEN_TEXT.replace('                when : "B&C";\n', ""))
    with pytest.raises(LibertyError, match="already has the timing group"):
        merge(project, plain, timing_of=[NAND])
    replaced = merge(project, plain, timing_of=[NAND], replace=True)
    arcs = timings(replaced, NAND)
    assert len(arcs) == len(timings(project, NAND))
    assert arcs[0].group("cell_rise").args == ['"edit_when_2_2"']
    assert arcs[1:] == timings(project, NAND)[1:]


def test_timing_of_a_cell_not_in_both_fails(project, when):
    with pytest.raises(LibertyError, match=f"cell {INV} of timing_of is not in library "
                                           "edit_case_when"):
        merge(project, when, timing_of=[INV])


# scale

def test_ns_to_ps_scales_times_and_leaves_capacitance(project):
    scaled = scale(project, time_unit="1ps")
    assert scaled.attribute("time_unit").value_text == '"1ps"'
    before = table(project, INV, "Y", "cell_rise")
    after = table(scaled, INV, "Y", "cell_rise")
    assert rows(before)[0][0] == 0.01329196452
    assert rows(after)[0][0] == 13.29196452
    assert after.complex_one("index_1").floats()[:2] == [10, 34.99635512]
    assert after.complex_one("index_2") == before.complex_one("index_2")
    pin_a = scaled.group("cell", INV).group("pin", "A")
    assert pin_a.attribute("max_transition").value_text == "1500"
    assert pin_a.attribute("capacitance").value_text == "0.01645315288"
    assert scaled.attribute("default_max_transition").value_text == "1500"


def test_pf_to_ff_scales_loads_capacitance_and_energy(buf):
    scaled = scale(buf, capacitive_load_unit=(1, "ff"))
    assert scaled.complex_one("capacitive_load_unit").args == ["1", "ff"]
    rise = table(scaled, BUF, "X", "cell_rise")
    assert rise.complex_one("index_2").args == ['"1, 10, 100"']
    assert rise.complex_one("values") == table(buf, BUF, "X", "cell_rise").complex_one("values")
    assert scaled.group("cell", BUF).group("pin", "A").attribute("capacitance").value_text == "2"
    assert rows(table(scaled, BUF, "X", "rise_power", "internal_power")) == \
        [[11, 12, 13], [21, 22, 23]]
    assert rows(table(scaled, BUF, "A", "rise_power", "internal_power")) == [[4, 5]]


def test_nw_to_pw_scales_leakage(buf):
    scaled = scale(buf, leakage_power_unit="1pW")
    assert scaled.attribute("leakage_power_unit").value_text == '"1pW"'
    cell = scaled.group("cell", BUF)
    assert cell.attribute("cell_leakage_power").value_text == "250"
    assert [group.attribute("value").value_text for group in cell.groups("leakage_power")] == \
        ["200", "300"]
    assert [group.attribute("when").value_text for group in cell.groups("leakage_power")] == \
        ['"A"', '"!A"']


def test_ns_to_ps_and_back_gives_the_shipped_cells_again(shipped):
    there = scale(shipped, time_unit="1ps")
    back = scale(there, time_unit="1ns")
    times = {"values", "index_1", "index_2", "index_3", "max_transition",
             "default_max_transition", "min_pulse_width_high", "min_pulse_width_low"}
    pairs = list(zip(leaves(shipped), leaves(back)))
    assert len(pairs) == len(list(leaves(shipped))) == len(list(leaves(back)))
    changed = 0
    for (path, before), (path_back, after) in pairs:
        assert (path, type(before), before.name) == (path_back, type(after), after.name)
        texts = [before.value_text] if isinstance(before, Attribute) else before.args
        texts_back = [after.value_text] if isinstance(after, Attribute) else after.args
        if texts == texts_back:
            continue
        assert before.name in times, (path, before)
        for text, text_back in zip(texts, texts_back, strict=True):
            numbers, numbers_back = as_floats(text), as_floats(text_back)
            assert len(numbers) == len(numbers_back)
            for number, number_back in zip(numbers, numbers_back):
                assert math.isclose(number, number_back, rel_tol=1e-12, abs_tol=0), (path, before)
        changed += 1
    assert changed > 100

    # energy, leakage and capacitance are never rewritten
    for name in SHIPPED_CELLS:
        untouched = untouched_by_time(shipped.group("cell", name))
        assert len(untouched) > 5
        assert untouched_by_time(there.group("cell", name)) == untouched
        assert untouched_by_time(back.group("cell", name)) == untouched


def test_unknown_time_unit_fails(project):
    with pytest.raises(LibertyError, match="time_unit '3ns' is not a known unit"):
        scale(project, time_unit="3ns")


@pytest.mark.parametrize("old, new, words", [
    ("variable_1 : input_net_transition;", "variable_1 : input_wire_length;",
     "lu_table_template edit_del_2_3: variable_1 is input_wire_length"),
    ('cell_fall ("edit_del_2_3")', 'cell_slump ("edit_del_2_3")',
     f"cell {BUF} pin X timing .* cell_slump edit_del_2_3: cell_slump holds a table"),
    ('rise_power ("edit_power_2_3")', 'rise_power ("edit_power_9_9")',
     "names template edit_power_9_9, which is not in the library"),
])
def test_unknown_variable_table_or_template_fails(old, new, words):
    with pytest.raises(LibertyError, match=words):
        scale(parse_text(BUF_TEXT.replace(old, new, 1)), time_unit="1ps")


def test_edits_leave_their_input_as_it_was(project, buf, when):
    text = format_liberty(project)
    subset(project, [INV])
    merge(project, buf)
    merge(project, when, timing_of=[NAND])
    scale(project, time_unit="1ps", capacitive_load_unit=(1, "ff"), leakage_power_unit="1pW")
    assert format_liberty(project) == text
    assert scale(project) == project
    assert parse_file(PROJECT) == project


def test_subset_file_writes_the_cells_under_a_line_that_says_where_from(tmp_path):
    out = subset_file(PROJECT, [INV], tmp_path / "cut" / "inv.lib")
    first, rest = out.read_text().split("\n", 1)
    assert first == f"/* {INV} cut from {PROJECT} by python -m index_sigma subset */"
    library = parse_text(rest)
    assert cell_names(library) == [INV]
    assert "del_1_10_10" not in template_names(library)
    with pytest.raises(LibertyError, match="no cell sky130_fd_sc_hd__nor9_1"):
        subset_file(PROJECT, ["sky130_fd_sc_hd__nor9_1"], tmp_path / "none.lib")
    with pytest.raises(LibertyError, match="no such file"):
        subset_file(tmp_path / "missing.lib", [INV], tmp_path / "none.lib")
