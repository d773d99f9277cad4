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


def prepare(cell: Cell) -> kit.LvsJob | str:
    """build/lvs/CELL/: the tapped layout and the table CDL -> the kit LVS job, or why not."""
    run_dir = tools.build("lvs", cell.name, ".keep").parent
    for old in run_dir.glob("*"):
        if old.is_file():
            old.unlink()
    gds = run_dir / f"{cell.name}.gds"
    cdl = run_dir / f"{cell.name}.cdl"
    try:
        tapped_layout(cell).write(str(gds))
    except ZicelError as e:
        return str(e)
    tools.write_atomic(cdl, lvs_schematic(cell))
    return kit.LvsJob(gds, cdl, cell.name, run_dir)


def lvs_cells(cells: list[Cell], say=print) -> list[dict]:
    """Kit LVS of every cell of CELLS (kit.run_lvs_many: the kit deck over many cells in a few
    KLayout processes) -> one result per cell: {cell, match, why, log, extracted, key}."""
    jobs = [prepare(c) for c in cells]
    runs = iter(kit.run_lvs_many([j for j in jobs if not isinstance(j, str)], label="lvs", say=say))
    out = []
    for cell, job in zip(cells, jobs):
        r = {"error": job} if isinstance(job, str) else next(runs)
        if "error" in r:
            out.append({"cell": cell.name, "match": False, "why": r["error"]})
        else:
            out.append({"cell": cell.name, "match": r["match"], "why": r["why"], "log": r["log"],
                        "extracted": r["extracted"], "key": key(cell)})
    return out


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
    """Kit LVS of CELLS: a cell whose stored result (result()) was made from what it is now is
    not run again (the fault sweep and the sign-off share these runs); the others run in
    lvs_cells. Results in build/signoff/lvs/CELL.json; error lines for the cells that fail."""
    kit.root()
    kept = {c.name: r for c in cells if (r := result(c))}
    fresh = iter(lvs_cells([c for c in cells if c.name not in kept], say))
    errors = []
    for cell in cells:
        res = kept.get(cell.name)
        if res is None:
            res = next(fresh)
            tools.write_atomic(tools.build("signoff", "lvs", f"{cell.name}.json"), json.dumps(res, indent=1))
        say(f"  {cell.name:14s} {'match' if res['match'] else 'FAIL ' + res['why']}")
        if not res["match"]:
            errors.append(f"{cell.name}: LVS {res['why']}")
    say(f"lvs: {len(cells) - len(errors)}/{len(cells)} cells match their table CDL"
        + (f" ({len(kept)} results kept: made from the same drawing, CDL and kit deck)" if kept else ""))
    return errors
