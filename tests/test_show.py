"""Cell pictures: a real drawing in the kit's colours with a legend, readable (>= 100 px/um),
committed as small palette PNGs."""
import klayout.db as db
import klayout.lay as lay
import pytest

from zicel import cells
from zicel.layout import png, show
from zicel.layout.draw import gds_path
from zicel.template import TEMPLATE

COMMITTED_BUDGET = 2_000_000     # bytes, every reports/cells/*.png together


def _lyp_colours() -> dict:
    view = lay.LayoutView()
    view.load_layer_props(str(show.lyp()))
    return {k: p.frame_color & 0xFFFFFF for k, (_, p) in show._nodes(view).items()}


@pytest.mark.parametrize("name", ["INV_1", "C2_CMA_INV", "TAP"])
def test_picture_is_a_drawing_with_a_legend(generated, tmp_path, name):
    out, n = show.render(gds_path(name), name, tmp_path / f"{name}.png")
    i = png.info(out)
    assert i["colour_type"] == 3, "not a palette PNG"
    pr, full = show.outline(gds_path(name), name)
    # the drawing at PX_PER_UM, the legend added on the right
    assert show.PX_PER_UM >= 100
    assert i["height"] == round((full.height() + 2 * show.MARGIN_UM) * show.PX_PER_UM)
    assert i["width"] > round((full.width() + 2 * show.MARGIN_UM) * show.PX_PER_UM) + 200
    assert pr.height() == pytest.approx(TEMPLATE.height)
    # every layer the cell draws is in the legend, and its kit colour is in the picture
    ly = db.Layout()
    ly.read(str(gds_path(name)))
    view = lay.LayoutView()
    view.load_layer_props(str(show.lyp()))
    rows = show.legend_rows(ly, ly.cell(name), show._nodes(view), set())
    assert {k for k, _ in rows} >= {(8, 0), (31, 0), (44, 0), (16, 0), (189, 4)}
    if cells.get(name).devices:
        assert {(1, 0), (5, 0), (6, 0)} <= {k for k, _ in rows}
    seen, kit = png.colours(out), _lyp_colours()
    for k, text in rows:
        assert kit[k] in seen, f"{text}: kit colour {kit[k]:06x} not in the picture"
    assert 0x000000 in seen and 0xFFFFFF in seen      # legend words / labels, background
    assert n == len(seen)


def test_hidden_layers_leave_the_picture_and_the_legend(generated, tmp_path):
    out, _ = show.render(gds_path("INV_1"), "INV_1", tmp_path / "h.png", hide=[(16, 0), (189, 4)])
    kit = _lyp_colours()
    seen = png.colours(out)
    assert kit[(16, 0)] not in seen and kit[(189, 4)] not in seen
    assert kit[(8, 0)] in seen


def test_committed_pictures_are_readable_and_small():
    total = 0
    for name in cells.names():
        p = show.picture_path(name)
        assert p.exists(), f"{p} missing: run `zicel show all`"
        i = png.info(p)
        assert i["colour_type"] == 3, f"{p}: not a palette PNG"
        # at least 100 px/um: the height holds the cell (4.62 um) and two margins
        assert i["height"] >= (TEMPLATE.height + 2 * show.MARGIN_UM) * 100 - 1, f"{p}: {i['height']} px high"
        total += i["bytes"]
    assert total < COMMITTED_BUDGET, f"reports/cells/*.png weigh {total / 1024:.0f} kB"


def test_report_entry_names_size_and_pins(generated):
    entry = show.cell_entry(cells.get("INV_1"), gds_path("INV_1"))
    assert "`INV_1`" in entry and "4.62 um" in entry and "A (in)" in entry and "Y (out)" in entry
    assert "(cells/INV_1.png)" in entry and "docs/cells/INV_1.md" in entry
