import pytest

from index_sigma.char import samples
from index_sigma.char.bench import Bench, CellSpec, Corner, Thresholds
from index_sigma.spice import cache
from index_sigma.spice.stamp import StampError, file_hash, portable, stamp

MODELS = "* made-up section\n.param vth0=0.4\n.include \"globals.spice\"\n"
GLOBALS = ".param tox=4.1e-9\n"


class VersionOnly:
    version = "ngspice-45"
    deck = None


def _models(folder, models=MODELS, globals_text=GLOBALS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "globals.spice").write_text(globals_text)
    path = folder / "tt_mm.spice"
    path.write_text(models)
    return path


def _bench(path):
    cell = CellSpec("made_up_inverter", ["A"], {"Y": "!A"},
                    ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "")
    return Bench(VersionOnly(), cell, Corner("tt_mm", "tt_mm", 1.8, 27.0), path, Thresholds(),
                 dut="")


def test_one_deck_filled_in_two_folders_has_one_stamp(tmp_path):
    first = _bench(_models(tmp_path / "one" / "build" / "models"))
    second = _bench(_models(tmp_path / "two" / "elsewhere"))
    assert first.text != second.text
    assert samples.stamp(first, "edge") == samples.stamp(second, "edge")
    assert samples.stamp(first, "edge") != samples.stamp(first, "edge_long")


def test_a_changed_model_file_changes_the_stamp(tmp_path):
    first = _bench(_models(tmp_path / "one"))
    second = _bench(_models(tmp_path / "two", MODELS.replace("0.4", "0.41")))
    assert samples.stamp(first, "edge") != samples.stamp(second, "edge")


def test_a_changed_file_that_an_include_includes_changes_the_stamp(tmp_path):
    first = _bench(_models(tmp_path / "one"))
    second = _bench(_models(tmp_path / "two", globals_text=".param tox=4.2e-9\n"))
    assert samples.stamp(first, "edge") != samples.stamp(second, "edge")


def test_lib_lines_with_a_section_name_a_file_and_section_openers_do_not(tmp_path):
    path = _models(tmp_path)
    text = f'.lib "{path}" tt\n.lib tt\n.LIB {path} ss\n.endl tt\n'
    lines = portable(text).splitlines()
    assert lines[0] == f'.lib "sha256:{file_hash(path)}" tt'
    assert lines[1] == ".lib tt"
    assert lines[2] == f'.LIB "sha256:{file_hash(path)}" ss'


def test_a_relative_include_is_taken_from_the_folder_given(tmp_path):
    path = _models(tmp_path)
    assert portable('.include "tt_mm.spice"\n', tmp_path) == \
        f'.include "sha256:{file_hash(path)}"\n'


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(StampError, match="can't be read"):
        stamp(f'.include "{tmp_path / "absent.spice"}"\n')


def test_a_file_that_includes_itself_fails(tmp_path):
    path = tmp_path / "loop.spice"
    path.write_text(f'.include "{path}"\n')
    with pytest.raises(StampError, match="includes itself"):
        stamp(f".include {path}\n")


def test_parts_are_framed_so_that_they_do_not_run_together():
    assert stamp("* deck\n", "ab", "c") != stamp("* deck\n", "a", "bc")
    with pytest.raises(StampError, match="text"):
        stamp("* deck\n", b"bytes")


def test_a_cache_key_is_the_same_for_one_deck_in_two_folders(tmp_path):
    keys = []
    for name in ("one", "two"):
        path = _models(tmp_path / name)
        keys.append(cache.key({"deck": f'* inv\n.include "{path}"\n.end\n', "commands": ["op"],
                               "includes": [path], "ngspice_version": "ngspice-45",
                               "goals": []}))
    assert keys[0] == keys[1]
