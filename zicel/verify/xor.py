"""`zicel xor`: is any of our cells a copy of a kit cell?

Each cell (build/gds/CELL.gds) is compared on Activ 1/0, GatPoly 5/0 and
Metal1 8/0 with EVERY cell of every GDS under $PDK_ROOT/ihp-sg13g2/libs.ref
(sg13g2_stdcell, sg13g2_io, sg13g2_pr, every sg13g2_sram macro file: leaf
cells and top cells alike). Kit cells with no shape on any of the three
layers are counted and skipped (they have nothing to copy).

A pair is EQUAL when the XOR of all three layers is empty under one of the
alignments tried:
  * `origin`: both cells as drawn, origins on top of each other;
  * for each of the 4 orientations R0, R180, M0 (mirror in x), M90 (mirror
    in y) of the kit cell: its bounding-box lower-left corner moved onto ours,
    once for the box of the three layers together and once for each layer's
    own box (so a copy shifted by any offset is still caught).

Fast exit for equality: a pair can only be equal under an alignment if, on
every layer, the kit cell's (transformed, shifted) bounding box is exactly
ours; the boxes come from the hierarchy without flattening, so the 100-million
-shape SRAM macros cost nothing. Only pairs that pass it are XORed for the
equality verdict (and the XOR, not the boxes, decides).

Nearest kit cell (for scale, in reports/xor.md): among sg13g2_stdcell, the
library a user compares with (over every kit library the search cost 95 % of
the run: 1,272 XORs for C2_CMA_INV against 80), the smallest XOR area / union
area over all pairs and alignments, found exactly by branch and bound. Per layer XOR >= |area_kit -
area_ours|, and ratio = 2X / (S + X) (S the summed areas, X the summed XOR)
grows with X, so 2D / (S + D) with D = sum |area_kit - area_ours| is a lower
bound; kit cells are visited in order of that bound and the search stops when
the bound reaches the best ratio found. Merged areas of the kit cells are
computed hierarchically (DeepShapeStore) once and cached in
build/signoff/xor/kit_index.json (keyed by the kit files' content).
"""
from __future__ import annotations

import json
import multiprocessing
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from .. import cells as cells_mod
from .. import kit, tools
from ..errors import ZicelError
from ..layout.draw import gds_path
from ..layout.place import read_top

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
DBU = 0.001                                   # common grid (um per unit)
ORIENTS = {"R0": db.Trans.R0, "R180": db.Trans.R180, "M0": db.Trans.M0, "M90": db.Trans.M90}
STDCELL = "sg13g2_stdcell"


def kit_gds_files() -> list[Path]:
    return sorted((kit.root() / "libs.ref").glob("*/gds/*.gds"))


def _lib_label(path: Path) -> str:
    lib = path.parent.parent.name
    return lib if path.stem == lib else f"{lib}/{path.stem}"


def _scale(layout: db.Layout) -> db.ICplxTrans:
    return db.ICplxTrans(layout.dbu / DBU)


def _box(b: db.Box, s: db.ICplxTrans) -> list | None:
    if b.empty():
        return None
    b = b.transformed(s)
    return [b.left, b.bottom, b.right, b.top]


# ---------------------------------------------------------------- kit index

def _index_key(files: list[Path]) -> str:
    """Content key of the index: the kit GDS files themselves, this module, the layers and grid."""
    return tools.digest(Path(__file__), DBU, LAYERS, *files)


def build_index(files: list[Path] | None = None, cache: Path | None = None) -> dict:
    """Per kit cell: file, library label, name, per-layer bbox (DBU units) and
    merged area (um^2). Cached in CACHE (default build/signoff/xor/kit_index.json)."""
    files = kit_gds_files() if files is None else [Path(f) for f in files]
    if not files:
        raise ZicelError(f"no kit GDS under {kit.root() / 'libs.ref'}; is PDK_ROOT the IHP kit?")
    cache = cache or tools.build("signoff", "xor", "kit_index.json")
    key = _index_key(files)
    if cache.exists():
        try:
            old = json.loads(cache.read_text())
            if old.get("key") == key:
                return old
        except (ValueError, OSError):
            pass
    cells, empty = [], 0
    for f in files:
        ly = db.Layout()
        ly.read(str(f))
        s = _scale(ly)
        dss = db.DeepShapeStore()
        lis = {n: ly.find_layer(*ld) for n, ld in LAYERS.items()}
        for c in ly.each_cell():
            if c.name.startswith("$$$CONTEXT_INFO"):
                continue
            boxes, areas = {}, {}
            for n, li in lis.items():
                b = c.bbox_per_layer(li) if li is not None else db.Box()
                boxes[n] = _box(b, s)
                areas[n] = 0.0 if b.empty() else db.Region(c.begin_shapes_rec(li), dss).area() * ly.dbu ** 2
            if not any(boxes.values()):
                empty += 1
                continue
            cells.append({"file": str(f), "lib": _lib_label(f), "cell": c.name, "bbox": boxes, "area": areas})
    index = {"key": key, "files": [str(f) for f in files], "cells": cells, "empty_skipped": empty}
    tools.write_atomic(cache, json.dumps(index))
    return index


# ------------------------------------------------------------ comparisons

def flat_regions(layout: db.Layout, cell: db.Cell) -> dict:
    s = _scale(layout)
    out = {}
    for n, ld in LAYERS.items():
        li = layout.find_layer(*ld)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[n] = r.transformed(s).merged()
    return out


_KIT_LAYOUTS: dict = {}
_KIT_REGIONS: dict = {}


def _kit_regions(entry: dict) -> dict:
    key = (entry["file"], entry["cell"])
    if key not in _KIT_REGIONS:
        ly = _KIT_LAYOUTS.get(entry["file"])
        if ly is None:
            ly = _KIT_LAYOUTS[entry["file"]] = db.Layout()
            ly.read(entry["file"])
        _KIT_REGIONS[key] = flat_regions(ly, ly.cell(entry["cell"]))
    return _KIT_REGIONS[key]


def _union_box(boxes: dict) -> db.Box:
    u = db.Box()
    for b in boxes.values():
        if b:
            u += db.Box(*b)
    return u


def alignments(ours: dict, kit: dict) -> list[tuple[str, db.Trans]]:
    """(name, transformation of the kit cell) pairs, from per-layer boxes."""
    out = [("origin", db.Trans())]
    seen = {(0, 0, 0)}
    refs = [("bbox", _union_box(ours), _union_box(kit))]
    refs += [(n, db.Box(*ours[n]), db.Box(*kit[n])) for n in LAYERS if ours[n] and kit[n]]
    for oname, o in ORIENTS.items():
        ot = db.Trans(o)
        for rname, ob, kb in refs:
            if ob.empty() or kb.empty():
                continue
            kbt = kb.transformed(ot)
            d = ob.p1 - kbt.p1
            t = db.Trans(o, d.x, d.y)
            k = (t.rot, t.disp.x, t.disp.y)
            if k in seen:
                continue
            seen.add(k)
            out.append((f"{oname}, lower-left of {rname}", t))
    return out


def boxes_match(ours: dict, kit: dict, t: db.Trans) -> bool:
    """Fast exit: equal cells have, on every layer, the same box."""
    for n in LAYERS:
        a, b = ours[n], kit[n]
        if (a is None) != (b is None):
            return False
        if a is not None and db.Box(*b).transformed(t) != db.Box(*a):
            return False
    return True


def xor_areas(ours: dict, kit: dict, t: db.Trans) -> dict:
    """Per-layer XOR area (um^2) of our regions and the kit regions under T."""
    return {n: (ours[n] ^ kit[n].transformed(t)).area() * DBU ** 2 for n in LAYERS}


def _bound(a: dict, k: dict) -> float:
    d = sum(abs(k[n] - a[n]) for n in LAYERS)
    s = sum(k[n] + a[n] for n in LAYERS)
    return 0.0 if s + d == 0 else 2 * d / (s + d)


def nearest(ours: dict, obox: dict, oarea: dict, entries: list) -> tuple[dict | None, int]:
    """Exact minimum of XOR / union over ENTRIES and alignments (branch and bound)."""
    best, visited = None, 0
    for e in sorted(entries, key=lambda e: _bound(oarea, e["area"])):
        if best is not None and _bound(oarea, e["area"]) >= best["ratio"]:
            break
        visited += 1
        kr = _kit_regions(e)
        for name, t in alignments(obox, e["bbox"]):
            x = xor_areas(ours, kr, t)
            xs = sum(x.values())
            union = (sum(oarea.values()) + sum(e["area"].values()) + xs) / 2
            ratio = xs / union if union else 0.0
            if best is None or ratio < best["ratio"]:
                best = {"lib": e["lib"], "file": e["file"], "cell": e["cell"], "alignment": name,
                        "ratio": ratio, "xor_um2": xs, "union_um2": union, "xor_per_layer_um2": x}
    return best, visited


def compare(layout: db.Layout, cell: db.Cell, index: dict) -> dict:
    """Compare one cell with every kit cell of INDEX; see the module docstring."""
    s = _scale(layout)
    ours = flat_regions(layout, cell)
    obox = {n: _box(cell.bbox_per_layer(li), s) if (li := layout.find_layer(*ld)) is not None else None
            for n, ld in LAYERS.items()}
    oarea = {n: ours[n].area() * DBU ** 2 for n in LAYERS}
    equal, bbox_exits, exact = [], 0, 0
    # equality: boxes first, XOR only where the boxes agree
    for e in index["cells"]:
        cands = [(name, t) for name, t in alignments(obox, e["bbox"]) if boxes_match(obox, e["bbox"], t)]
        if not cands:
            bbox_exits += 1
            continue
        kr = _kit_regions(e)
        for name, t in cands:
            exact += 1
            x = xor_areas(ours, kr, t)
            if sum(x.values()) == 0:
                equal.append({"lib": e["lib"], "cell": e["cell"], "alignment": name})
                break
    std = [e for e in index["cells"] if e["lib"] == STDCELL]
    best_std, visited_std = nearest(ours, obox, oarea, std)
    return {"cell": cell.name, "areas_um2": oarea, "kit_cells": len(index["cells"]),
            "kit_empty_skipped": index.get("empty_skipped", 0), "bbox_exits": bbox_exits,
            "equality_xors": exact,
            "equal": equal, "nearest_stdcell": best_std,
            "nearest_stdcell_xored": visited_std, "pass": not equal}


def compare_gds(gds, topcell: str, index: dict | None = None) -> dict:
    ly, top = read_top(Path(gds), topcell)
    res = compare(ly, top, index if index is not None else build_index())
    res["gds"] = str(gds)
    return res


# ---------------------------------------------------------------- driver

_INDEX: dict | None = None


def _work(name: str) -> dict:
    t0 = time.time()
    try:
        res = compare_gds(gds_path(name), name, _INDEX)
        res["seconds"] = time.time() - t0
    except ZicelError as e:
        return {"cell": name, "fatal": str(e), "pass": False}
    tools.write_atomic(tools.build("signoff", "xor", f"{name}.json"), json.dumps(res, indent=1))
    return res


def _fmt_nearest(n: dict | None) -> tuple[str, str, str, str]:
    if not n:
        return ("-", "-", "-", "-")
    return (f"`{n['cell']}` ({n['lib']})", n["alignment"], f"{n['xor_um2']:.3f}", f"{n['ratio']:.3f}")


def report(results: list[dict], index: dict) -> str:
    lines = ["# XOR against the kit's cells", "",
             "Generated by `zicel xor all`. Each cell's Activ 1/0, GatPoly 5/0 and Metal1 8/0 are XORed "
             f"with all {len(index['cells'])} non-empty cells of the {len(index['files'])} kit GDS files under "
             "`$PDK_ROOT/ihp-sg13g2/libs.ref` (sg13g2_stdcell, sg13g2_io, sg13g2_pr and every sg13g2_sram "
             f"macro, leaf and top cells; {index.get('empty_skipped', 0)} cells with none of the three layers "
             "skipped). Alignments: origins together, and the kit cell in orientations R0 / R180 / M0 / M90 with "
             "its bounding-box lower-left corner (of the three layers together, or of each layer) on ours.", "",
             "*Equal* means an empty XOR on all three layers under some alignment. Pairs whose per-layer "
             "bounding boxes cannot coincide under any alignment are non-equal without an XOR (fast exit); "
             "the rest are XORed. *Nearest* is the sg13g2_stdcell cell with the smallest XOR area / union area (summed over "
             "the three layers), found exactly by branch and bound on the area-difference bound "
             "(see `zicel/verify/xor.py`). Alignment names the kit cell's orientation and which lower-left"
             " corner was put on ours.", "",
             "| cell | equal to a kit cell | nearest sg13g2_stdcell cell | alignment | XOR um^2 | XOR / union "
             "| pairs XORed (equality / nearest) |",
             "|---|---|---|---|---:|---:|---|"]
    for r in results:
        if r.get("fatal"):
            lines.append(f"| {r['cell']} | ERROR: {r['fatal']} | | | | | |")
            continue
        eq = "**YES: " + ", ".join(f"{e['cell']} ({e['lib']})" for e in r["equal"]) + "**" if r["equal"] else "no"
        std = " | ".join(_fmt_nearest(r.get("nearest_stdcell")))
        lines.append(f"| {r['cell']} | {eq} | {std} | {r['equality_xors']} / "
                     f"{r['nearest_stdcell_xored']} |")
    bad = [r["cell"] for r in results if not r.get("pass")]
    lines += ["", f"Result: {len(results) - len(bad)}/{len(results)} cells equal to no kit cell."
              + (f" FAILING: {', '.join(bad)}." if bad else ""), ""]
    return "\n".join(lines)


def stored_results() -> list[dict]:
    """The per-cell results in build/signoff/xor for every cell of the library."""
    out = []
    for n in cells_mod.names():
        p = tools.BUILD / "signoff" / "xor" / f"{n}.json"
        if p.exists():
            out.append(json.loads(p.read_text()))
    return out


def xor(cells, say=print, write_report: bool = True) -> list[str]:
    """XOR every cell with every kit cell; errors name cells equal to a kit cell."""
    global _INDEX
    names = [c.name for c in cells]
    missing = [f"{n}: no {gds_path(n)}; run `zicel gen {n}` first" for n in names if not gds_path(n).exists()]
    for m in missing:
        say(f"  FAIL {m}")
    names = [n for n in names if gds_path(n).exists()]
    say("xor: reading the kit's GDS into an index (cached by content: the first run takes about a minute)")
    with tools.heartbeat("xor: indexing the kit", say):
        _INDEX = build_index()
    say(f"xor: {len(names)} cells x {len(_INDEX['cells'])} kit cells ({len(_INDEX['files'])} kit GDS files)")
    results = []
    workers = max(1, min(tools.jobs(), len(names)))
    ctx = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=ctx) as ex:
        for name, res in zip(names, ex.map(_work, names)):
            if res.get("fatal"):
                say(f"  {name:14s} FAIL {res['fatal']}")
            else:
                verdict = "EQUAL to " + ", ".join(e["cell"] for e in res["equal"]) if res["equal"] else "unique"
                m = res["nearest_stdcell"] or {}
                say(f"  {name:14s} {verdict}; nearest stdcell {m.get('cell')}"
                    f" {m.get('xor_um2', 0):.3f} um^2 ({m.get('ratio', 0):.3f}); {res['seconds']:.1f} s")
            results.append(res)
    errors = list(missing)
    for r in results:
        if r.get("fatal"):
            errors.append(r["fatal"])
        elif r["equal"]:
            e = r["equal"][0]
            errors.append(f"{r['cell']}: equal to kit cell {e['cell']} ({e['lib']}) on Activ/GatPoly/Metal1"
                          f" ({e['alignment']}); see {tools.build('signoff', 'xor', r['cell'] + '.json')}")
    if write_report and set(names) == set(cells_mod.names()):   # the report covers the whole library
        tools.write_atomic(tools.REPORTS / "xor.md", report(stored_results(), _INDEX))
    say(f"xor: {len(names) + len(missing) - len(errors)}/{len(names) + len(missing)} cells equal to no kit cell")
    return errors
