"""Planted faults swept over the library: which sign-off check catches each one, and why.

Cuts (cut_sweep): in every state-holding cell, every internal net that the
table draws (its Metal1 wires and contacts; pins and supplies excepted) is cut
out of a copy of the cell between its TAPs, so the net falls apart into its
device strips and gates. Three checks judge each cut, each only by its own
specific finding:
  kit LVS     the cut net is among the schematic nets the LVS database's
              cross-reference could not match (and the layout was extracted);
  netgen      the cut net is among the nets of netgen's mismatch fragments
              (Magic extraction of the cut copy, equal device counts);
  logic proof at tt on the cut copy's Magic R+C netlist: an output settled at
              the wrong rail against the table ("SPICE settled ... table says").
A check that could not run (an ngspice abort, a crash) is recorded as such and
never counts as a catch. A cut that leaves the circuit as it was (the net is
one diffusion strip, or its wire is doubled by device diffusion) matches in
both LVS runs and is listed as "no change".

Pin shifts (pin_sweep): every signal pin of every cell, its Metal1, pin shape
and label moved (y by half a Metal1 pitch either way; x by one grid step and
by half a Metal2 pitch either way), judged by the pin deck.

    zicel faults [CELL|all]   -> build/faults/{cuts,pins}.json, reports/faults.md
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import klayout.db as db

from .. import cells as cells_mod
from .. import kit, logic, netlist, tools
from ..cells import SUPPLIES, Cell
from ..errors import ZicelError
from ..layout import geometry
from ..template import TEMPLATE as T
from . import extract, lvs, pins, proof

REPORT = tools.REPORTS / "faults.md"
CUT_CORNER = "tt"
PIN_SHIFTS = {   # name -> (dx, dy) um
    "y+half": (0.0, T.m1_pitch / 2), "y-half": (0.0, -T.m1_pitch / 2),
    "x+grid": (0.005, 0.0), "x-grid": (-0.005, 0.0),
    "x+half": (T.m2_pitch / 2, 0.0), "x-half": (-T.m2_pitch / 2, 0.0),
}


def folder(*parts: str) -> Path:
    return tools.build("faults", *parts, ".keep").parent


# --- cuts ----------------------------------------------------------------------------
def cut_nets(cell: Cell) -> list[str]:
    """Internal nets the table draws wires or contacts for."""
    return sorted({w["net"] for w in cell.wires} - set(cell.pins) - set(SUPPLIES))


def cut_layout(cell: Cell, net: str) -> db.Layout:
    """CELL between TAPs (lvs.tapped_layout) with every Metal1 wire and contact
    the table draws for NET removed. Needs build/gds/{TAP,CELL}.gds."""
    dr = geometry.Drawing(cell)
    dr.devices()
    k = len(dr.rects)
    for item in cell.wires:
        dr.wire(item)
    cut = [r for r in dr.rects[k:] if r.net == net and r.layer in ("Metal1", "Cont")]
    if not cut:
        raise ZicelError(f"{cell.name}: the table draws no Metal1 wire or contact for net {net!r}; nothing to cut")
    layout = lvs.tapped_layout(cell)
    top = layout.cell(cell.name)
    dx = round(cells_mod.get("TAP").width_sites * T.site_width * 1000)
    for lname in ("Metal1", "Cont"):
        boxes = db.Region()
        for r in cut:
            if r.layer == lname:
                x1, y1, x2, y2 = (round(v * 1000) for v in r.as_list())
                boxes.insert(db.Box(x1 + dx, y1, x2 + dx, y2))
        if boxes.is_empty():
            continue
        li = layout.layer(*geometry.LAYERS[lname])
        kept = db.Region(top.begin_shapes_rec(li)) - boxes
        top.shapes(li).clear()
        top.shapes(li).insert(kept)
    return layout


def lvs_job(layout: db.Layout, cell: Cell, run_dir: Path) -> kit.LvsJob:
    """RUN_DIR (emptied) with LAYOUT (top cell CELL) and the table CDL: a kit LVS job."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    gds, cdl = run_dir / f"{cell.name}.gds", run_dir / f"{cell.name}.cdl"
    layout.write(str(gds))
    tools.write_atomic(cdl, lvs.lvs_schematic(cell))
    return kit.LvsJob(gds, cdl, cell.name, run_dir)


def lvs_of(layout: db.Layout, cell: Cell, run_dir: Path) -> dict:
    """Kit LVS of LAYOUT (top cell CELL) against the table CDL (kit.run_lvs)."""
    j = lvs_job(layout, cell, run_dir)
    return kit.run_lvs(j.gds, j.cdl, j.topcell, j.run_dir)


def named(net: str, names: list[str]) -> bool:
    return net.upper() in {n.upper() for n in names}


def on_net(cell: Cell, net: str) -> set:
    """Names (upper case) of the table devices with a terminal on NET."""
    return {d.name.upper() for d in cell.devices if net in (d.d, d.g, d.s)}


def lvs_verdict(cell: Cell, net: str, r: dict, devices: int) -> dict:
    """DEVICES: what the kit LVS extracts from the intact cell. A cut removes no
    device (it may split a device's fingers onto different nets): fewer means
    the extraction did not see the cell."""
    if r["extracted"] < devices:
        return {"state": "broken", "why": f"extracted {r['extracted']} devices, the intact cell {devices}"}
    if r["match"]:
        return {"state": "match", "why": "netlists match"}
    m = r["mismatch"]
    devs = sorted(on_net(cell, net) & {d.upper() for d in m["devices"]})
    if named(net, m["nets"]) or devs:
        return {"state": "caught", "why": f"unmatched nets {', '.join(m['nets']) or '-'}"
                                          f"{'; devices on ' + net + ': ' + ', '.join(devs) if devs else ''}"
                                          f"; {r['extracted']} devices extracted"}
    return {"state": "other", "why": f"mismatch, but {net} not named (nets {', '.join(m['nets']) or '-'};"
                                     f" devices {', '.join(m['devices']) or '-'})"}


def netgen_verdict(cell: Cell, net: str, match: bool, why: str, report: Path) -> dict:
    m = extract.netgen_mismatch(report)
    if len(m["devices"]) != 2 or m["devices"][0] < m["devices"][1]:
        return {"state": "broken", "why": f"device counts (layout, table) {m['devices'] or 'not reported'}"}
    if match:
        return {"state": "match", "why": "circuits match uniquely"}
    devs = sorted(on_net(cell, net) & {d.upper() for d in m["instances"]})
    if named(net, m["nets"]) or devs:
        return {"state": "caught", "why": f"mismatched nets {', '.join(m['nets']) or '-'}"
                                          f"{'; devices on ' + net + ': ' + ', '.join(devs) if devs else ''};"
                                          f" devices {m['devices'][0]} / {m['devices'][1]}"}
    return {"state": "other", "why": f"{why} ({net} not named)"}


def proof_verdict(cell: Cell, net: str, rc_file: Path, vec, vlog) -> dict:
    errors = []
    try:
        for leak in proof.LEAKS:
            errors += proof.check(cell, CUT_CORNER, rc_file, tag=f"_cut_{net}", vec=vec, vlog=vlog,
                                      leak_to=leak)["errors"]
    except ZicelError as e:          # an abort or a crash: no verdict
        return {"state": "broken", "why": str(e).split(";")[0]}
    spice = [e for e in errors if ": SPICE " in e and "table says" in e]
    if spice:
        return {"state": "caught", "why": spice[0].split(": ", 1)[1] + f" ({len(spice)} samples wrong)"}
    if errors:
        return {"state": "other", "why": errors[0]}
    return {"state": "match", "why": "every step as the table says"}


def cut_one(job) -> dict:
    """The netgen and logic-proof verdicts of one cut; JOB holds its kit LVS result already
    (cut_sweep runs the kit deck over every cut in a few KLayout processes)."""
    cell, net, vec, vlog, devices, lvs_res = job
    base = folder("cuts", f"{cell.name}__{net}")
    out = {"cell": cell.name, "net": net}
    out["lvs"] = ({"state": "broken", "why": lvs_res["error"]} if "error" in lvs_res
                  else lvs_verdict(cell, net, lvs_res, devices))
    try:
        files = extract.extract(cut_layout(cell, net), cell.name, base / "pex")
        sch = base / "pex" / "sch.spice"
        sch.write_text(netlist.spice(cell))
        extract.set_ports(files["lvs"], cell.name, netlist.ports(cell))
        extract.set_ports(files["rc"], cell.name, netlist.ports(cell))
        match, why = extract.netgen_compare(files["lvs"], sch, cell.name, base / "pex" / "netgen.txt")
        out["netgen"] = netgen_verdict(cell, net, match, why, base / "pex" / "netgen.txt")
        out["proof"] = proof_verdict(cell, net, files["rc"], vec, vlog)
    except ZicelError as e:
        out.setdefault("netgen", {"state": "broken", "why": str(e)})
        out.setdefault("proof", {"state": "broken", "why": "no R+C netlist of the cut"})
    checks = ("lvs", "netgen", "proof")
    caught = [k for k in checks if out[k]["state"] == "caught"]
    unchanged = out["lvs"]["state"] == "match" and out["netgen"]["state"] == "match"
    out["caught_by"] = caught
    out["verdict"] = "caught" if caught else ("no change" if unchanged else "MISSED")
    return out


def intact_devices(targets: list[Cell], say=print) -> dict[str, int]:
    """Devices the kit LVS extracts from each uncut cell (the cut runs must see as many), from
    the sign-off's stored results (lvs.result: keyed by drawing, CDL and deck); a cell without
    one is run by the sign-off's own lvs.lvs first, so the two share every intact run."""
    missing = [c for c in targets if not lvs.result(c)]
    if missing:
        lvs.lvs(missing, say=lambda *_: None)
    counts = {}
    for c in targets:
        r = lvs.result(c)
        if not r or not r["match"]:
            why = r["why"] if r else json.loads((tools.BUILD / "signoff" / "lvs" / f"{c.name}.json").read_text())["why"]
            raise ZicelError(f"{c.name}: the intact cell fails kit LVS ({why}); fix it before the sweep")
        counts[c.name] = r["extracted"]
    return counts


def cut_sweep(cell_list: list[Cell], say=print) -> list[dict]:
    targets = [c for c in cell_list if logic.is_state_holding(c)]
    if not targets:
        say("faults: no state-holding cell among those given: no cuts")
        return []
    model = proof.model_file(targets)
    counts = intact_devices(targets, say)
    jobs = []
    for c in targets:
        vec = proof.vectors(c)
        vlog = proof.verilog_run(c, vec, model)
        jobs += [(c, n, vec, vlog, counts[c.name]) for n in cut_nets(c)]
    say(f"faults: {len(jobs)} cuts in {len(targets)} cells")
    lvs_res = kit.run_lvs_many([lvs_job(cut_layout(c, n), c, folder("cuts", f"{c.name}__{n}") / "lvs")
                                for c, n, *_ in jobs], label="faults: cut LVS", say=say)

    def progress(job, r):
        say(f"  {r['cell']:14s} cut {r['net']:5s} {r['verdict']:9s} by {', '.join(r['caught_by']) or '-'}")
    return tools.parallel(cut_one, [j + (r,) for j, r in zip(jobs, lvs_res)], progress, label="faults: cuts", say=say)


# --- pin shifts ------------------------------------------------------------------------
def shifted(layout: db.Layout, cell: str, pin: str, dx: float, dy: float, name: str) -> None:
    """A copy of CELL in LAYOUT, new top cell NAME, with PIN's Metal1 (8/0) and Metal1.pin
    (8/2) shapes under its label, and the label, moved by (DX, DY) um."""
    top = layout.create_cell(name)
    top.copy_tree(layout.cell(cell))
    d = db.Trans(round(dx / layout.dbu), round(dy / layout.dbu))
    txt = [s for s in top.shapes(layout.layer(8, 25)).each() if s.is_text() and s.text.string == pin]
    if len(txt) != 1:
        raise ZicelError(f"{cell}: {len(txt)} labels {pin}, want one")
    t = txt[0].text
    probe = db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
    for layer in ((8, 0), (8, 2)):
        for s in [s for s in top.shapes(layout.layer(*layer)).each()
                  if not s.is_text() and not db.Region(s.polygon).interacting(probe).is_empty()]:
            s.transform(d)
    txt[0].transform(d)


def variant(cell: str, pin: str, shift: str) -> str:
    return f"{cell}__{pin}__{shift.replace('+', 'p').replace('-', 'm')}"


def pin_cells(cells: list[Cell], tag: str) -> list[dict]:
    """Every signal pin of each of CELLS shifted every PIN_SHIFTS way, as top cells of one GDS
    (build/faults/pins/TAG.gds), judged by the pin deck in one KLayout run."""
    layout = db.Layout()
    for cell in cells:
        layout.read(str(tools.BUILD / "gds" / f"{cell.name}.gds"))
    jobs = [(c, p, s) for c in cells for p in c.pins for s in PIN_SHIFTS]
    for c, p, s in jobs:
        shifted(layout, c.name, p, *PIN_SHIFTS[s], variant(c.name, p, s))
    gds = folder("pins") / f"{tag}.gds"
    layout.write(str(gds))
    res = pins.check_many(gds, [variant(c.name, p, s) for c, p, s in jobs], folder("pins", tag))
    out = []
    for c, p, s in jobs:
        r = res[variant(c.name, p, s)]
        q = next((x for x in r["pins"] if x["pin"] == p), {"count": 0})
        out.append({"cell": c.name, "pin": p, "shift": s, "gds": str(gds), "top": variant(c.name, p, s),
                    "sites": q["count"], "rules": sorted({e["rule"] for e in r["errors"] if e["pin"] == p}),
                    "other_rules": sorted({f"{e['pin']} {e['rule']}" for e in r["errors"] if e["pin"] != p})})
    return out


def pin_sweep(cell_list: list[Cell], say=print) -> list[dict]:
    """pin_cells over CELL_LIST in tools.jobs() KLayout runs (a share of the cells each), the
    results in CELL_LIST's order."""
    with_pins = [c for c in cell_list if c.pins]
    say(f"faults: {sum(len(c.pins) for c in with_pins) * len(PIN_SHIFTS)} pin shifts over"
        f" {sum(len(c.pins) for c in with_pins)} pins")
    if not with_pins:
        return []
    n = min(tools.jobs(), len(with_pins))
    shares = [with_pins[k::n] for k in range(n)]
    got = tools.parallel(lambda k: pin_cells(shares[k], f"sweep_{k}"), range(n), label="faults: pin shifts", say=say)
    by_cell = {}
    for r in (r for rs in got for r in rs):
        by_cell.setdefault(r["cell"], []).append(r)
    return [r for c in with_pins for r in by_cell[c.name]]


# --- driver and report ---------------------------------------------------------------------
def faults(cell_list: list[Cell], say=print) -> list[str]:
    """Both sweeps; results in build/faults/; reports/faults.md when every cell was swept.
    Error lines: cuts that changed the circuit and no check caught; y-shifts the pin deck passed."""
    kit.root()
    cuts = cut_sweep(cell_list, say)
    shifts = pin_sweep(cell_list, say)
    tools.write_atomic(tools.build("faults", "cuts.json"), json.dumps(cuts, indent=1))
    tools.write_atomic(tools.build("faults", "pins.json"), json.dumps(shifts, indent=1))
    if {c.name for c in cell_list} == set(cells_mod.names()):
        write_report(cuts, shifts)
    errors = [f"{r['cell']}: cut {r['net']} changed the circuit and no check caught it"
              f" (LVS: {r['lvs']['why']}; netgen: {r['netgen']['why']}; proof: {r['proof']['why']})"
              for r in cuts if r["verdict"] == "MISSED"]
    errors += [f"{r['cell']}: pin {r['pin']} shifted {r['shift']} passed the pin deck; open {r['gds']} ({r['top']})"
               for r in shifts if r["shift"].startswith("y") and "PIN.a" not in r["rules"]]
    missed = sum(r["verdict"] == "MISSED" for r in cuts)
    say(f"faults: {len(cuts) - missed}/{len(cuts)} cuts caught or unchanged, {len(shifts)} pin shifts judged")
    return errors


def write_report(cuts: list[dict], shifts: list[dict], path: Path = REPORT) -> Path:
    mark = {"caught": "**caught**", "match": "match", "other": "mismatch elsewhere", "broken": "did not run"}
    L = ["# Planted faults", "", "Regenerate: `zicel faults all` (zicel/verify/faults.py; its docstring says what each"
         " check must name to count).", "",
         f"## Cut nets ({len(cuts)} cuts; logic proof at {CUT_CORNER} on the cut copy's Magic R+C netlist)", "",
         "| cell | cut net | kit LVS | netgen | logic proof | verdict |", "|---|---|---|---|---|---|"]
    for r in cuts:
        cols = [f"{mark[r[k]['state']]}: {r[k]['why']}" for k in ("lvs", "netgen", "proof")]
        L.append(f"| {r['cell']} | {r['net']} | " + " | ".join(c.replace("|", "/") for c in cols)
                 + f" | {r['verdict']} |")
    n = {v: sum(r["verdict"] == v for r in cuts) for v in ("caught", "no change", "MISSED")}
    L += ["", f"{n['caught']} caught, {n['no change']} no change, {n['MISSED']} missed.", "",
          "## Pin shifts (pin deck verdict: the shifted pin's rules; sites = on-grid Via1 sites left)", "",
          "| cell | pin | " + " | ".join(PIN_SHIFTS) + " |", "|---|---|" + "---|" * len(PIN_SHIFTS)]
    by = {}
    for r in shifts:
        by.setdefault((r["cell"], r["pin"]), {})[r["shift"]] = r
    for (c, p), row in sorted(by.items()):
        L.append(f"| {c} | {p} | " + " | ".join(
            f"{','.join(row[s]['rules']) or 'pass'} ({row[s]['sites']})" for s in PIN_SHIFTS) + " |")
    tools.write_atomic(path, "\n".join(L) + "\n")
    return path
