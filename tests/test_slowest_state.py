from pathlib import Path

import pytest

from index_sigma.char import flow
from index_sigma.char.bench import Bench, CellSpec
from index_sigma.liberty.reader import cell_tables, read_library
from index_sigma.spice.cache import Cache
from index_sigma.spice.engine import Engine

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib/tt_025C_1v80/index_sigma__tt_025C_1v80.lib"
XNOR = "sky130_fd_sc_hd__xnor2_1"


def _every_state(folder, label, slew, load):
    settings, [entry], _ = flow.settings_for("tt_025C_1v80", folder, [XNOR])
    cell = CellSpec.from_entry(entry)
    [group] = [group for group in cell.groups if group.label == label]
    bench = Bench(Engine(folder / "run"), cell, settings.corner, settings.models,
                  settings.thresholds, Cache(None))
    return [bench.arc_point(arc, slew, load) for arc in group.arcs]


def test_group_without_when_holds_the_largest_nominal_value_of_its_states(isolated, tmp_path):
    written = cell_tables(read_library(LIBRARY), XNOR, LIBRARY)
    [group] = [timing for timing in written.pin("Y").timings
               if timing.related_pin == "A" and timing.when is None]
    assert group.timing_sense == "non_unate"

    # one entry inside the table, simulated in both side states of A with the cache bypassed
    i, j = 1, 2
    slew = group.cell_rise.index_1[i] * 1e-9
    load = group.cell_rise.index_2[j] * 1e-12
    status, points = isolated(_every_state, tmp_path, "A_Y", slew, load)
    assert status == "ok", points
    assert len(points) == 2
    first, second = points
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        largest = first[name] if first[name] > second[name] else second[name]
        table = getattr(group, name)
        assert table.index_1[i] * 1e-9 == slew and table.index_2[j] * 1e-12 == load
        assert table.values[i][j] * 1e-9 == pytest.approx(largest, rel=1e-6, abs=0), name
    # the two states differ, so taking the faster one would show.
    assert first["cell_rise"] != pytest.approx(second["cell_rise"], rel=1e-3)
