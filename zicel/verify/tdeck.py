"""`zicel tdeck`: run the template deck (decks/template.drc) on each cell.

The deck takes every dimension from build/template.json (written here from
zicel.template, the same JSON `zicel template json` prints). Per cell it writes
build/signoff/tdeck/CELL.lyrdb (markers, open it in KLayout) and
build/signoff/tdeck/CELL.json ({"cell": ..., "violations": {rule: count}}).
"""
from __future__ import annotations

import json
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import kit, tools
from ..cells import Cell
from ..layout.draw import gds_path
from ..template import template_json

DECK = tools.DECKS / "template.drc"


def read_lyrdb(path: Path) -> tuple[dict, dict]:
    """({rule: item count} for every category, {rule: description})."""
    root = ET.parse(path).getroot()
    counts: dict = {}
    descr: dict = {}

    def walk(cats, prefix=""):
        for c in cats.findall("category"):
            name = prefix + (c.findtext("name") or "")
            counts.setdefault(name, 0)
            descr[name] = c.findtext("description") or ""
            sub = c.find("categories")
            if sub is not None:
                walk(sub, name + ".")

    cats = root.find("categories")
    if cats is not None:
        walk(cats)
    items = root.find("items")
    for it in (items.findall("item") if items is not None else []):
        name = (it.findtext("category") or "").strip().strip("'")
        counts[name] = counts.get(name, 0) + 1
    return counts, descr


def run_many(items: list[tuple[Path, str, str, Path]], template: Path, label: str = "tdeck", say=print) -> list:
    """The deck on each (GDS, top cell, kind, report) of ITEMS, many per KLayout process
    (kit.run_batch) -> per item {rule: markers} from its report (read_lyrdb), or the reason it
    did not run (a str: no GDS or top cell, an error in the deck, no report)."""
    out: list = [None] * len(items)
    todo = []
    for k, (gds, top, kind, report) in enumerate(items):
        report.parent.mkdir(parents=True, exist_ok=True)
        report.unlink(missing_ok=True)
        why = kit.layout_input_error(gds, top)
        if why:
            out[k] = f"{top}: template deck not run: {why}"
        else:
            todo.append(k)
    status = kit.run_batch(DECK, [({"input": str(items[k][0]), "topcell": items[k][1], "template": str(template),
                                    "report": str(items[k][3]), "kind": items[k][2]},
                                   items[k][3].with_suffix(".status.json")) for k in todo], label, say)
    for k, st in zip(todo, status):
        top, report = items[k][1], items[k][3]
        if not st["done"]:
            out[k] = f"{top}: template deck failed to run ({st['error']})"
        elif not report.exists():
            out[k] = f"{top}: template deck wrote no report {report}"
        else:
            out[k] = read_lyrdb(report)
    return out


def result(cell: Cell, got) -> dict:
    """{"cell", "violations", "errors", "lyrdb"} of CELL from run_many's GOT; writes CELL.json."""
    out = tools.build("signoff", "tdeck", f"{cell.name}.lyrdb")
    res = {"cell": cell.name, "violations": {}, "errors": [], "lyrdb": str(out)}
    if isinstance(got, str):
        res["errors"].append(got)
        return res
    counts, descr = got
    res["violations"] = dict(sorted(counts.items()))
    for rule, n in sorted(counts.items()):
        if n:
            what = descr.get(rule, "").split(" : ", 1)[-1]
            res["errors"].append(f"{cell.name}: {rule} x{n} ({what}); open {out}")
    tools.write_atomic(out.with_suffix(".json"),
                       json.dumps({"cell": cell.name, "violations": res["violations"]}, indent=1) + "\n")
    return res


def run_cells(cells: list[Cell], template: Path, say=print) -> list[dict]:
    """The deck on every generated cell of CELLS (build/gds), a few KLayout processes for all."""
    for c in cells:
        tools.build("signoff", "tdeck", f"{c.name}.json").unlink(missing_ok=True)
    got = run_many([(gds_path(c.name), c.name, c.kind, tools.build("signoff", "tdeck", f"{c.name}.lyrdb"))
                    for c in cells], template, say=say)
    return [result(c, g) for c, g in zip(cells, got)]


def tdeck(cells: list[Cell], say=print) -> list[str]:
    tools.tool("klayout")
    kit.root()
    template = template_json()
    errors: list[str] = []
    results = run_cells(cells, template, say)
    for cell, res in zip(cells, results):
        bad = {r: n for r, n in res["violations"].items() if n}
        if res["errors"] and not bad:
            status = "ERROR " + res["errors"][0]
        elif bad:
            status = "FAIL " + ", ".join(f"{r} x{n}" for r, n in bad.items())
        else:
            status = "ok"
        say(f"  {cell.name:14s} {status}")
        errors.extend(res["errors"])
    passed = sum(1 for r in results if not r["errors"])
    say(f"tdeck: {passed}/{len(cells)} cells pass the template deck; reports in {tools.BUILD / 'signoff' / 'tdeck'}")
    return errors
