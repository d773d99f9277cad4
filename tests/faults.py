"""Shared helpers of the planted-fault tests: damaged copies of generated cells
(always written to a test's own folder, never over build/) and the tests' own
geometry, computed here independently of the decks they judge."""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as db

from zicel.template import TEMPLATE as T

PIN, PIN_SHAPE, LABEL, BOUNDARY = (8, 0), (8, 2), (8, 25), (189, 4)


def um(v: float) -> int:
    return int(round(v / 0.001))


def read(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.cell(cell)


def write(ly: db.Layout, dst: Path) -> Path:
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(dst), opt)
    return dst


def label_point(ly: db.Layout, top: db.Cell, pin: str) -> db.Point:
    txt = [s.text for s in top.shapes(ly.layer(*LABEL)).each() if s.is_text() and s.text.string == pin]
    assert len(txt) == 1, f"{top.name}: {len(txt)} labels {pin}"
    return db.Point(txt[0].x, txt[0].y)


def via1_sites(gds: Path, cell: str, pin: str) -> int:
    """On-grid Via1 sites of PIN, counted from the layout alone: track crossings
    (Metal2 x = m2_offset + k m2_pitch, Metal1 y = m1_offset + j m1_pitch) where
    the Via1 lies inside the cell box and its Metal1 enclosure box (via1_size plus
    via1_m1_enc along / across, either orientation) lies inside the pin's Metal1:
    the Metal1.pin shapes under the label, and Metal1 drawing."""
    ly, top = read(gds, cell)
    at = label_point(ly, top, pin)
    probe = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
    shapes = db.Region(top.begin_shapes_rec(ly.layer(*PIN_SHAPE)))
    shapes.merged_semantics = False
    metal = shapes.interacting(probe).merged() & db.Region(top.begin_shapes_rec(ly.layer(*PIN))).merged()
    if metal.is_empty():
        return 0
    cell_box = db.Region(top.begin_shapes_rec(ly.layer(*BOUNDARY))).bbox()
    half = um(T.via1_size) // 2
    along, across = (um(v) for v in T.via1_m1_enc)
    px, py, ox, oy = um(T.m2_pitch), um(T.m1_pitch), um(T.m2_offset), um(T.m1_offset)
    bb = metal.bbox()
    count = 0
    for j in range(-(-(bb.bottom - oy) // py), (bb.top - oy) // py + 1):
        for k in range(-(-(bb.left - ox) // px), (bb.right - ox) // px + 1):
            x, y = ox + k * px, oy + j * py
            if not db.Box(x - half, y - half, x + half, y + half).inside(cell_box):
                continue
            if any((db.Region(db.Box(x - hx, y - hy, x + hx, y + hy)) - metal).is_empty()
                   for hx, hy in ((half + along, half + across), (half + across, half + along))):
                count += 1
    return count


def aborting_ngspice(tmp_path: Path, monkeypatch) -> None:
    """A stand-in ngspice first on PATH that ends its transient with "Timestep too small" and
    exits 0, as the real one does on an aborted run (real aborts take seconds to many minutes to
    appear, so the tests force the log line)."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-09'\n"
                                  "echo 'simulation(s) aborted'\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
