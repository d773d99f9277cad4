"""`zicel gen`: table -> drawing spec -> GDS (KLayout Ruby placer), CDL, SPICE."""
from __future__ import annotations

import json

from .. import kit, netlist, tools
from ..cells import Cell
from ..errors import ZicelError
from . import geometry


def gds_path(name: str):
    return tools.build("gds", f"{name}.gds")


# everything a drawing is made from, besides the cell's own table
DRAWING_CODE = [tools.ROOT / "zicel" / f for f in ("cells.py", "template.py", "layout/geometry.py", "netlist.py")] + \
    [tools.MACROS / "place.rb"]


def key(cell: Cell) -> str:
    """Content key of CELL's drawing and netlists: its table, the drawing code, the kit's PCells."""
    return tools.digest(cell.path, *DRAWING_CODE, kit.pcell_key())


def current(cell: Cell) -> bool:
    """build/gds/CELL.gds was drawn from what key(cell) hashes now."""
    k = tools.build("gds", f"{cell.name}.key")
    return gds_path(cell.name).exists() and k.exists() and k.read_text() == key(cell)


def draw_cells(cells: list[Cell], say=print) -> list[str]:
    """Write build/{spec,gds,cdl,spice}/CELL.* of every cell of CELLS (the placer, macros/place.rb,
    run for all of them in a few KLayout processes: kit.run_batch) -> an error line per cell, ''
    for a cell drawn."""
    out: dict = {}
    jobs = []
    for cell in cells:
        gds = gds_path(cell.name)
        gds.unlink(missing_ok=True)
        tools.build("gds", f"{cell.name}.key").unlink(missing_ok=True)
        try:
            spec = geometry.spec(cell)
        except ZicelError as e:
            out[cell.name] = str(e)
            continue
        spec_file = tools.build("spec", f"{cell.name}.json")
        tools.write_atomic(spec_file, json.dumps(spec, indent=1))
        jobs.append((cell, ({"spec": str(spec_file), "out": str(gds)}, tools.build("spec", f"{cell.name}.status.json"))))
    status = kit.run_batch(tools.MACROS / "place.rb", [j for _, j in jobs], "gen", say, mode="-zz") if jobs else []
    for (cell, _), st in zip(jobs, status):
        gds = gds_path(cell.name)
        if not st["done"] or not gds.exists():
            gds.unlink(missing_ok=True)
            out[cell.name] = f"{cell.name}: placer failed ({st.get('error', 'no GDS written')})"
            continue
        tools.write_atomic(tools.build("cdl", f"{cell.name}.cdl"), netlist.cdl(cell))
        tools.write_atomic(tools.build("spice", f"{cell.name}.spice"), netlist.spice(cell))
        tools.write_atomic(tools.build("gds", f"{cell.name}.key"), key(cell))
        out[cell.name] = ""
    return [out[c.name] for c in cells]


def draw_cell(cell: Cell) -> str:
    """Write build/{spec,gds,cdl,spice}/CELL.*; return '' or an error line."""
    return draw_cells([cell], say=lambda *_: None)[0]


def draw(cells: list[Cell], say=print) -> list[str]:
    tools.tool("klayout")
    kit.root()
    errors = []
    for cell, err in zip(cells, draw_cells(cells, say)):
        say(f"  {cell.name:14s} {'FAIL (the reason is printed once, at the end)' if err else 'ok'}")
        if err:
            errors.append(err)
    say(f"gen: {len(cells) - len(errors)}/{len(cells)} cells written to {tools.BUILD / 'gds'}")
    return errors
