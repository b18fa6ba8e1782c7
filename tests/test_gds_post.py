"""layout/gds_post.py: EXTBlock over each rppd cell's pSD, nothing elsewhere, clear errors."""
import os
import sys

import pytest

import klayout.db as kdb  # noqa: E402  (a missing module fails the test, never skips it)
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import gds_post  # noqa: E402


def _write(path, cells):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, layer, box in cells:
        cell = layout.create_cell(name)
        if layer is not None:
            cell.shapes(layout.layer(*layer)).insert(kdb.Box(*box))
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    layout.write(str(path))


def _boxes(path, cellname, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    idx = layout.find_layer(*layer)
    if idx is None:
        return []
    cell = layout.cell(cellname)
    return [s.box for s in cell.shapes(idx).each()]


def test_extblock_covers_psd_of_rppd_only(tmp_path):
    gds = tmp_path / "t.gds"
    # two pSD boxes in one resistor: EXTBlock must be their joint bounding box, not either one
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    r = layout.create_cell("rppd_A")
    psd = layout.layer(14, 0)
    r.shapes(psd).insert(kdb.Box(0, 0, 1000, 500))
    r.shapes(psd).insert(kdb.Box(200, 3000, 800, 4000))
    m = layout.create_cell("sg13_lv_nmos_B")
    m.shapes(psd).insert(kdb.Box(0, 0, 300, 300))
    for c in (r, m):
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans()))
    layout.write(str(gds))
    assert gds_post.add_extblock(str(gds)) == 1
    assert _boxes(gds, "rppd_A", (111, 0)) == [kdb.Box(0, 0, 1000, 4000)]
    assert _boxes(gds, "sg13_lv_nmos_B", (111, 0)) == []


def test_resistor_without_psd_fails(tmp_path):
    gds = tmp_path / "t.gds"
    _write(gds, [("rppd_A", (5, 0), (0, 0, 100, 100))])
    with pytest.raises(SystemExit, match="no pSD"):
        gds_post.add_extblock(str(gds))


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(Exception):
        gds_post.add_extblock(str(tmp_path / "none.gds"))
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds file at all")
    with pytest.raises(Exception):
        gds_post.add_extblock(str(bad))
