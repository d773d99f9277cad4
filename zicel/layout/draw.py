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


def draw_cell(cell: Cell) -> str:
    """Write build/{spec,gds,cdl,spice}/CELL.*; return '' or an error line."""
    out = gds_path(cell.name)
    out.unlink(missing_ok=True)
    tools.build("gds", f"{cell.name}.key").unlink(missing_ok=True)
    try:
        spec = geometry.spec(cell)
    except ZicelError as e:
        return str(e)
    spec_file = tools.build("spec", f"{cell.name}.json")
    tools.write_atomic(spec_file, json.dumps(spec, indent=1))
    log = tools.build("log", f"gen_{cell.name}.log")
    rc = kit.run([tools.tool("klayout"), "-zz", "-r", str(tools.MACROS / "place.rb"),
                    "-rd", f"spec={spec_file}", "-rd", f"out={out}"], log)
    if rc != 0 or not out.exists():
        out.unlink(missing_ok=True)
        return f"{cell.name}: placer failed (exit {rc}); see {log}"
    tools.write_atomic(tools.build("cdl", f"{cell.name}.cdl"), netlist.cdl(cell))
    tools.write_atomic(tools.build("spice", f"{cell.name}.spice"), netlist.spice(cell))
    tools.write_atomic(tools.build("gds", f"{cell.name}.key"), key(cell))
    return ""


def draw(cells: list[Cell], say=print) -> list[str]:
    tools.tool("klayout")
    kit.root()
    errors = []

    def progress(cell, err):
        say(f"  {cell.name:14s} {'FAIL (the reason is printed once, at the end)' if err else 'ok'}")
        if err:
            errors.append(err)

    tools.parallel(draw_cell, cells, progress)
    say(f"gen: {len(cells) - len(errors)}/{len(cells)} cells written to {tools.BUILD / 'gds'}")
    return errors
