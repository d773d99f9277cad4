"""Kit DRC of every cell in ONE run (the kit's run_drc.py starts slowly) over
build/drc/gallery.gds, which holds
  - each cell standing between two TAP cells (a lone tapless cell breaks
    LU.a / LU.b by construction), and
  - the abutment array: every ordered pair of cells, each upright and
    mirrored, side by side (an Euler circuit over the pairs), in rows that
    alternate upright / flipped and share their rails, with a TAP at least
    every tap_pitch_max.
Each marker is mapped back to the placements it touches (assign()); a marker
outside every placement, a run problem (zicel.kit.run_drc) or a rule that did
not run fails the run.
"""
from __future__ import annotations

import json

import klayout.db as db

from .. import kit, tools
from ..cells import Cell
from ..errors import ZicelError
from ..layout.place import UM, Placer, load, width
from ..template import TEMPLATE as T


def euler_pairs(nodes: list) -> list:
    """A walk over NODES that steps along every ordered pair (loops too) once."""
    out = {n: list(reversed(nodes)) for n in nodes}
    stack, walk = [nodes[0]], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def build_gallery(cells: list[Cell]) -> tuple[db.Layout, Placer]:
    layout = db.Layout()
    layout.dbu = 1.0 / UM
    top = layout.create_cell("GALLERY")
    pl = Placer(layout, top)
    h = round(T.height * UM)
    gap = 4 * h  # lone cells far apart
    y = 0
    tap = "TAP"
    for c in cells:  # each cell alone, between taps (TAP alone)
        if c.kind == "tap":
            pl.put(c.name, 0, y, tag="alone")
        else:
            x = pl.put(tap, 0, y, tag="tap")
            x += pl.put(c.name, x, y, tag="alone")
            pl.put(tap, x, y, tag="tap")
        y += gap
    # abutment array
    oriented = [(c.name, m) for c in cells for m in (False, True)]
    walk = euler_pairs(oriented)
    row_max = round(150 * UM)
    tap_max = round(T.tap_pitch_max * UM)
    r, x, since_tap = 0, 0, None
    y0 = y

    def place(name, m):
        nonlocal x
        x += pl.put(name, x, y0 + r * h, mirror_x=m, flip_row=bool(r % 2), tag="array")

    tw = width(layout, load(layout, tap))
    place(tap, False)
    since_tap = x
    prev = None
    for name, m in walk:
        w = width(layout, load(layout, name))
        if x + w - since_tap > tap_max - tw or x + w > row_max:
            place(tap, False)
            if x + w > row_max:  # next row starts again with the pair's first cell
                r, x = r + 1, 0
                place(tap, False)
            since_tap = x
            if prev is not None:
                place(*prev)
        place(name, m)
        prev = (name, m)
    place(tap, False)
    return layout, pl


def _marker_box(item) -> db.DBox | None:
    box = db.DBox()
    for v in item.each_value():
        if v.is_polygon():
            box += v.polygon().bbox()
        elif v.is_edge_pair():
            box += v.edge_pair().bbox()
        elif v.is_box():
            box += v.box()
        elif v.is_edge():
            box += v.edge().bbox()
    return None if box.empty() else box


def drc_counts(gds, topcell: str, run_dir) -> dict:
    """Rule -> marker count of one layout (the planted-fault tests); a run that
    cannot be trusted raises."""
    res = kit.run_drc(gds, topcell, run_dir)
    if res["problems"]:
        raise ZicelError("; ".join(res["problems"]))
    return res["violations"]


def drc(cells: list[Cell], say=print) -> list[str]:
    kit.root()
    run_dir = tools.build("drc", "run")
    layout, pl = build_gallery(cells)
    gallery = tools.build("drc", "gallery.gds")
    layout.write(str(gallery))
    say(f"drc: gallery of {len(cells)} cells, {len(pl.spots)} placements -> {gallery}")
    with tools.heartbeat("drc: kit run_drc.py on the gallery", say):
        res = kit.run_drc(gallery, "GALLERY", run_dir, split=tools.jobs() >= kit.SPLIT_FROM)
    lyrdb = res["lyrdb"]
    found, unmapped = assign(res["report"], pl)
    per_cell = {c.name: found.get(c.name, {"alone": {}, "array": {}}) for c in cells}
    errors = []
    for c in cells:
        r = per_cell[c.name]
        ok = not r["alone"] and not r["array"]
        tools.write_atomic(tools.build("signoff", "drc", f"{c.name}.json"),
                           json.dumps({"cell": c.name, "clean": ok, **r}, indent=1, sort_keys=True))
        say(f"  {c.name:14s} {'clean' if ok else 'FAIL'}"
            + "".join(f"  {sec}: " + ", ".join(f"{r} x{n}" for r, n in sorted(v.items()))
                      for sec, v in r.items() if v))
        for sec, v in r.items():
            for rule, n in sorted(v.items()):
                errors.append(f"{c.name}: DRC {rule} x{n} ({'between taps' if sec == 'alone' else 'abutment array'});"
                              f" open {lyrdb} over {gallery}")
    for rule, n in sorted(unmapped.items()):
        errors.append(f"gallery: DRC {rule} x{n} not inside any placement; open {lyrdb} over {gallery}")
    for name in sorted(set(found) - set(per_cell)):   # a TAP placed beside the checked cells
        for sec, v in found[name].items():
            errors += [f"gallery: DRC {rule} x{n} on the helper {name}; open {lyrdb} over {gallery}"
                       for rule, n in sorted(v.items())]
    errors += [f"gallery: {p}" for p in res["problems"]]
    tools.write_atomic(gallery_result(), json.dumps(
        {"cells": [c.name for c in cells], "placements": len(pl.spots), "exit": res["exit"],
         "rules_ran": res["rules_ran"], "rules_defined": res["rules_defined"], "unmapped": unmapped,
         "problems": res["problems"], "errors": errors}, indent=1, sort_keys=True))
    clean = sum(1 for c in cells if not per_cell[c.name]["alone"] and not per_cell[c.name]["array"])
    say(f"drc: {clean}/{len(cells)} cells clean alone and in the abutment array; {res['rules_ran']} rule categories"
        f" ran ({res['rules_defined']} defined by name in the kit decks), exit {res['exit']}")
    return errors


def assign(report, pl: Placer) -> tuple[dict, dict]:
    """Markers of REPORT -> ({cell: {alone|array: {rule: n}}}, {rule: n} of markers inside no placement).
    A marker belongs to the cells it touches (a TAP's marker to its neighbours)."""
    dbu = pl.layout.dbu
    per_cell: dict = {}
    unmapped: dict = {}
    for item in report.each_item():
        rule = report.category_by_id(item.category_id()).name()
        box = _marker_box(item)
        hits = [] if box is None else [
            s for s in pl.spots if s[1].to_dtype(dbu).overlaps(box) or s[1].to_dtype(dbu).touches(box)]
        owners = [s for s in hits if s[2] in ("alone", "array")] or hits
        if not owners:
            unmapped[rule] = unmapped.get(rule, 0) + 1
        for name, _, tag in owners:
            section = "alone" if tag in ("alone", "tap") else "array"
            d = per_cell.setdefault(name, {"alone": {}, "array": {}})[section]
            d[rule] = d.get(rule, 0) + 1
    return per_cell, unmapped


def gallery_result():
    """The gallery run as a whole: exit, rules, markers outside every placement, run problems."""
    return tools.build("signoff", "drc", "_gallery.json")
