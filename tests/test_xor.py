"""XOR against every kit cell: none of our cells is a kit cell, and a planted
copy of a kit cell (as drawn, shifted, mirrored) is caught."""
import json

import klayout.db as db
import pytest

from zicel import kit, tools
from zicel.verify import xor

STD = "sg13g2_stdcell"


@pytest.fixture(scope="module")
def index():
    return xor.build_index()


@pytest.fixture(scope="module")
def xor_errors(generated):
    return xor.xor(generated, say=lambda *_: None, write_report=False)


def test_no_cell_equals_a_kit_cell(generated, xor_errors):
    assert not xor_errors, xor_errors
    for c in generated:
        res = json.loads((tools.BUILD / "signoff" / "xor" / f"{c.name}.json").read_text())
        assert res["pass"] and not res["equal"]
        assert res["nearest_stdcell"]["lib"] == STD and res["nearest_stdcell"]["xor_um2"] > 0


def test_index_covers_every_kit_library(index):
    libs = {e["lib"].split("/")[0] for e in index["cells"]}
    assert {STD, "sg13g2_io", "sg13g2_sram", "sg13g2_pr"} <= libs
    assert any(e["cell"] == "sg13g2_inv_1" and e["lib"] == STD for e in index["cells"])


def _planted(tmp_path, trans: db.Trans, name="INV_1"):
    """The kit's sg13g2_inv_1 as a cell INV_1 (placed with TRANS) in a tmp GDS."""
    src = db.Layout()
    src.read(str(kit.root() / "libs.ref" / STD / "gds" / f"{STD}.gds"))
    ly = db.Layout()
    ly.dbu = src.dbu
    copy = ly.create_cell("kit_copy")
    copy.copy_tree(src.cell("sg13g2_inv_1"))
    top = ly.create_cell(name)
    top.insert(db.CellInstArray(copy.cell_index(), trans))
    gds = tmp_path / f"{name}.gds"
    ly.write(str(gds))
    return gds


@pytest.mark.parametrize("trans", [db.Trans(), db.Trans(1000, 2000), db.Trans(db.Trans.M90, 1000, 2000),
                                   db.Trans(db.Trans.R180, -300, 500)],
                         ids=["as-drawn", "offset-1.0-2.0", "mirrored-offset", "rotated-offset"])
def test_planted_kit_copy_is_caught(tmp_path, index, trans):
    res = xor.compare_gds(_planted(tmp_path, trans), "INV_1", index)
    assert not res["pass"]
    assert {"lib": STD, "cell": "sg13g2_inv_1"} in [{k: e[k] for k in ("lib", "cell")} for e in res["equal"]]
    assert res["nearest_stdcell"]["xor_um2"] == 0 and res["nearest_stdcell"]["cell"] == "sg13g2_inv_1"


def test_one_shape_off_is_not_equal(tmp_path, index):
    """Without its smallest GatPoly shape the copy is not equal (the XOR, not the name, decides)."""
    gds = _planted(tmp_path, db.Trans(1000, 2000))
    ly = db.Layout()
    ly.read(str(gds))
    shapes = ly.cell("kit_copy").shapes(ly.layer(5, 0))
    small = min(shapes.each(), key=lambda s: s.polygon.area())
    gone = small.polygon.area() * ly.dbu ** 2
    shapes.erase(small)
    ly.write(str(gds))
    res = xor.compare_gds(gds, "INV_1", index)
    assert res["pass"], res["equal"]
    assert res["nearest_stdcell"]["cell"] == "sg13g2_inv_1" and 0 < res["nearest_stdcell"]["xor_um2"] <= gone + 1e-9
