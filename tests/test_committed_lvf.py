from pathlib import Path

import pytest

from index_sigma.char import flow
from index_sigma.liberty import reader

LIB = Path(__file__).resolve().parents[1] / "lib"

# least slew (ns) and load (pF) of every LVF index
FIRST_SLEW = 0.01
FIRST_LOAD = 0.0005


# design review findings, DR24
@pytest.mark.parametrize("corner", sorted(flow.CORNERS))
def test_every_lvf_index_ends_at_the_output_s_max_capacitance(corner):
    path = flow.library_file(LIB, corner)
    assert path.is_file(), f"no committed library at {path}"
    tree = reader.read_library(path)
    checked = set()
    for name in reader.cell_names(tree):
        cell = reader.cell_tables(tree, name, path)
        for pin in cell.pins:
            for timing in pin.timings:
                for (table, kind), sigma in timing.sigmas.items():
                    where = (f"{corner} {name} pin {pin.name} from {timing.related_pin} "
                             f"when {timing.when}: {kind} {table}")
                    assert pin.max_capacitance is not None, where
                    assert sigma.index_2[-1] == pin.max_capacitance, where
                    assert sigma.index_2[0] == FIRST_LOAD, where
                    assert sigma.index_1[0] == FIRST_SLEW, where
                    checked.add(name)
    assert checked, f"{path} has no LVF table"
