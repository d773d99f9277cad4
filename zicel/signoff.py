"""Sign-off with the kit's own decks: DRC over one gallery layout, LVS per cell.

DRC: the kit's run_drc.py starts slowly, so every cell is checked in ONE run
over build/drc/gallery.gds, which holds
  - each cell standing between two TAP cells (a lone tapless cell breaks
    LU.a / LU.b by construction), and
  - the abutment array: every ordered pair of cells, each upright and
    mirrored, side by side (an Euler circuit over the pairs), in rows that
    alternate upright / flipped and share their rails, with a TAP at least
    every tap_pitch_max.
Each marker is mapped back to the placements it touches.

LVS: each cell between two TAPs (the taps tie the bulks to VDD / VSS), top
cell named like the cell, against the table's CDL (never from the layout).
"""
from __future__ import annotations

import json

import klayout.db as db

from . import gen, kit, netlist, tools
from .cells import Cell, get, names
from .errors import ZicelError
from .template import TEMPLATE as T

UM = 1000  # dbu per um


def _load(layout: db.Layout, name: str) -> db.Cell:
    """Read build/gds/NAME.gds into LAYOUT (once) and return the cell."""
    if layout.has_cell(name):
        return layout.cell(name)
    path = gen.gds_path(name)
    if not path.exists():
        raise ZicelError(f"{path} is missing; run `zicel gen {name}` first")
    layout.read(str(path))
    return layout.cell(name)


def _width(layout: db.Layout, cell: db.Cell) -> int:
    bnd = layout.layer(189, 4)
    return db.Region(cell.begin_shapes_rec(bnd)).bbox().width()


class Placer:
    """Places cells on rows; remembers where each placement went."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.layout, self.top, self.spots = layout, top, []

    def put(self, name: str, x: int, y: int, mirror_x=False, flip_row=False, tag="") -> int:
        c = _load(self.layout, name)
        w = _width(self.layout, c)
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

    tw = _width(layout, _load(layout, tap))
    place(tap, False)
    since_tap = x
    prev = None
    for name, m in walk:
        w = _width(layout, _load(layout, name))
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
    tools.kit()
    run_dir = tools.build("drc", "run")
    layout, pl = build_gallery(cells)
    gallery = tools.build("drc", "gallery.gds")
    layout.write(str(gallery))
    say(f"drc: gallery of {len(cells)} cells, {len(pl.spots)} placements -> {gallery}")
    res = kit.run_drc(gallery, "GALLERY", run_dir)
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


LVS_HOST = "INV_1"  # the device cell a device-less cell (TAP, FILL) is checked beside


def tapped_layout(cell: Cell) -> db.Layout:
    """CELL between two TAPs, flattened, top cell named CELL. A cell without
    devices stands beside LVS_HOST: the kit deck extracts nothing from a
    device-less cell, but a short or a missing tie there breaks the host."""
    layout = db.Layout()
    layout.dbu = 1.0 / UM
    top = layout.create_cell(cell.name + "__tapped")
    pl = Placer(layout, top)
    row = [LVS_HOST] if not cell.devices else []
    if cell.kind != "tap":
        row.append(cell.name)
    x = pl.put("TAP", 0, 0)
    for name in row:
        x += pl.put(name, x, 0)
    pl.put("TAP", x, 0)
    top.flatten(-1, True)  # prunes the placed cells
    top.name = cell.name
    return layout


def lvs_schematic(cell: Cell) -> str:
    """The table CDL; for a device-less cell, the host's devices under its name."""
    if cell.devices:
        return netlist.cdl(cell)
    host = get(LVS_HOST)
    return netlist.cdl(Cell(name=cell.name, kind=cell.kind, pins=host.pins, devices=host.devices))


def lvs_cell(cell: Cell) -> dict:
    run_dir = tools.build("lvs", cell.name)
    run_dir.mkdir(exist_ok=True)
    gds = run_dir / f"{cell.name}.gds"
    cdl = run_dir / f"{cell.name}.cdl"
    for old in run_dir.glob("*"):
        old.unlink()
    try:
        tapped_layout(cell).write(str(gds))
    except ZicelError as e:
        return {"cell": cell.name, "match": False, "why": str(e)}
    tools.write_atomic(cdl, lvs_schematic(cell))
    try:
        r = kit.run_lvs(gds, cdl, cell.name, run_dir)
    except ZicelError as e:
        return {"cell": cell.name, "match": False, "why": str(e)}
    return {"cell": cell.name, "match": r["match"], "why": r["why"], "log": r["log"], "extracted": r["extracted"]}


def lvs(cells: list[Cell], say=print) -> list[str]:
    tools.kit()
    errors = []

    def progress(cell, res):
        tools.write_atomic(tools.build("signoff", "lvs", f"{cell.name}.json"), json.dumps(res, indent=1))
        say(f"  {cell.name:14s} {'match' if res['match'] else 'FAIL ' + res['why']}")
        if not res["match"]:
            errors.append(f"{cell.name}: LVS {res['why']}")

    tools.parallel(lvs_cell, cells, progress)
    say(f"lvs: {len(cells) - len(errors)}/{len(cells)} cells match their table CDL")
    return errors


def kit_areas() -> dict:
    """MACRO -> area (um^2) from the kit's sg13g2_stdcell LEF."""
    lef = tools.kit() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    areas, name = {}, None
    for line in lef.read_text().splitlines():
        f = line.split()
        if f[:1] == ["MACRO"]:
            name = f[1]
        elif f[:1] == ["SIZE"] and name:
            areas[name] = float(f[1]) * float(f[3])
    return areas


def _result(kind: str, name: str) -> dict | None:
    p = tools.BUILD / "signoff" / kind / f"{name}.json"
    return json.loads(p.read_text()) if p.exists() else None


def report() -> str:
    """reports/signoff.md from build/signoff/*/CELL.json (missing results show as 'not run')."""
    kit = kit_areas()
    rows = ["| cell | devices | width (sites) | area (um^2) | DRC | LVS | pins | kit peer | kit area (um^2, 1.2 V) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for name in names():
        cell = get(name)
        spec_file = tools.BUILD / "spec" / f"{name}.json"
        width = json.loads(spec_file.read_text())["width"] if spec_file.exists() else None
        d, l, p = _result("drc", name), _result("lvs", name), _result("pins", name)
        drc_s = "not run" if d is None else ("clean" if d["clean"] else "FAIL")
        lvs_s = "not run" if l is None else ("match" if l["match"] else "FAIL")
        pin_s = "not run" if p is None else (
            ("pass" if p["pass"] else "FAIL")
            + (" (" + ", ".join(f"{q['pin']} {len(q['sites'])}" for q in p["pins"]) + " sites)" if p["pins"] else ""))
        area = f"{width * T.height:.2f}" if width else "-"
        sites = f"{round(width / T.site_width)}" if width else "-"
        peer = cell.kit_peer or "-"
        peer_area = f"{kit[peer]:.2f}" if peer in kit else "-"
        rows.append(f"| {name} | {len(cell.devices)} | {sites} | {area} | {drc_s} | {lvs_s} | {pin_s} | {peer} | {peer_area} |")
    text = ("# Sign-off\n\nRegenerate: `zicel gen all && zicel drc all && zicel lvs all && zicel pins all && zicel report`.\n"
            "DRC: kit run_drc.py --no_density with the extra rules, each cell between two TAPs and in the"
            " abutment array. LVS: kit run_lvs.py against the table CDL. Pins: >= 2 on-grid Via1 sites per signal pin.\n\n"
            + "\n".join(rows) + "\n")
    tools.write_atomic(tools.REPORTS / "signoff.md", text)
    return text
