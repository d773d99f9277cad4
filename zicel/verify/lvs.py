"""Kit LVS of each cell: the cell between two TAPs (the taps tie the bulks to
VDD / VSS), top cell named like the cell, against the table's CDL (never from
the layout). Results build/signoff/lvs/CELL.json."""
from __future__ import annotations

import json

import klayout.db as db

from .. import kit, netlist, tools
from ..cells import Cell, get
from ..errors import ZicelError
from ..layout import draw
from ..layout.place import UM, Placer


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
    return {"cell": cell.name, "match": r["match"], "why": r["why"], "log": r["log"], "extracted": r["extracted"],
            "key": key(cell)}


def key(cell: Cell) -> str:
    """Content key of a cell's kit LVS: its drawing (and TAP's, the LVS host's), its CDL, the kit deck."""
    parts = [draw.key(c) for c in (cell, get("TAP"), get(LVS_HOST) if not cell.devices else cell)]
    return tools.digest(*parts, lvs_schematic(cell), kit.root() / kit.LVS_DIR)


def result(cell: Cell) -> dict | None:
    """The stored kit LVS result of CELL (build/signoff/lvs), if it was made from what key() hashes now."""
    p = tools.BUILD / "signoff" / "lvs" / f"{cell.name}.json"
    r = json.loads(p.read_text()) if p.exists() else None
    return r if r and r.get("key") == key(cell) else None


def lvs(cells: list[Cell], say=print) -> list[str]:
    kit.root()
    errors = []

    def progress(cell, res):
        tools.write_atomic(tools.build("signoff", "lvs", f"{cell.name}.json"), json.dumps(res, indent=1))
        say(f"  {cell.name:14s} {'match' if res['match'] else 'FAIL ' + res['why']}")
        if not res["match"]:
            errors.append(f"{cell.name}: LVS {res['why']}")

    tools.parallel(lvs_cell, cells, progress, label="lvs", say=say)
    say(f"lvs: {len(cells) - len(errors)}/{len(cells)} cells match their table CDL")
    return errors
