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


def run_cell(cell: Cell, template: Path) -> dict:
    """Run the deck on one cell; return {"cell", "violations", "errors", "lyrdb"}."""
    out = tools.build("signoff", "tdeck", f"{cell.name}.lyrdb")
    res_file = out.with_suffix(".json")
    log = tools.build("log", f"tdeck_{cell.name}.log")
    for f in (out, res_file):
        f.unlink(missing_ok=True)
    gds = gds_path(cell.name)
    result = {"cell": cell.name, "violations": {}, "errors": [], "lyrdb": str(out)}
    if not gds.exists():
        result["errors"].append(f"{cell.name}: no {gds}; run `zicel gen {cell.name}` first")
        return result
    rc = kit.run([tools.tool("klayout"), "-b", "-r", str(DECK),
                    "-rd", f"input={gds}", "-rd", f"topcell={cell.name}",
                    "-rd", f"template={template}", "-rd", f"report={out}",
                    "-rd", f"kind={cell.kind}"], log, timeout=600)
    if rc != 0 or not out.exists():
        result["errors"].append(f"{cell.name}: template deck failed to run (exit {rc}); see {log}")
        return result
    counts, descr = read_lyrdb(out)
    result["violations"] = dict(sorted(counts.items()))
    for rule, n in sorted(counts.items()):
        if n:
            what = descr.get(rule, "").split(" : ", 1)[-1]
            result["errors"].append(f"{cell.name}: {rule} x{n} ({what}); open {out}")
    tools.write_atomic(res_file, json.dumps({"cell": cell.name, "violations": result["violations"]}, indent=1) + "\n")
    return result


def tdeck(cells: list[Cell], say=print) -> list[str]:
    tools.tool("klayout")
    kit.root()
    template = template_json()
    errors: list[str] = []

    def progress(cell, res):
        bad = {r: n for r, n in res["violations"].items() if n}
        if res["errors"] and not bad:
            status = "ERROR " + res["errors"][0]
        elif bad:
            status = "FAIL " + ", ".join(f"{r} x{n}" for r, n in bad.items())
        else:
            status = "ok"
        say(f"  {cell.name:14s} {status}")
        errors.extend(res["errors"])

    results = tools.parallel(lambda c: run_cell(c, template), cells, progress)
    passed = sum(1 for r in results if not r["errors"])
    say(f"tdeck: {passed}/{len(cells)} cells pass the template deck; reports in {tools.BUILD / 'signoff' / 'tdeck'}")
    return errors
