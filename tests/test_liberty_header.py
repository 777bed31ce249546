import dataclasses
from pathlib import Path

import pytest

from index_sigma.char import flow, kit
from index_sigma.liberty.header import OperatingConditions, Unit, header_text, read_header
from index_sigma.liberty.tree import Group, LibertyError


@pytest.fixture(scope="module")
def shipped():
    # the shipped tt library of the kit; a missing kit fails here
    return kit.shipped_liberty("tt_025C_1v80")


@pytest.fixture(scope="module")
def header(shipped):
    return read_header(shipped)


def test_units(header):
    assert header.time_unit == Unit(1.0, "ns")
    assert str(header.time_unit) == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.voltage_unit == (1.0, "V")
    assert header.current_unit == (1.0, "mA")
    assert header.leakage_power_unit == (1.0, "nW")
    assert header.pulling_resistance_unit == (1.0, "kohm")
    assert header.ns_per_time_unit == 1.0
    assert header.pf_per_capacitive_load_unit == 1.0


def test_thresholds_and_limits(header):
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"output_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20.0
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.default_max_transition == 1.5
    assert header.delay_model == "table_lookup"
    assert (header.nom_process, header.nom_temperature, header.nom_voltage) == (1.0, 25.0, 1.8)


def test_voltages_and_driver_waveform(header):
    assert header.library_name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert ("VPWR", 1.8) in header.voltage_map and ("VGND", 0.0) in header.voltage_map
    names = [name for name, _ in header.voltage_map]
    assert names.index("VGND") < names.index("VNB") < names.index("VPB") < names.index("VPWR")
    assert isinstance(header.driver_waveform, Group)
    assert header.driver_waveform.type == "normalized_driver_waveform"
    assert header.driver_waveform_name == "ramp"
    template = header.driver_waveform_template
    assert (template.type, template.name) == ("lu_table_template", header.driver_waveform.name)
    assert header.technology == "cmos"
    assert [conditions.name for conditions in header.operating_conditions] == ["tt_025C_1v80"]


def test_only_the_part_before_the_first_cell_is_parsed(shipped):
    text = header_text(shipped)
    assert len(text) < 100_000 < shipped.stat().st_size
    assert "cell (" not in text and text.rstrip().endswith("}")


def _garble(shipped, tmp_path, old, new):
    """The shipped header with one change, written to a file; the line of the change."""
    text = header_text(shipped)
    assert text.count(old) == 1
    (tmp_path / "garbled.lib").write_text(text.replace(old, new))
    return text[:text.index(old)].count("\n") + 1, tmp_path / "garbled.lib"


@pytest.mark.parametrize("old, new, column, words", [
    ('time_unit : "1ns";\n    voltage_unit', 'time_unit : "1ns" voltage_unit', 23,
     "missing ';' after time_unit"),
    ('delay_model : "table_lookup";', 'delay_model : "table_lookup;', 19,
     "unterminated string"),
    ("nom_voltage : 1.8000000000;", "nom_voltage : ;", 19, "expected a value"),
])
def test_garbled_header_fails_with_line_and_column(shipped, tmp_path, old, new, column, words):
    line, path = _garble(shipped, tmp_path, old, new)
    with pytest.raises(LibertyError) as caught:
        read_header(path)
    assert (caught.value.line, caught.value.column) == (line, column)
    assert words in str(caught.value)


@pytest.mark.parametrize("field", ["slew_derate_from_library", "default_max_transition",
                                   "slew_upper_threshold_pct_fall", "time_unit", "nom_voltage"])
def test_missing_field_is_named(shipped, tmp_path, field):
    text = header_text(shipped)
    kept = [line for line in text.splitlines(keepends=True)
            if not line.lstrip().startswith(f"{field} :")]
    assert len(kept) == len(text.splitlines()) - 1
    (tmp_path / "short.lib").write_text("".join(kept))
    with pytest.raises(LibertyError, match=f"the header has no {field}$"):
        read_header(tmp_path / "short.lib")


def test_bad_unit_is_named(shipped, tmp_path):
    line, path = _garble(shipped, tmp_path, 'time_unit : "1ns"', 'time_unit : "1nsec"')
    with pytest.raises(LibertyError, match="time_unit: 'nsec' is not a unit") as caught:
        read_header(path)
    assert caught.value.line == line


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such file") as caught:
        read_header(tmp_path / "nothing.lib")
    assert (caught.value.line, caught.value.column) == (0, 0)


@pytest.mark.parametrize("corner", sorted(flow.CORNERS))
def test_committed_header_follows_the_shipped_one_field_by_field(header, corner):
    name = f"index_sigma__{corner}"
    written = Path(__file__).resolve().parents[1] / f"lib/{corner}/{name}.lib"
    own = read_header(written)
    differing = {field.name for field in dataclasses.fields(own)
                 if field.compare and getattr(own, field.name) != getattr(header, field.name)}
    temperature = flow.CORNERS[corner].temp
    conditions = [OperatingConditions(corner, 1.0, temperature, 1.8)]
    # the conditions are the corner's own; tt_025C_1v80 shares them with the shipped header
    assert differing - {"nom_temperature", "operating_conditions",
                        "default_operating_conditions"} == {"library_name"}
    assert own.library_name == name
    assert own.nom_temperature == temperature
    assert own.operating_conditions == conditions
    assert own.default_operating_conditions == corner
