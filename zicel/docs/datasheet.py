"""`zicel datasheet CELL|all`: one page per cell, docs/cells/CELL.md, and the index
docs/cells/README.md.

Every figure is read, never computed again: the picture (reports/cells/CELL.png,
`zicel show`), the devices and the function (the table, zicel.logic: the
statetable for a state-holding output), the area (the drawing spec,
zicel.layout.geometry), pin capacitance, delay, transition, internal energy and
leakage from each committed Liberty in lib/ (characterise.reader.parse_cells;
a cell a Liberty lacks is "not characterised yet" there), tau and the MTBF terms
from build/tau/CELL_CORNER.json when present, else from reports/tau.md.

This view is drawn last: it reads what the later stages committed (Liberty, tau),
so it imports their readers (the one view that does).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from .. import cells as cells_mod
from .. import corners, tools
from ..cells import Cell
from ..characterise.checks import bilinear
from ..characterise.reader import parse_cells
from ..characterise.config import LIB_DIR, LIBRARY
from ..layout import geometry
from ..layout.show import PX_PER_UM, picture_path
from ..logic import Logic, SetReset, evaluate, is_state_holding
from ..metastability.config import F_C, F_D, T_S
from ..template import TEMPLATE

DOCS = tools.ROOT / "docs" / "cells"
TYP_SLEW = 0.1     # ns, input slew (20-80 %) of the typical point: a grid value of every table
TYP_LOAD = 0.02    # pF, output load of the typical point (about four INV_1 inputs): a grid value of x1, x2, x4
NOT_YET = "not characterised yet"
TAU_CMD = "zicel tau {cell} --corner tt,ss"


def command(cell: str) -> str:
    return f"zicel datasheet {cell}"


# --- sources ------------------------------------------------------------------------------
def libraries(lib_dir: Path = LIB_DIR) -> list[tuple[str, Path, dict]]:
    """(corner, file, parse_cells) of every lib/LIBRARY_*.lib, in the corners' table order
    (a file whose name no corner has keeps its own name as the corner)."""
    by_name = {f"{LIBRARY}_{c.lib_name}": n for n, c in corners.CORNERS.items()}
    order = list(corners.CORNERS)
    found = [(by_name.get(p.stem, p.stem.removeprefix(f"{LIBRARY}_")), p)
             for p in sorted(Path(lib_dir).glob(f"{LIBRARY}_*.lib"))]
    found.sort(key=lambda cp: (order.index(cp[0]) if cp[0] in order else len(order), cp[0]))
    return [(c, p, parse_cells(p.read_text())) for c, p in found]


def tau_results(name: str, tau_md: Path | None = None, build: Path | None = None) -> list[dict]:
    """Tau of NAME per corner: build/tau/NAME_CORNER.json (zicel tau) when present, else the
    rows of reports/tau.md. Each: corner, tau_ps, g_tv, t_w_ps, mtbf_years, ok, source."""
    build = build or tools.BUILD
    out = []
    for c in corners.CORNERS:
        p = build / "tau" / f"{name}_{c}.json"
        if not p.exists():
            continue
        r = json.loads(p.read_text())
        if "error" in r:
            continue
        t = r["terms"]
        ok = r["fit"]["ok"] and r["bisection"]["monotone"]
        out.append({"corner": c, "tau_ps": t["tau"] * 1e12, "g_tv": t["g_tv"], "t_w_ps": t["t_w"] * 1e12,
                    "mtbf_years": t["mtbf_years"], "ok": ok, "source": f"build/tau/{p.name}"})
    if out:
        return out
    tau_md = tau_md or tools.REPORTS / "tau.md"
    if not tau_md.exists():
        return []
    for line in tau_md.read_text().splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(f) < 11 or f[0] != name or f[5].startswith(("FAIL", "-")) or f[3] == "-":
            continue
        try:
            out.append({"corner": f[3].split()[0], "tau_ps": float(f[5].split()[0]), "g_tv": float(f[8]),
                        "t_w_ps": float(f[9]), "mtbf_years": float(f[10]), "ok": "(!)" not in f[5],
                        "source": "reports/tau.md"})
        except ValueError:
            continue
    return out


# --- page sections --------------------------------------------------------------------------
def function_lines(cell: Cell) -> list[str]:
    if not cell.outputs:
        return ["No logic pins: a physical cell (rails only)."]
    lg = Logic(cell)
    L = []
    for out, f in lg.funcs.items():
        if not isinstance(f, SetReset):
            L.append(f"- `{out} = {f}`")
            continue
        L.append(f"- `{out}` holds state: goes 1 while `{f.set}`, 0 while `{f.reset}` (reset wins), else keeps"
                 " its value (zicel/logic.py).")
    if lg.state_outs:
        for out in lg.state_outs:
            ins, rows = lg.statetable(out)
            L += ["", f"Statetable of `{out}` (as in the Liberty; N = no change):", "",
                  "| " + " | ".join(ins.split()) + f" | {out} next |", "|" + "---|" * (len(ins.split()) + 1)]
            for r in rows:
                vec, nxt = r.split(" : - : ")
                L.append("| " + " | ".join(vec.split()) + f" | {nxt} |")
    if [o for o in lg.funcs if o not in lg.state_outs] and lg.inputs:
        outs = [o for o in lg.funcs if o not in lg.state_outs]
        L += ["", "Truth table:", "", "| " + " | ".join(lg.inputs + outs) + " |",
              "|" + "---|" * (len(lg.inputs) + len(outs))]
        for vec in lg.vectors():
            e = lg.env(vec)
            L.append("| " + " | ".join([str(v) for v in vec] + [str(evaluate(lg.funcs[o], e)) for o in outs]) + " |")
    return L


def device_lines(cell: Cell) -> list[str]:
    if not cell.devices:
        return ["No transistors."]
    L = ["| device | role | model | W (um) | L (um) | fingers | drain | gate | source | bulk |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for d in cell.devices:
        L.append(f"| {d.name} | {d.role or '-'} | {d.model} | {d.w:g} | {d.l:g} | {d.ng} | {d.d} | {d.g} | {d.s} |"
                 f" {'VSS' if d.type == 'nmos' else 'VDD'} |")
    return L


def _missing(name: str, libs) -> list[str]:
    miss = [(c, p) for c, p, parsed in libs if name not in parsed]
    return [f"- {c}: {NOT_YET} (`{p.relative_to(tools.ROOT) if p.is_relative_to(tools.ROOT) else p}`"
            f" has no `{name}`; `zicel lib --corner {c}`)" for c, p in miss]


def pin_lines(cell: Cell, have) -> list[str]:
    if not cell.pins:
        return ["Only the rails VDD and VSS."]
    head = "| pin | direction | " + " | ".join(f"{c}" for c, _ in have) + " |"
    L = [f"Input: capacitance (fF, Liberty `capacitance`); output: `max_capacitance` (fF). "
         "Rails VDD, VSS.", "", head, "|---|---|" + "---|" * len(have)]
    for pin, direction in cell.pins.items():
        vals = []
        for _, c in have:
            a = c["pins"].get(pin, {})
            key = "capacitance" if direction == "input" else "max_capacitance"
            vals.append(f"{a[key] * 1e3:.3f}" if key in a else "-")
        L.append(f"| {pin} | {direction} | " + " | ".join(vals) + " |")
    return L


def arc_rows(cell: Cell, have) -> list[tuple[str, list]]:
    """(label 'A -> Q rise', [(delay ps, transition ps, energy fJ) or None per corner])."""
    keys = []
    for _, c in have:
        for (rel, out), t in c["timing"].items():
            for edge in ("rise", "fall"):
                if f"cell_{edge}" in t and (rel, out, edge) not in keys:
                    keys.append((rel, out, edge))
    order = {p: i for i, p in enumerate(cell.pins)}
    keys.sort(key=lambda k: (order.get(k[1], 99), order.get(k[0], 99), k[2] != "rise"))
    rows = []
    for rel, out, edge in keys:
        vals = []
        for _, c in have:
            t = c["timing"].get((rel, out), {})
            if f"cell_{edge}" not in t:
                vals.append(None)
                continue
            p = c["power"].get((rel, out), {}).get(f"{edge}_power")
            vals.append((bilinear(*t[f"cell_{edge}"], TYP_SLEW, TYP_LOAD) * 1e3,
                         bilinear(*t[f"{edge}_transition"], TYP_SLEW, TYP_LOAD) * 1e3,
                         bilinear(*p, TYP_SLEW, TYP_LOAD) * 1e3 if p else None))
        rows.append((f"{rel} -> {out} {edge}", vals))
    return rows


def timing_lines(cell: Cell, have) -> list[str]:
    rows = arc_rows(cell, have)
    if not rows:
        return ["No timing arcs."]
    L = [f"At input slew {TYP_SLEW * 1e3:g} ps (20-80 %) and output load {TYP_LOAD * 1e3:g} fF, a grid point of every "
         "table (so these are the Liberty's own entries): delay 50 %-50 % (ps) / output transition 20-80 % (ps) / "
         "internal energy (fJ; the Liberty's internal_power, V x pF).", "",
         "| arc | " + " | ".join(c for c, _ in have) + " |", "|---|" + "---|" * len(have)]
    for label, vals in rows:
        cells = ["-" if v is None else f"{v[0]:.1f} / {v[1]:.1f} / " + ("-" if v[2] is None else f"{v[2]:.1f}")
                 for v in vals]
        L.append(f"| {label} | " + " | ".join(cells) + " |")
    return L


def leakage_lines(have) -> list[str]:
    states = []
    for _, c in have:
        states += [w for w, _ in c["leakage_states"] if w not in states]
    L = ["Leakage power (pW): VDD x the DC supply current; `cell` is the Liberty's cell_leakage_power.", "",
         "| state | " + " | ".join(c for c, _ in have) + " |", "|---|" + "---|" * len(have),
         "| cell | " + " | ".join("-" if c["leakage"] is None else f"{c['leakage']:.4g}" for _, c in have) + " |"]
    for w in states:
        L.append(f"| `{w}` | " + " | ".join(next((f"{v:.4g}" for ww, v in c["leakage_states"] if ww == w), "-")
                                              for _, c in have) + " |")
    return L


def tau_lines(cell: Cell, tau_md: Path | None = None) -> list[str]:
    res = tau_results(cell.name, tau_md)
    if not res:
        return [f"Not measured yet: `{TAU_CMD.format(cell=cell.name)}` (reports/tau.md, `zicel tau all`)."]
    L = [f"MTBF = exp(t_s / tau) / (t_w f_c f_d) with t_s = {T_S * 1e9:g} ns, f_c = {F_C / 1e6:g} MHz, "
         f"f_d = {F_D / 1e6:g} MHz (reports/tau.md: method, bench, fit). (!) marks a fit or bisection below "
         "acceptance.", "",
         "| corner | tau (ps) | g_tv (V/s) | t_w (ps) | MTBF (years) | source |", "|---|---|---|---|---|---|"]
    for r in res:
        L.append(f"| {r['corner']} | {r['tau_ps']:.1f}{'' if r['ok'] else ' (!)'} | {r['g_tv']:.3g} | "
                 f"{r['t_w_ps']:.3g} | {r['mtbf_years']:.2g} | {r['source']} |")
    return L


# --- pages ----------------------------------------------------------------------------------
def size(cell: Cell) -> tuple[float, float]:
    w = geometry.spec(cell)["width"]
    return w, w * TEMPLATE.height


def page(cell: Cell, libs, tau_md: Path | None = None) -> str:
    have = [(c, parsed[cell.name]) for c, _, parsed in libs if cell.name in parsed]
    w, area = size(cell)
    pic = picture_path(cell.name)
    L = [f"# {cell.name}", "",
         f"Generated by `{command(cell.name)}` from cells/{cell.name}.yaml, lib/*.lib and the tau results; "
         "do not edit. [All cells](README.md).", ""]
    L += ([f"![{cell.name}](../../reports/cells/{cell.name}.png)", "",
           f"Layout (`zicel show {cell.name}`: {PX_PER_UM} px/um, the kit's layer colours, legend on the right).", ""]
          if pic.exists() else [f"No picture yet: `zicel gen {cell.name} && zicel show {cell.name}`.", ""])
    L += ["## Function", "", *function_lines(cell), "",
          "## Area", "", f"{w:.2f} x {TEMPLATE.height:.2f} um = {area:.3f} um^2 "
          f"({round(w / TEMPLATE.site_width)} sites of {TEMPLATE.site_width} x {TEMPLATE.height} um)."
          + ("".join(f" Liberty {c}: {p['area']:g} um^2." for c, p in have[:1] if p["area"] is not None)), "",
          "## Schematic", "", "From the table (bulk: VSS for sg13_hv_nmos, VDD for sg13_hv_pmos).", "",
          *device_lines(cell), ""]
    missing = _missing(cell.name, libs)
    L += ["## Characterisation", "",
          "Corners in lib/: " + (", ".join(f"{c} (`{p.name}`)" for c, p, _ in libs) or "none") + ".", ""]
    if missing:
        L += ["Not in every Liberty:", "", *missing, ""]
    if have:
        L += ["### Pins", "", *pin_lines(cell, have), "", "### Delay, transition, energy", "",
              *timing_lines(cell, have), "", "### Leakage", "", *leakage_lines(have), ""]
    else:
        L += [f"Pins, timing, energy and leakage: {NOT_YET}.", ""]
    if is_state_holding(cell):
        L += ["## Metastability", "", *tau_lines(cell, tau_md), ""]
    if cell.notes:
        L += ["## Notes (from the table)", "", re.sub(r"\s+", " ", cell.notes).strip(), ""]
    return "\n".join(L)


def summary(cell: Cell) -> str:
    if not cell.outputs:
        return cell.kind
    funcs = Logic(cell).funcs
    return "; ".join(f"{o}: set {f.set}, reset {f.reset}" if isinstance(f, SetReset) else f"{o} = {f}"
                     for o, f in funcs.items())


def index(cell_list: list[Cell], libs) -> str:
    L = ["# Cell datasheets", "",
         f"Generated by `{command('all')}`; do not edit. One page per cell: layout picture, function, area, "
         "devices, pin capacitance, delay / transition / energy at a typical point and leakage at every corner "
         "in lib/, tau and MTBF terms for the state-holding cells.", "",
         "| cell | function | size (um) | pins | characterised at |", "|---|---|---|---|---|"]
    for cell in cell_list:
        w, _ = size(cell)
        at = [c for c, _, parsed in libs if cell.name in parsed]
        L.append(f"| [{cell.name}]({cell.name}.md) | {summary(cell).replace('|', '&#124;')} | "
                 f"{w:.2f} x {TEMPLATE.height:.2f} | {', '.join(cell.pins) or '-'} | {', '.join(at) or NOT_YET} |")
    return "\n".join(L) + "\n"


def write(cell_list: list[Cell], out_dir: Path | None = None, lib_dir: Path = LIB_DIR, say=print) -> list[Path]:
    """docs/cells/CELL.md of each cell of CELL_LIST and the index of every cell; -> the pages written."""
    out_dir = out_dir or DOCS
    libs = libraries(lib_dir)
    written = []
    for cell in cell_list:
        p = out_dir / f"{cell.name}.md"
        tools.write_atomic(p, page(cell, libs))
        at = [c for c, _, parsed in libs if cell.name in parsed]
        say(f"  {cell.name:14s} {p} ({', '.join(at) if at else NOT_YET})")
        written.append(p)
    tools.write_atomic(out_dir / "README.md", index([cells_mod.get(n) for n in cells_mod.names()], libs))
    say(f"datasheet: {len(written)} pages and the index in {out_dir}")
    return written
