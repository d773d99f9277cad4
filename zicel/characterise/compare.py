"""reports/compare.md: each cell of the library beside its kit peer (the table's
`kit_peer`, an sg13g2_stdcell cell) on one bench, plus the kit's own Liberty and
the paper's 65 nm Table I for context. Ratios, not verdicts.

    write_report()      -> reports/compare.md (`zicel compare`)
    measure()           -> the figures (dict), also in build/compare/compare.json

Bench: zicel.characterise's own benches, run on both sides with the same method.
  ours  the Magic R+C netlist (C-only for leakage), cornerMOShv.lib mos_tt,
        3.3 V, 25 C (the tt Liberty's corner);
  kit   the kit's schematic netlist (libs.ref/sg13g2_stdcell/spice, a run-time
        copy of the needed subcircuits in build/compare/), cornerMOSlv.lib
        mos_tt, 1.2 V, 25 C (the kit's typ_1p20V_25C Liberty's corner).
FO4 point of each side: load = 4 x the input capacitance of that side's INV_1
(charge method, zicel.PinCapBench); input slew = the output transition
(20-80 %, mean of rise and fall) of that INV_1 driving that load, iterated from
FO4_SLEW0 until it changes by less than FO4_TOL (the slew an FO4 chain has).
Each cell then runs zicel.TimingBench at its side's FO4 point:
  delay   mean over the cell's arcs (50 %-50 %), rise and fall; for the kit
          latch the D->Q arcs (GATE open: the transparent path, the one that
          plays the C-element's input -> Q); its GATE->Q arcs are listed apart;
  energy  internal energy per output transition (VDD energy over the step minus
          C_load VDD^2 on a rising output), mean over the same arcs;
  leakage mean over the reachable states, DC (zicel.LeakageBench).
Area: ours width x row height (the Liberty's), the kit's from its Liberty.
"""
from __future__ import annotations

import json
import re
import statistics
from pathlib import Path

from .. import cells as cells_mod
from .. import corners, kit, tools
from ..cells import Cell
from ..corners import Corner
from ..errors import ZicelError
from ..logic import Logic
from ..verify import extract
from .bench import EXTERNAL, run_job
from .checks import bilinear
from .config import lib_cells
from .leakage import LeakageBench
from .pincap import PinCapBench
from .timing import TimingBench
from .writer import area

KIT_LIB_NAME = "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CORNER = corners.KIT["tt"]
OUR_CORNER = "tt"
KIT_INV = "sg13g2_inv_1"
OUR_INV = "INV_1"
FANOUT = 4
FO4_SLEW0 = 0.1           # ns, first guess of the FO4 slew
FO4_TOL = 0.01            # relative change of the slew that ends the iteration
REPORT = tools.REPORTS / "compare.md"
# Moreira et al., Table I (65 nm, paper 000 in the references): t_pd ps,
# e_dyn fJ, p_leak uW, area um2 of the topologies this library builds
PAPER_TABLE_I = {
    "CMA_STD": (53.35, 7.90, 0.52, 4.16), "CMA_INV": (51.70, 10.70, 0.51, 5.20),
    "CMA_2XW": (90.05, 7.92, 0.52, 5.01), "CSU_STD": (44.82, 8.37, 0.47, 5.72),
    "CSU_INV": (47.79, 6.70, 0.50, 6.76), "CSU_2XW": (53.83, 7.20, 0.50, 6.24),
    "CVB_STD": (37.15, 9.36, 0.49, 6.76), "CVB_INV": (40.36, 12.20, 0.53, 8.32),
    "CMO_STD": (40.09, 7.94, 0.48, 7.28), "CMO_INV": (73.25, 7.22, 0.48, 8.32),
}


# --- the kit's Liberty --------------------------------------------------------------
def kit_lib_path() -> Path:
    p = kit.root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIB_NAME
    if not p.exists():
        raise ZicelError(f"{p} missing: the kit's typical 1.2 V Liberty")
    return p


def group(text: str, head: str) -> str | None:
    """Body of the first Liberty group whose header matches regex HEAD (braces balanced)."""
    m = re.search(head + r"\s*\{", text)
    if not m:
        return None
    depth, i = 1, m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return text[m.end():i - 1]


def groups(text: str, head: str) -> list[str]:
    out, pos = [], 0
    while (body := group(text[pos:], head)) is not None:
        out.append(body)
        pos += text[pos:].index(body) + len(body)
    return out


def kit_cell_lib(name: str) -> str:
    body = group(kit_lib_path().read_text(), rf"\n  cell \({name}\)")
    if body is None:
        raise ZicelError(f"{kit_lib_path()}: no cell {name}")
    return body


def table(body: str, kind: str) -> tuple[list, list, list]:
    t = group(body, rf"\b{kind} \(\w+\)")
    fl = lambda s: [float(x) for x in s.split(",")]  # noqa: E731
    i1 = fl(re.search(r'index_1 \("([^"]*)"\)', t).group(1))
    i2 = fl(re.search(r'index_2 \("([^"]*)"\)', t).group(1))
    rows = [fl(r) for r in re.findall(r'"([^"]*)"', t.split("values", 1)[1])]
    return i1, i2, rows


def kit_lib_figures(name: str, pins: list[str], slew: float, load: float) -> dict:
    """The kit Liberty's delay, internal energy (pJ) of the arcs from PINS,
    bilinear at (slew ns, load pF); its leakage (pW), area, pin capacitances."""
    body = kit_cell_lib(name)
    delays, energies = [], []
    for pin_body in groups(body, r"\bpin \(\w+\)"):
        if '"output"' not in pin_body:
            continue
        for t in groups(pin_body, r"\btiming \(\)"):
            if re.search(r'related_pin : "(\w+)"', t).group(1) in pins:
                delays += [bilinear(*table(t, k), slew, load) for k in ("cell_rise", "cell_fall")]
        for t in groups(pin_body, r"\binternal_power \(\)"):
            rel = re.search(r'related_pin : "(\w+)"', t)
            if rel and rel.group(1) in pins:
                energies += [bilinear(*table(t, k), slew, load) for k in ("rise_power", "fall_power")]
    caps = {m.group(1): float(m.group(2)) for m in re.finditer(
        r"\bpin \((\w+)\) \{[^{}]*?\bcapacitance : ([-0-9.e]+);", body)}
    return {"delay": statistics.mean(delays) if delays else None,
            "energy": statistics.mean(energies) if energies else None,
            "leakage": float(re.search(r"cell_leakage_power : ([-0-9.e]+);", body).group(1)),
            "area": float(re.search(r"\barea : ([-0-9.e]+);", body).group(1)), "caps": caps}


def kit_cell(name: str) -> Cell:
    """The kit cell as a zicel Cell: pins in its .subckt order, directions and
    logic from the kit Liberty (a latch group -> set / reset on its state)."""
    ports = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)", kit.stdcell_subckt(name), re.M | re.I).group(1).split()
    body = kit_cell_lib(name)
    pins, logic = {}, {}
    latch = group(body, r"\blatch \(\"?\w+\"?,\s*\"?\w+\"?\)")
    for p in ports:
        if p in ("VDD", "VSS"):
            continue
        pb = group(body, rf"\bpin \({p}\)")
        if pb is None:
            raise ZicelError(f"{kit_lib_path().name}: {name} has no pin {p}")
        pins[p] = "output" if '"output"' in pb else "input"
        fn = re.search(r'function : "([^"]*)"', pb)
        if pins[p] == "output":
            if latch is not None:
                en = re.search(r'enable : "(\w+)"', latch).group(1)
                d = re.search(r'data_in : "(\w+)"', latch).group(1)
                logic[p] = {"set": f"{en} & {d}", "reset": f"{en} & !{d}"}
            else:
                logic[p] = fn.group(1).replace("*", "&").replace("+", "|")   # Liberty's AND / OR
    kind = "tie" if not any(v == "input" for v in pins.values()) else "core"
    return Cell(name=name, kind=kind, pins=pins, logic=logic)


def register_kit(names: list[str]) -> list[Cell]:
    """Kit cells as Cells, their subcircuits copied into build/compare/ for the benches."""
    path = tools.build("compare", "kit_cells.spice")
    tools.write_atomic(path, f"* run-time copy from {kit.stdcell_spice()}\n" + "".join(kit.stdcell_subckt(n) for n in names))
    for n in names:
        EXTERNAL[n] = path
    return [kit_cell(n) for n in names]


# --- bench ------------------------------------------------------------------------
def run(jobs: list, c: Corner, tag: str) -> list:
    return tools.parallel(lambda j: run_job(j, c, tag)[0], jobs)


def fo4(inv: Cell, c: Corner, tag: str) -> dict:
    """FO4 point of a side: load from INV's input capacitance, slew by iteration."""
    pc = run(PinCapBench.jobs(inv, c), c, tag)[0][0]["pins"]["A"]
    cin = (pc["rise"]["charge"] + pc["fall"]["charge"]) / 2
    load, slew, trail = FANOUT * cin, FO4_SLEW0, []
    while True:
        r = run([TimingBench.job(inv, c, load, (slew,), tag="_fo4")], c, tag)[0][0]["arcs"]
        new = statistics.mean(a["trans"] for a in r.values())
        trail.append(round(new, 6))
        if abs(new - slew) <= FO4_TOL * slew:
            return {"cin": cin, "load": load, "slew": new, "iterations": trail}
        slew = new


def cell_figures(cell: Cell, c: Corner, point: dict, tag: str, pins: list[str] | None = None) -> dict:
    """Delay / transition / energy means over the arcs from PINS (all if None) at
    the FO4 POINT; leakage mean over states. Ties: leakage only."""
    out: dict = {}
    arcs = Logic(cell).arcs()
    if arcs:
        job = TimingBench.job(cell, c, point["load"], (point["slew"],), tag="_fo4")
        res = run([job], c, tag)[0][0]["arcs"]
        main = [a.key for a in arcs if pins is None or a.pin in pins]
        other = [a.key for a in arcs if a.key not in main]
        for name, keys in (("main", main), ("other", other)):
            if keys:
                out[name] = {q: statistics.mean(res[k][q] for k in keys) for q in ("delay", "trans", "energy")}
                out[name]["arcs"] = keys
    lk = run(LeakageBench.jobs(cell, c), c, tag)[0][0]["states"]
    out["leakage"] = statistics.mean(x["power"] for x in lk)
    return out


def pairs() -> list[tuple[Cell, str]]:
    """Every cell with devices and a kit peer (fills and TAP have neither)."""
    return [(c, c.kit_peer) for c in lib_cells() if c.devices and c.kit_peer]


def measure(say=print) -> dict:
    cl = pairs()
    kit_names = sorted({k for _, k in cl} | {KIT_INV})
    kits = {k.name: k for k in register_kit(kit_names)}
    ours_c = corners.corner(OUR_CORNER)
    extract.ensure_extracted([c for c, _ in cl], say)
    inv = cells_mod.get(OUR_INV)
    res = {"ours_fo4": fo4(inv, ours_c, "compare_ours"), "kit_fo4": fo4(kits[KIT_INV], KIT_CORNER, "compare_kit")}
    say(f"compare: FO4 ours {res['ours_fo4']['slew'] * 1e3:.1f} ps / {res['ours_fo4']['load'] * 1e3:.2f} fF,"
        f" kit {res['kit_fo4']['slew'] * 1e3:.1f} ps / {res['kit_fo4']['load'] * 1e3:.2f} fF")
    res["kit"] = {}
    for k in kit_names:
        pins = ["D"] if Logic(kits[k]).state_outs else None
        f = cell_figures(kits[k], KIT_CORNER, res["kit_fo4"], "compare_kit", pins)
        f["lib"] = kit_lib_figures(k, pins or kits[k].inputs, res["kit_fo4"]["slew"], res["kit_fo4"]["load"])
        res["kit"][k] = f
    res["ours"] = {}
    for c, _ in cl:
        f = cell_figures(c, ours_c, res["ours_fo4"], "compare_ours")
        f["area"] = area(c)
        res["ours"][c.name] = f
        say(f"compare: {c.name} done")
    tools.write_atomic(tools.build("compare", "compare.json"), json.dumps(res, indent=1, sort_keys=True))
    return res


# --- report -------------------------------------------------------------------------
def ratio(a, b) -> str:
    return f"{a / b:.3g}" if a is not None and b else "-"


def f3(x, scale=1.0) -> str:
    return "-" if x is None else f"{x * scale:.3g}"


def write_report(path: Path = REPORT, say=print) -> Path:
    res = measure(say)
    o, k = res["ours_fo4"], res["kit_fo4"]
    L = ["# Library cells beside the kit's sg13g2_stdcell", "",
         "Generated by `zicel compare` (zicel/characterise/compare.py; method in its docstring). Ratios, not"
         " verdicts: a 3.3 V thick-oxide cell (L 0.45 um) and a 1.2 V core cell (L 0.13 um) answer different"
         " needs; the ratios say how much the 3.3 V domain costs.", "",
         "## Bench", "",
         f"- Ours: Magic R+C netlist (C-only for leakage), cornerMOShv.lib mos_tt, 3.3 V, 25 C. Kit: its"
         f" schematic netlist (no wiring parasitics), cornerMOSlv.lib mos_tt, 1.2 V, 25 C. Same benches"
         f" (zicel.characterise: ideal PWL input, ideal C load, delay 50-50 %, transition 20-80 %).",
         f"- FO4 point of each side: load = {FANOUT} x its INV_1 input capacitance (charge method); input"
         f" slew = that INV_1's own output transition at that load, iterated to {FO4_TOL * 100:g} %.",
         f"  - ours: C_in(INV_1) {o['cin'] * 1e3:.3f} fF -> load {o['load'] * 1e3:.2f} fF, slew"
         f" {o['slew'] * 1e3:.1f} ps (iterations {', '.join(f'{x * 1e3:.1f}' for x in o['iterations'])} ps)",
         f"  - kit: C_in(sg13g2_inv_1) {k['cin'] * 1e3:.3f} fF -> load {k['load'] * 1e3:.2f} fF, slew"
         f" {k['slew'] * 1e3:.1f} ps (iterations {', '.join(f'{x * 1e3:.1f}' for x in k['iterations'])} ps);"
         f" the kit Liberty says C_in {res['kit'][KIT_INV]['lib']['caps'].get('A', 0) * 1e3:.3f} fF",
         "- delay and internal energy per output transition: mean over the cell's arcs, rise and fall;"
         " for sg13g2_dlhq_1 the D->Q arcs (GATE open), its GATE->Q below. Leakage: DC, mean over the"
         " reachable states. Area: width x height (ours 4.62 um rows, the kit's 3.78 um).",
         "- kit Liberty: the kit's own typ_1p20V_25C tables, bilinear at the kit's FO4 point (reference for"
         " the bench: its schematic-netlist figures should sit near them).", "",
         "## Side by side", "",
         "| ours | kit | area um2 ours / kit / ratio | delay ps ours / kit / ratio | kit Liberty delay ps |"
         " energy fJ ours / kit / ratio | kit Liberty energy fJ | leakage pW ours / kit / ratio | kit Liberty leakage pW |",
         "|---|---|---|---|---|---|---|---|---|"]
    for name, f in res["ours"].items():
        kn = cells_mod.get(name).kit_peer
        kf = res["kit"][kn]
        om, km = f.get("main", {}), kf.get("main", {})
        L.append(f"| {name} | {kn} | {f['area']:.2f} / {kf['lib']['area']:.2f} / {ratio(f['area'], kf['lib']['area'])} |"
                 f" {f3(om.get('delay'), 1e3)} / {f3(km.get('delay'), 1e3)} / {ratio(om.get('delay'), km.get('delay'))} |"
                 f" {f3(kf['lib']['delay'], 1e3)} |"
                 f" {f3(om.get('energy'), 1e3)} / {f3(km.get('energy'), 1e3)} / {ratio(om.get('energy'), km.get('energy'))} |"
                 f" {f3(kf['lib']['energy'], 1e3)} |"
                 f" {f3(f['leakage'])} / {f3(kf['leakage'])} / {ratio(f['leakage'], kf['leakage'])} |"
                 f" {f3(kf['lib']['leakage'])} |")
    lat = res["kit"]["sg13g2_dlhq_1"].get("other")
    if lat:
        L += ["", f"sg13g2_dlhq_1 GATE->Q at the kit FO4 point: delay {lat['delay'] * 1e3:.1f} ps, energy"
              f" {lat['energy'] * 1e3:.3g} fJ ({', '.join(lat['arcs'])})."]
    L += ["", "## Context: the paper's 65 nm Table I (never a pass mark)", "",
          "Moreira et al., Table I (65 nm, their own sizing and bench): mean t_pd, e_dyn, p_leak, area,"
          " beside ours at our FO4 point. Different node, supply, load and definitions: context only.", "",
          "| cell | t_pd ps 65 nm / ours | e_dyn fJ 65 nm / ours | p_leak 65 nm (uW) / ours (pW) | area um2 65 nm / ours |",
          "|---|---|---|---|---|"]
    for key, (tpd, edyn, pleak, area) in PAPER_TABLE_I.items():
        f = res["ours"].get(f"C2_{key}")
        if f:
            L.append(f"| C2_{key} | {tpd:g} / {f['main']['delay'] * 1e3:.1f} | {edyn:g} / {f['main']['energy'] * 1e3:.3g} |"
                     f" {pleak:g} / {f['leakage']:.3g} | {area:g} / {f['area']:.2f} |")
    tools.write_atomic(path, "\n".join(L) + "\n")
    say(f"compare: wrote {path}")
    return path

