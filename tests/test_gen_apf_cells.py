from pathlib import Path

import pytest

import gen_apf_cells

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", sorted(gen_apf_cells.CELLS))
def test_committed_cells_match_their_generator(cell):
    fixed, switched, reason = gen_apf_cells.CELLS[cell]
    written = gen_apf_cells.variant(gen_apf_cells.SOURCE.read_text(), cell, fixed, switched, reason)
    assert (ROOT / "circuit" / f"{cell}.spice").read_text() == written
    name, section = gen_apf_cells.section(gen_apf_cells.SECTION.read_text(), cell)
    assert (ROOT / "circuit" / f"{name}.spice").read_text() == section


def test_only_the_capacitor_units_differ():
    text = gen_apf_cells.SOURCE.read_text()
    written = gen_apf_cells.variant(text, "apf_b", 20.0, 19.5, "test").splitlines()[2:]
    changed = [(old, new) for old, new in zip(text.splitlines(), written) if old != new]
    assert len(changed) == 4 + 3 + 2
    assert all(new.startswith((".subckt apf_b", ".ends apf_b", "xcap")) for _, new in changed)


def test_a_changed_source_is_an_error():
    text = gen_apf_cells.SOURCE.read_text().replace("xcap4 ", "xcapacitor4 ")
    with pytest.raises(ValueError):
        gen_apf_cells.variant(text, "apf_b", 20.0, 19.5, "test")
