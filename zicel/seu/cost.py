"""C2_DICE_INV against its base topology: weakest-node Qcrit, area, and delay and
energy at the library's FO4 point (zicel.characterise.compare's bench, tt); the
reference paper's 2x Qcrit / 2.15x area / 1.5x power are context, not a target."""
from __future__ import annotations

import json
from pathlib import Path

from .. import cells as cells_mod
from .. import corners, kit, tools
from ..characterise import compare
from ..characterise.writer import area
from ..verify import extract
from .measure import weakest

DICE, BASE = "C2_DICE_INV", "C2_CMA_INV"
PAPER = {"qcrit": 2.0, "area": 2.15, "power": 1.5}


def figures(say=print) -> dict:
    """{cell: {area um2, delay ns, energy pJ (mean over arcs at FO4), leakage}} at tt, cached by content."""
    cl = [cells_mod.get(DICE), cells_mod.get(BASE)]
    extract.ensure_extracted(cl + [cells_mod.get(compare.OUR_INV)], say)
    # keyed by the netlists and the benches' code (the characterise package), as every cache
    key = tools.digest(*(extract.rc_path(c.name) for c in cl + [cells_mod.get(compare.OUR_INV)]),
                       Path(compare.__file__).parent, tools.version("ngspice"), kit.models_key())
    cache = tools.build("seu", "cost.json")
    if cache.exists():
        old = json.loads(cache.read_text())
        if old.get("key") == key:
            return old["cells"]
    c = corners.corner(compare.OUR_CORNER)
    point = compare.fo4(cells_mod.get(compare.OUR_INV), c, "seu_cost")
    out = {}
    for cell in cl:
        f = compare.cell_figures(cell, c, point, "seu_cost")
        out[cell.name] = {"area": area(cell), "delay": f["main"]["delay"], "energy": f["main"]["energy"],
                          "leakage": f["leakage"], "fo4": point}
    tools.write_atomic(cache, json.dumps({"key": key, "cells": out}, indent=1))
    return out


def _ratio(a, b) -> str:
    return "-" if a is None or b is None or not b else f"{a / b:.2f}x"


def lines(got: dict) -> list[str]:
    L = [f"## {DICE} against {BASE}", "",
         f"{DICE}: {BASE}'s input stacks, doubled (two in parallel per node and direction), writing two nodes of a "
         "DICE keeper (the paper's Fig. 5a, cells/C2_DICE_INV.yaml). Delay and energy: mean over the A/B -> Q arcs at the FO4 point of "
         "reports/compare.md's bench (tt, R+C); energy is the internal energy per output transition. The paper's "
         f"{PAPER['qcrit']:g}x Qcrit, {PAPER['area']:g}x area, {PAPER['power']:g}x power (70 nm) are context, "
         "not a pass mark.", ""]
    have = all(got.get((n, c)) for n in (DICE, BASE) for c in ("tt", "ss"))
    if not have:
        return L + ["Not measured yet (`zicel seu all`)."]
    never = [n for n in got[(DICE, "tt")]["nets"]
             if all(r["qcrit"] is None for c in ("tt", "ss") for r in got[(DICE, c)]["results"] if r["net"] == n)]
    L += [f"Nets of {DICE} that no strike up to 1 pC flips, in any memory state at tt or ss: "
          f"{', '.join(never) or 'none'}.", ""]
    f = figures()
    L += [f"| figure | {BASE} | {DICE} | ratio | paper SIL-1 / SIL |", "|---|---|---|---|---|"]
    for c in ("tt", "ss"):
        wb, wd = weakest(got[(BASE, c)]), weakest(got[(DICE, c)])
        qb, qd = (w["qcrit"] if w else None for w in (wb, wd))
        L.append(f"| weakest-node Qcrit {c}, fC | {'-' if qb is None else f'{qb * 1e15:.1f}'} | "
                 f"{'no flip' if qd is None else f'{qd * 1e15:.1f}'} | {_ratio(qd, qb)} | {PAPER['qcrit']:g}x |")
    b, d = f[BASE], f[DICE]
    L.append(f"| area um2 | {b['area']:.2f} | {d['area']:.2f} | {_ratio(d['area'], b['area'])} | {PAPER['area']:g}x |")
    L.append(f"| energy per output transition fJ | {b['energy'] * 1e3:.1f} | {d['energy'] * 1e3:.1f} | "
             f"{_ratio(d['energy'], b['energy'])} | {PAPER['power']:g}x (power) |")
    L.append(f"| delay ps | {b['delay'] * 1e3:.0f} | {d['delay'] * 1e3:.0f} | {_ratio(d['delay'], b['delay'])} | "
             "1.25x / 1.05x (write 0 / 1) |")
    return L
