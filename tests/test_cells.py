from pathlib import Path

import pytest

from index_sigma.char import flow, kit, nldm
from index_sigma.char.bench import CellSpec, cell_netlist

TIED = {"name": "index_sigma_nand3_1_tied", "inputs": ["A"], "outputs": {"Y": "!A"},
        "derived_from": "sky130_fd_sc_hd__nand3_1",
        "netlist": "decks/index_sigma_nand3_1_tied.sp", "dont_use": True}


def write_list(folder, text):
    path = Path(folder) / "cells.toml"
    path.write_text(text)
    return path


def test_the_cell_list_holds_the_nine_cells_of_the_plan():
    names = [entry["name"] for entry in flow.cell_entries()]
    assert names == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1",
                     "sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2_4",
                     "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__fa_2",
                     "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_2",
                     "index_sigma_nand3_1_tied"]
    for entry in flow.cell_entries():
        CellSpec.from_entry(entry)


def test_derived_cell_wraps_the_kit_cell_with_its_inputs_joined():
    text, ports = cell_netlist(TIED)
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert text.index(".subckt sky130_fd_sc_hd__nand3_1") < \
        text.index(".subckt index_sigma_nand3_1_tied")
    assert "xnand A A A VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand3_1" in text
    cell = CellSpec.from_entry(TIED)
    assert [group.label for group in cell.groups] == ["A_Y"]
    assert kit.devices_of(text) == kit.devices_of(kit.subcircuit(TIED["derived_from"])[0])


def test_netlist_for_sign_off_says_what_wrote_it(tmp_path):
    flow.write_netlists([TIED, {"name": "sky130_fd_sc_hd__inv_8"}], tmp_path)
    [written] = list(tmp_path.iterdir())
    assert written.name == "index_sigma_nand3_1_tied.sp"
    first, rest = written.read_text().split("\n", 1)
    assert first.startswith("* index_sigma_nand3_1_tied:") and "python -m index_sigma char" in first
    assert rest == cell_netlist(TIED)[0]


def test_derived_cell_whose_ports_differ_from_the_list_fails():
    with pytest.raises(kit.KitError, match="ports"):
        CellSpec.from_entry({**TIED, "inputs": ["A", "B"]})


def test_derived_cell_without_its_kit_cell_fails():
    with pytest.raises(kit.KitError, match="nokit_nand3_1"):
        cell_netlist({**TIED, "derived_from": "nokit_nand3_1"})


@pytest.mark.parametrize("text, words", [
    ('[[cell]]\nname = "x"\ninputs = ["A"]\n', "no 'outputs'"),
    ('[[cell]]\nname = "x"\ninputs = ["A"]\noutputs = {}\n', "has no output"),
    ('[[cell]]\nname = "x"\ninputs = ["A"]\noutputs = { Y = "!A" }\ncolour = "red"\n',
     "unknown fields colour"),
    ('[[cell]]\nname = "x"\ninputs = ["A"]\noutputs = { Y = "!A" }\nnetlist = "x.sp"\n',
     "both netlist and derived_from"),
    ('# no cells\n', "lists no"),
])
def test_garbled_cell_list_fails(tmp_path, text, words):
    with pytest.raises(nldm.CharacterisationError, match=words):
        flow.cell_entries(write_list(tmp_path, text))


def test_unknown_cell_name_fails():
    with pytest.raises(nldm.CharacterisationError, match="nokit_inv_1"):
        flow.cell_entries(names=["nokit_inv_1"])


def test_sample_reports_do_not_replace_the_library_reports(tmp_path):
    library = flow.report_path(tmp_path, "lib", "tt_025C_1v80")
    sample = flow.report_path(tmp_path, tmp_path / "build" / "lib" / "sample", "tt_025C_1v80")
    assert library == tmp_path / "reports" / "lib" / "char_tt_025C_1v80.json"
    assert sample == tmp_path / "reports" / "sample" / "char_tt_025C_1v80.json"
