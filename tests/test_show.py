"""Cell pictures: a real drawing in the kit's colours, not a blank image."""
import klayout.lay as lay
import pytest

from zicel import cells
from zicel.layout import show
from zicel.layout.draw import gds_path
from zicel.template import TEMPLATE


def _colours(png):
    img = lay.PixelBuffer.read_png(str(png))
    return img, {img.pixel(x, y) for x in range(0, img.width(), 2) for y in range(0, img.height(), 2)}


@pytest.mark.parametrize("name", ["INV_1", "C2_CMA_INV", "TAP"])
def test_picture_is_a_drawing(generated, tmp_path, name):
    png = show.render(gds_path(name), name, tmp_path / f"{name}.png", show.PX_PER_UM)
    assert png.stat().st_size > 5000
    img, colours = _colours(png)
    pr, full = show.outline(gds_path(name), name)
    assert abs(img.width() - round((full.width() + 2 * show.MARGIN_UM) * show.PX_PER_UM)) <= 1
    assert len(colours) > 20, f"{len(colours)} colours: blank or single-layer picture"
    assert 0xffffffff in colours            # background
    assert pr.height() == pytest.approx(TEMPLATE.height)


def test_thumbnail_is_small(generated, tmp_path):
    png = show.render(gds_path("C2_CMA_INV"), "C2_CMA_INV", tmp_path / "t.png", show.SMALL_PX_PER_UM)
    assert 2000 < png.stat().st_size < 60_000
    assert len(_colours(png)[1]) > 10


def test_report_row_names_size_and_pins(generated):
    row = show.cell_row(cells.get("INV_1"), gds_path("INV_1"))
    assert "`INV_1`" in row and "4.62 um" in row and "A (in)" in row and "Y (out)" in row
    assert "(cells/INV_1.png)" in row
