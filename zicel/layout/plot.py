"""Line plots (waveforms) as palette PNGs, drawn by KLayout: no plotting library is
installed on these machines, and KLayout's LayoutView already draws the pictures.

A plot is a stack of panels sharing the x axis; each panel has its own y range,
series (x, y lists, one colour each), horizontal and vertical marker lines and a
legend. Everything is put into a layout at 1 pixel = U um (series on layers of
their own colour, words on a black text layer; at 1 pixel = 1 um KLayout drew no
text) and rendered without oversampling, so the PNG keeps a handful of colours
(zicel.layout.png).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from . import png

COLOURS = (0x1f4fb4, 0xd2461e, 0x2a9d3c, 0x8c2db4, 0x8a6d00, 0x008c8c)   # series in turn
BLACK, GREY = 0x000000, 0xa0a0a0
W, PANEL_H, LEFT, RIGHT, TOP, GAP, BOTTOM = 1500, 230, 120, 300, 50, 40, 70
TEXT = 20            # px, tick labels and legend
LINE = 2.0           # px, series width
U = 0.01             # um per pixel in the layout drawn


@dataclass
class Panel:
    title: str
    y_range: tuple              # (y0, y1)
    y_unit: str = "V"
    series: list = field(default_factory=list)    # (label, xs, ys)
    hlines: list = field(default_factory=list)    # (y, label)


def _ticks(a: float, b: float, n: int = 6) -> list[float]:
    step = 10 ** math.floor(math.log10((b - a) / n))
    for m in (1, 2, 5, 10):
        if (b - a) / (step * m) <= n:
            step *= m
            break
    first = -(-a // step) * step
    return [round(first + k * step, 12) for k in range(int((b - first) / step + 1e-9) + 1)]


def plot(out: Path, panels: list[Panel], x_range: tuple, x_label: str, title: str,
         vlines: list = ()) -> tuple[Path, int]:
    """Draw PANELS over X_RANGE (vertical markers VLINES: (x, label) in every panel) into
    the palette PNG OUT; -> (OUT, colours)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("plot")
    words, frame, grey = ly.layer(1, 0), ly.layer(2, 0), ly.layer(3, 0)
    layers = [ly.layer(10 + k, 0) for k in range(len(COLOURS))]
    x0, x1 = x_range
    pw = W - LEFT - RIGHT
    height = TOP + len(panels) * (PANEL_H + GAP) + BOTTOM
    X = lambda x: LEFT + (x - x0) / (x1 - x0) * pw      # noqa: E731

    def text(s, x, y, size=TEXT, halign=0):
        t = db.DText(s, db.DTrans(x * U, y * U), size * U, -1)
        t.halign = halign
        top.shapes(words).insert(t)

    def line(layer, pts, width=1.0):
        top.shapes(layer).insert(db.DPath([db.DPoint(a * U, b * U) for a, b in pts], width * U))

    text(title, 10, height - TOP / 2 - TEXT / 2)
    for k, p in enumerate(panels):
        ya = height - TOP - (k + 1) * (PANEL_H + GAP) + GAP
        y0, y1 = p.y_range
        Y = lambda y: ya + (min(max(y, y0), y1) - y0) / (y1 - y0) * PANEL_H   # noqa: E731
        line(frame, [(LEFT, ya), (LEFT + pw, ya), (LEFT + pw, ya + PANEL_H), (LEFT, ya + PANEL_H), (LEFT, ya)])
        text(p.title, LEFT + 8, ya + PANEL_H - TEXT - 6)
        for v in _ticks(y0, y1, 4):
            line(frame, [(LEFT - 8, Y(v)), (LEFT, Y(v))])
            text(f"{v:g} {p.y_unit}", LEFT - 12, Y(v) - TEXT / 2, halign=2)
        for v in _ticks(x0, x1):
            line(frame, [(X(v), ya - 8), (X(v), ya)])
            if k == len(panels) - 1:
                text(f"{v:g}", X(v), ya - 12 - TEXT, halign=1)
        for v, label in p.hlines:
            line(grey, [(LEFT, Y(v)), (LEFT + pw, Y(v))])
            text(label, LEFT + pw + 8, Y(v) - TEXT / 2)
        for j, (v, label) in enumerate(vlines):
            line(grey, [(X(v), ya), (X(v), ya + PANEL_H)])
            if k == 0:      # inside the first panel, right of the line, one row each
                text(label, X(v) + 6, ya + PANEL_H - (j + 2) * (TEXT + 8))
        for j, (label, xs, ys) in enumerate(p.series):
            pts = [(X(x), Y(y)) for x, y in zip(xs, ys) if x0 <= x <= x1]
            if len(pts) > 1:
                line(layers[j % len(COLOURS)], pts, LINE)
            ly_ = ya + PANEL_H - (j + 1) * (TEXT + 10)
            line(layers[j % len(COLOURS)], [(LEFT + pw + 12, ly_ + TEXT / 2), (LEFT + pw + 52, ly_ + TEXT / 2)], 4)
            text(label, LEFT + pw + 60, ly_)
    text(x_label, LEFT + pw / 2, 8, halign=1)

    view = lay.LayoutView()
    for key, v in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                   ("text-color", "#000000"), ("text-font", "2"), ("apply-text-trans", "true"),
                   ("text-lazy-rendering", "false")):
        view.set_config(key, v)
    idx = view.show_layout(ly, False)
    view.select_cell(top.cell_index(), idx)
    view.clear_layers()
    for (layer, colour) in [((1, 0), BLACK), ((2, 0), BLACK), ((3, 0), GREY)] + \
            [((10 + k, 0), c) for k, c in enumerate(COLOURS)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer[0]}/{layer[1]}@1"
        node.frame_color = node.fill_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = db.DBox(0, 0, W * U, height * U)
    colours = png.write(view.get_pixels_with_options(W, height, 0, 1, 0, box), out)
    return out, colours
