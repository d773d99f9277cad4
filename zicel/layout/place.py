"""Cells placed on rows of the template: the gallery, the tapped copies that
LVS and extraction see, the abutment array. Reads the drawn GDS (layout.draw)."""
from __future__ import annotations

import klayout.db as db

from ..errors import ZicelError
from ..template import TEMPLATE as T
from . import draw

UM = 1000  # dbu per um


def load(layout: db.Layout, name: str) -> db.Cell:
    """Read build/gds/NAME.gds into LAYOUT (once) and return the cell."""
    if layout.has_cell(name):
        return layout.cell(name)
    path = draw.gds_path(name)
    if not path.exists():
        raise ZicelError(f"{path} is missing; run `zicel gen {name}` first")
    layout.read(str(path))
    return layout.cell(name)


def read_top(gds, topcell: str) -> tuple[db.Layout, db.Cell]:
    """GDS read into a new layout, and its cell TOPCELL; a missing file or cell raises."""
    if not gds.exists():
        raise ZicelError(f"{gds}: no such GDS")
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(topcell):
        raise ZicelError(f"{gds}: no cell {topcell!r}")
    return ly, ly.cell(topcell)


def width(layout: db.Layout, cell: db.Cell) -> int:
    bnd = layout.layer(189, 4)
    return db.Region(cell.begin_shapes_rec(bnd)).bbox().width()


class Placer:
    """Places cells on rows; remembers where each placement went."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.layout, self.top, self.spots = layout, top, []

    def put(self, name: str, x: int, y: int, mirror_x=False, flip_row=False, tag="") -> int:
        c = load(self.layout, name)
        w = width(self.layout, c)
        h = round(T.height * UM)
        if mirror_x and flip_row:
            t = db.Trans(db.Trans.R180, x + w, y + h)
        elif mirror_x:
            t = db.Trans(db.Trans.M90, x + w, y)
        elif flip_row:
            t = db.Trans(db.Trans.M0, x, y + h)
        else:
            t = db.Trans(x, y)
        self.top.insert(db.CellInstArray(c.cell_index(), t))
        self.spots.append((name, db.Box(x, y, x + w, y + h), tag))
        return w
