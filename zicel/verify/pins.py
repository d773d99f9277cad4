"""`zicel pins`: the pin deck (decks/pins.rb) over generated cells.

Every signal pin must hold at least two on-grid Via1 sites (PIN.a), keep its
Metal1 out of the rail keep-out bands (PIN.b) and carry its label on a
Metal1.pin shape (PIN.c) that lies on Metal1 drawing (PIN.d). Here we add
PIN.e: every pin of the cell table has a label in the GDS and every signal
label is a pin of the table. All numbers come from the template, passed to
the deck as build/template.json.
"""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as db

from .. import kit, tools
from ..cells import Cell
from ..errors import ZicelError
from ..layout.draw import gds_path
from ..template import template_json

DECK = tools.DECKS / "pins.rb"


def check_gds(gds, topcell: str, out=None, template=None) -> dict:
    """Run the pin deck on any GDS (a cell or a routed block); return its result.

    The result dict has 'pins' (per pin: 'pin', 'label', 'count', 'sites',
    'errors'), 'errors' (rule, pin, message, where), 'pass', and 'json' /
    'lyrdb' / 'log' paths. Raises ZicelError if the deck could not run.
    """
    gds = Path(gds)
    if not gds.exists():
        raise ZicelError(f"{gds}: no such GDS")
    out = Path(out) if out else tools.build("signoff", "pins", f"{topcell}.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    log = out.with_suffix(".log")
    tmpl = Path(template) if template else template_json()
    rc = kit.run([tools.tool("klayout"), "-b", "-r", str(DECK), "-rd", f"input={gds}",
                    "-rd", f"topcell={topcell}", "-rd", f"template={tmpl}", "-rd", f"out={out}"], log)
    if rc not in (0, 1) or not out.exists():
        raise ZicelError(f"{topcell}: pin deck failed to run (exit {rc}); see {log}")
    res = json.loads(out.read_text())
    if (rc == 0) != bool(res.get("pass")):
        raise ZicelError(f"{topcell}: pin deck exit {rc} disagrees with {out}; see {log}")
    res.update(json=str(out), log=str(log), gds=str(gds))
    return res


def check_many(gds: Path, topcells: list[str], folder: Path) -> dict[str, dict]:
    """The pin deck on several top cells of one GDS in one run -> {top cell: result}
    (FOLDER/TOP.json each). Raises ZicelError if the deck could not run."""
    folder.mkdir(parents=True, exist_ok=True)
    for t in topcells:
        (folder / f"{t}.json").unlink(missing_ok=True)
    log = folder / "pins.log"
    rc = kit.run([tools.tool("klayout"), "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd",
                  f"topcell={','.join(topcells)}", "-rd", f"template={template_json()}", "-rd", f"out={folder}"], log)
    missing = [t for t in topcells if not (folder / f"{t}.json").exists()]
    if rc not in (0, 1) or missing:
        raise ZicelError(f"{gds.name}: pin deck failed to run (exit {rc}, no result for {len(missing)} cells); see {log}")
    out = {t: json.loads((folder / f"{t}.json").read_text()) for t in topcells}
    if (rc == 0) != all(r["pass"] for r in out.values()):
        raise ZicelError(f"{gds.name}: pin deck exit {rc} disagrees with its results; see {log}")
    for t, r in out.items():
        r.update(json=str(folder / f"{t}.json"), log=str(log), gds=str(gds))
    return out


def table_check(cell: Cell, res: dict) -> dict:
    """RES (the deck's result on CELL) with the table cross-check PIN.e added, its JSON rewritten."""
    labelled = {p["pin"] for p in res["pins"]}
    extra = []
    for name in cell.pins:
        if name not in labelled:
            extra.append({"rule": "PIN.e", "pin": name, "message": f"table pin {name} has no Metal1.text label"})
    for name in sorted(labelled - set(cell.pins)):
        extra.append({"rule": "PIN.e", "pin": name, "message": f"label {name} is not a pin of the cell table"})
    if extra:
        res["errors"] += extra
        res["pass"] = False
        tools.write_atomic(Path(res["json"]), json.dumps(res, indent=1))
    res["cell"] = cell.name
    return res


def check_cell(cell: Cell, gds: Path | None = None, out: Path | None = None) -> dict:
    """Deck result for one generated cell (or GDS, a copy of it), with the table
    cross-check (PIN.e)."""
    gds = gds or gds_path(cell.name)
    if not gds.exists():
        return {"cell": cell.name, "fatal": f"{cell.name}: no {gds}; run `zicel gen {cell.name}` first"}
    try:
        res = check_gds(gds, cell.name, out=out)
    except ZicelError as e:
        return {"cell": cell.name, "fatal": str(e)}
    return table_check(cell, res)


def check_cells(cells: list[Cell], tag: str) -> list[dict]:
    """check_cell for each of CELLS in one run of the deck: the cells' GDS merged into
    build/signoff/pins/TAG.gds (each cell a top cell), results build/signoff/pins/CELL.json."""
    folder = tools.build("signoff", "pins", ".keep").parent
    layout = db.Layout()
    have = []
    for c in cells:
        if gds_path(c.name).exists():
            layout.read(str(gds_path(c.name)))
            have.append(c)
    out = {c.name: {"cell": c.name, "fatal": f"{c.name}: no {gds_path(c.name)}; run `zicel gen {c.name}` first"}
           for c in cells if c not in have}
    if have:
        gds = folder / f"{tag}.gds"
        layout.write(str(gds))
        try:
            res = check_many(gds, [c.name for c in have], folder)
            out.update({c.name: table_check(c, res[c.name]) for c in have})
        except ZicelError as e:
            out.update({c.name: {"cell": c.name, "fatal": str(e)} for c in have})
    return [out[c.name] for c in cells]


def summary(res: dict) -> str:
    if res.get("fatal"):
        return "FAIL " + res["fatal"]
    if not res["pins"] and not res["errors"]:
        return "no signal pins  ok"
    counts = "  ".join(f"{p['pin']}: {p['count']}" for p in res["pins"])
    rules = sorted({e["rule"] for e in res["errors"]})
    return f"{counts}  {'ok' if res['pass'] else 'FAIL ' + ','.join(rules)}"


def error_lines(res: dict) -> list[str]:
    if res.get("fatal"):
        return [res["fatal"]]
    return [f"{res['cell']}: pin {e['pin']} {e['rule']}: {e['message']}; open {res['json']}"
            f" (markers {res.get('lyrdb')} over {res['gds']})" for e in res["errors"]]


def pins(cells: list[Cell], say=print) -> list[str]:
    """The pin deck on every cell of CELLS: tools.jobs() KLayout runs, a share of the cells each."""
    tools.tool("klayout")
    kit.root()
    template_json()
    errors: list[str] = []
    n = max(1, min(tools.jobs(), len(cells)))
    shares = [cells[k::n] for k in range(n)]
    got = {r["cell"]: r for rs in tools.parallel(lambda k: check_cells(shares[k], f"cells_{k}"), range(n))
           for r in rs}
    results = [got[c.name] for c in cells]
    for cell, res in zip(cells, results):
        say(f"  {cell.name:14s} {summary(res)}")
        errors.extend(error_lines(res))
    ok = sum(1 for r in results if not r.get("fatal") and r["pass"])
    say(f"pins: {ok}/{len(cells)} cells pass; results in {tools.BUILD / 'signoff' / 'pins'}")
    return errors
