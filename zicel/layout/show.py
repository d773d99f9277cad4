"""`zicel show`: a picture of each cell's layout with the kit's layer colours.

KLayout's LayoutView (klayout.lay, in-process, no display needed) draws
build/gds/CELL.gds with the kit's sg13g2.lyp at PX_PER_UM, with a legend of
the layers drawn (swatch in the kit's colour and stipple, name, GDS layer),
into reports/cells/CELL.png: an 8-bit palette PNG (zicel.layout.png), drawn
without oversampling so it keeps the kit's dozen colours. reports/cells.md
lists every cell that has a picture with its size and pins; the datasheets
(zicel.views.datasheet) show the same files. The block picture
(zicel.blocks.report) is drawn by render() too.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from .. import cells as cells_mod
from .. import kit, tools
from ..errors import ZicelError
from ..template import TEMPLATE
from . import png
from .draw import gds_path
from .place import read_top

PX_PER_UM = 100          # reports/cells: readable at a glance (a 0.16 um Metal1 wire is 16 px)
MARGIN_UM = 0.4
PR_BOUNDARY = (189, 4)
TEXT_DATATYPE = 25       # the kit's label datatype: labels are drawn in black, not listed
KIT_TEXT = (63, 0)        # the kit's TEXT layer
LEGEND_TEXT = (255, 0)   # a layer the kit does not use: the legend's words, in black
# legend rows, in this order (any other layer drawn follows); each shown only when the drawing has it
ORDER = [(1, 0), (5, 0), (6, 0), (8, 0), (8, 2), (19, 0), (10, 0), (29, 0), (49, 0), (30, 0), (31, 0), (14, 0),
         (44, 0), (16, 0), (189, 4)]
# legend sizes in pixels, so the legend reads the same at any scale
SWATCH_W, SWATCH_H, ROW_PX, TEXT_PX, GAP_PX = 50, 28, 42, 26, 30
CHAR_PX = 0.95 * TEXT_PX   # advance of one character of KLayout's font 2 (0.88 measured), with room


def lyp() -> Path:
    p = kit.root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not p.exists():
        raise ZicelError(f"{p}: the kit's layer properties are missing")
    return p


def picture_path(name: str) -> Path:
    return tools.REPORTS / "cells" / f"{name}.png"


def outline(gds: Path, topcell: str) -> tuple[db.DBox, db.DBox]:
    """(prBoundary box, box of everything) of TOPCELL in um."""
    ly, c = read_top(Path(gds), topcell)
    li = ly.find_layer(*PR_BOUNDARY)
    pr = c.dbbox_per_layer(li) if li is not None else db.DBox()
    return (pr if not pr.empty() else c.dbbox()), c.dbbox()


def _nodes(view) -> dict:
    """(layer, datatype) -> the view's layer properties node (the kit's .lyp)."""
    out, it = {}, view.begin_layers()
    while not it.at_end():
        p = it.current()
        out.setdefault((p.source_layer, p.source_datatype), (it.dup(), p))
        it.next()
    return out


def legend_rows(ly: db.Layout, top: db.Cell, nodes: dict, hide) -> list[tuple[tuple, str]]:
    """((layer, datatype), 'Name L/D') of every layer TOP draws that the picture shows."""
    drawn = [(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
             if not top.bbox_per_layer(li).empty()]
    drawn = [k for k in drawn if k in nodes and k not in hide and k != LEGEND_TEXT and k[1] != TEXT_DATATYPE]
    drawn.sort(key=lambda k: (ORDER.index(k) if k in ORDER else len(ORDER), k))
    return [(k, f"{nodes[k][1].name.removesuffix('.drawing').removesuffix('.boundary')} {k[0]}/{k[1]}")
            for k in drawn]


def render(gds, topcell: str, out, px_per_um: float = PX_PER_UM, hide=(), labels: bool = True,
           legend: bool = True) -> tuple[Path, int]:
    """Draw TOPCELL of GDS at PX_PER_UM into the palette PNG OUT, the layers in HIDE
    left out (and without LABELS the label layers), a legend of the layers shown on
    the right; -> (OUT, colours)."""
    out = Path(out)
    ly, top = read_top(Path(gds), topcell)
    box = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    view = lay.LayoutView()
    for k, v in (("background-color", "#ffffff"), ("grid-visible", "false"), ("grid-show-ruler", "false"),
                 ("text-visible", "true"), ("text-color", "#000000"),
                 ("text-font", "2"), ("apply-text-trans", "true"), ("default-text-size", "0.3"),
                 ("text-lazy-rendering", "false")):
        view.set_config(k, v)
    idx = view.show_layout(ly, False)
    view.select_cell(top.cell_index(), idx)
    view.load_layer_props(str(lyp()))
    nodes = _nodes(view)
    quiet = set(hide) | (set() if labels else {k for k in nodes if k[1] == TEXT_DATATYPE or k == KIT_TEXT})
    for k in quiet:
        if k in nodes:
            nodes[k][1].visible = False
            view.set_layer_properties(nodes[k][0], nodes[k][1])
    rows = legend_rows(ly, top, nodes, set(hide)) if legend else []
    if rows:
        u = 1.0 / px_per_um
        x0, y = box.right + GAP_PX * u, box.top - GAP_PX * u
        words = ly.layer(*LEGEND_TEXT)
        for k, text in rows:
            top.shapes(ly.layer(*k)).insert(db.DBox(x0, y - SWATCH_H * u, x0 + SWATCH_W * u, y))
            top.shapes(words).insert(db.DText(text, db.DTrans(x0 + (SWATCH_W + 12) * u, y - SWATCH_H * u),
                                              TEXT_PX * u, -1))
            y -= ROW_PX * u
        box = db.DBox(box.left, min(box.bottom, y - GAP_PX * u + ROW_PX * u - SWATCH_H * u),
                      x0 + (SWATCH_W + 24 + CHAR_PX * max(len(t) for _, t in rows)) * u, box.top)
        p = lay.LayerPropertiesNode()
        p.source, p.name = f"{LEGEND_TEXT[0]}/{LEGEND_TEXT[1]}@1", "legend"
        p.frame_color = p.fill_color = 0x000000
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    w, h = max(16, round(box.width() * px_per_um)), max(16, round(box.height() * px_per_um))
    colours = png.write(view.get_pixels_with_options(w, h, 0, 1, 0, box), out)
    return out, colours


def cell_entry(cell, gds: Path, link: str = "cells") -> str:
    pr, _ = outline(gds, cell.name)
    sites = pr.width() / TEMPLATE.site_width
    pins = ", ".join(f"{p} ({'in' if d == 'input' else 'out'})" for p, d in cell.pins.items()) or "-"
    return (f"## `{cell.name}`\n\n{pr.width():.2f} x {pr.height():.2f} um ({sites:g} sites); pins {pins}; VDD, VSS."
            f" Datasheet: [docs/cells/{cell.name}.md](../docs/cells/{cell.name}.md).\n\n"
            f"![{cell.name}]({link}/{cell.name}.png)\n")


def report() -> str:
    entries, total = [], 0
    for name in cells_mod.names():
        if picture_path(name).exists() and gds_path(name).exists():
            entries.append(cell_entry(cells_mod.get(name), gds_path(name)))
            total += picture_path(name).stat().st_size
    return "\n".join([
        "# Cells", "",
        "Generated by `zicel show all`: each cell's layout as drawn in build/gds/CELL.gds, in the kit's "
        f"layer colours and stipples (`sg13g2.lyp`), {PX_PER_UM} px/um, a legend of the layers drawn on the right "
        "(name and GDS layer/datatype); pin labels in black. The row template's prBoundary gives the size. "
        f"Rows: N devices at the bottom (VSS), P devices at the top (VDD); site {TEMPLATE.site_width} x "
        f"{TEMPLATE.height} um. {len(entries)} pictures, 8-bit palette PNG, {total / 1024:.0f} kB together.", "",
        *entries])


def show(cells, say=print, write_report: bool = True) -> list[str]:
    """Pictures of CELLS; errors name cells that could not be drawn."""
    errors = []

    def one(cell):
        gds = gds_path(cell.name)
        if not gds.exists():
            return f"{cell.name}: no {gds}; run `zicel gen {cell.name}` first"
        try:
            out, colours = render(gds, cell.name, picture_path(cell.name))
        except (ZicelError, RuntimeError) as e:
            return f"{cell.name}: picture failed: {e}"
        say(f"  {cell.name:14s} {out} ({out.stat().st_size / 1024:.0f} kB, {colours} colours)")
        return ""

    for cell in cells:     # LayoutView is quick (~1 s a cell with the palette) and not thread-safe: one at a time
        err = one(cell)
        if err:
            say(f"  {cell.name:14s} FAIL (the reason is printed once, at the end)")
            errors.append(err)
    if write_report:
        tools.write_atomic(tools.REPORTS / "cells.md", report())
    say(f"show: {len(cells) - len(errors)}/{len(cells)} pictures in {tools.REPORTS / 'cells'}")
    return errors
