"""`zicel block NAME`: the whole flow, and its errors."""
from __future__ import annotations

import json
import re
import shutil
import time


from .. import cells as cells_mod
from .. import kit, netlist, tools
from ..characterise.config import lib_path
from ..errors import ZicelError
from ..layout import draw
from ..template import TEMPLATE as T
from ..verify import pins
from ..views import lef
from .config import FLOW_TCL, STA_CORNERS, cpu, instances, liberty, settings, source
from .openroad import parse_openroad, read_def, tap_gaps, write_params
from .report import jobs_from_netlist, picture, write_block
from .signoff import block_lvs, block_netgen, flat_for_lvs, flat_lvs, kit_drc, merge_gds
from . import benches
from .sim import run_iverilog


# --- the flow ----------------------------------------------------------------------
def ensure_drawn(lib_cells: list, say=print) -> None:
    """(Re)draw the cells whose GDS is missing or was drawn from other inputs (gen.key)."""
    missing_gds = [c for c in lib_cells if not draw.current(c)]
    if missing_gds:
        say(f"block: drawing {', '.join(c.name for c in missing_gds)}")
        errs = draw.draw(missing_gds, say=lambda *_: None)
        if errs:
            raise ZicelError("; ".join(errs))


def views(run, lib_cells: list) -> dict:
    """The cells' LEF (from the current GDS) and CDL in RUN, for OpenROAD; cell -> (width, height) um."""
    lef.write_lef(run / f"{T.library}.lef", lib_cells)
    tools.write_atomic(run / "cells.cdl", "".join(netlist.cdl(c) for c in lib_cells))
    text = (run / f"{T.library}.lef").read_text()
    return {c.name: tuple(float(v) for v in re.search(rf"MACRO {c.name}\n.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S).groups())
            for c in lib_cells}


def route(name: str, src, run, cell_area: float, flow: dict, say=print) -> tuple[dict, dict, float, float]:
    """OpenROAD (the block's flow.tcl, else FLOW_TCL, with params.tcl) on blocks/NAME in RUN at the FLOW
    settings (config.settings); the cells' LEF and CDL must be in RUN. -> (floorplan, the log parsed,
    wall s, CPU s); an OpenROAD run that did not finish raises."""
    libs = [p for p in (liberty("tt"),) if p]
    fp = write_params(run, name, src / f"{name}.v", cell_area, libs, flow)
    shutil.copyfile(src / "flow.tcl" if (src / "flow.tcl").exists() else FLOW_TCL, run / "flow.tcl")
    for old in (run / f"{name}.def", run / f"{name}.spef", run / f"{name}_top.cdl", run / "drt.rpt"):
        old.unlink(missing_ok=True)
    say(f"block {name}: {cell_area:.0f} um^2 of cells, core {fp['rows']} rows x {fp['sites']} sites"
        f" (utilisation {flow['utilisation']}, density {flow['density']}); OpenROAD in {run}")
    t0, c0 = time.time(), cpu()
    log = run / "openroad.log"
    rc = kit.run([tools.tool("openroad"), "-no_init", "-exit", "flow.tcl"], log, cwd=run, timeout=3600)
    o = parse_openroad(log.read_text(errors="replace"))
    if rc != 0 or not o["done"]:
        raise ZicelError(f"OpenROAD failed (exit {rc}): {'; '.join(o['errors'][:3]) or 'see log'}; see {log}")
    return fp, o, time.time() - t0, cpu() - c0


def run_block(name: str, say=print, write_report: bool = True) -> dict:
    """The whole flow; the result dict (also build/block/NAME/result.json); WRITE_REPORT
    writes the report and picture in reports/."""
    t_start = time.time()
    src = source(name)
    bench = benches.get(name)
    netlist_path = src / f"{name}.v"
    text = netlist_path.read_text()
    run = tools.build("block", name, ".keep").parent
    secs, cpus = {}, {}
    known = set(cells_mod.names())
    inst = instances(text)
    masters = sorted({c for c, _ in inst})
    unknown = [c for c in masters if c not in known]
    if unknown:
        raise ZicelError(f"{netlist_path}: cells {', '.join(unknown)} have no table in cells/; "
                         "add the tables (or change the netlist)")
    lib_cells, bad_tables = [], {}
    for n in sorted(known):
        try:
            lib_cells.append(cells_mod.get(n))
        except ZicelError as e:      # a table being written: reported, the rest still routes
            bad_tables[n] = str(e)
    broken = [c for c in masters if c in bad_tables]
    if broken:
        raise ZicelError(f"{netlist_path}: tables of {', '.join(broken)} do not load: "
                         + "; ".join(bad_tables[c] for c in broken))
    ensure_drawn(lib_cells, say)
    # 1. views + OpenROAD
    area = views(run, lib_cells)
    cell_area = sum(area[c][0] * area[c][1] for c, _ in inst)
    fp, o, secs["openroad"], cpus["openroad"] = route(name, src, run, cell_area, settings(name), say)
    say(f"  routed: {o['drt_violations']} DRT violations, #stdCellPinNoAp {o['std_cell_pin_no_ap']},"
        f" wirelength {o['wirelength_um']} um, {secs['openroad']:.1f} s")
    d = read_def(run / f"{name}.def")
    count: dict = {}
    for m, *_ in d["components"].values():
        count[m] = count.get(m, 0) + 1
    widths = {c: area[c][0] for c in area}
    gaps = tap_gaps(d, widths)
    # 2. GDS
    t0, c0 = time.time(), cpu()
    gds, d2s = merge_gds(run, name, [c.name for c in lib_cells])
    secs["def2stream"], cpus["def2stream"] = time.time() - t0, cpu() - c0
    # 3. DRC
    t0, c0 = time.time(), cpu()
    drc = kit_drc(gds, name, run / "drc")
    secs["kit_drc"], cpus["kit_drc"] = time.time() - t0, cpu() - c0
    say(f"  kit DRC: {sum(drc['violations'].values())} violations ({drc['rules_ran']} rules, {secs['kit_drc']:.0f} s)")
    # 4. LVS: the kit's (hierarchical), netgen's (second opinion), the former flat one if the bench asks
    t0, c0 = time.time(), cpu()
    top_cdl = run / f"{name}_top.cdl"
    lvs = block_lvs(gds, lib_cells, top_cdl, name, run / "lvs")
    secs["kit_lvs"], cpus["kit_lvs"] = time.time() - t0, cpu() - c0
    say(f"  kit LVS: {'match' if lvs['match'] else 'FAIL ' + lvs['why']} ({lvs['instances']} cell instances,"
        f" {lvs['devices']} devices, {secs['kit_lvs']:.0f} s)")
    t0, c0 = time.time(), cpu()
    flat = flat_for_lvs(gds, name, run / f"{name}_flat.gds")
    ng = block_netgen(flat, lib_cells, top_cdl, name, run / "netgen")
    secs["netgen"], cpus["netgen"] = time.time() - t0, cpu() - c0
    say(f"  netgen: {'match' if ng['match'] else 'FAIL ' + ng['why']} (devices {ng['devices']}, {secs['netgen']:.0f} s)")
    lvs_flat = None
    if getattr(bench, "record_flat_lvs", False):
        t0, c0 = time.time(), cpu()
        lvs_flat = flat_lvs(flat, lib_cells, top_cdl, name, run / "lvs_flat")
        secs["kit_lvs_flat"], cpus["kit_lvs_flat"] = time.time() - t0, cpu() - c0
        say(f"  kit LVS flat, the former method (for the record): {'match' if lvs_flat['match'] else lvs_flat['why']}")
    # 5. pins
    t0, c0 = time.time(), cpu()
    pr = pins.check_gds(gds, name, out=run / "pins" / f"{name}.json")
    secs["pin_deck"], cpus["pin_deck"] = time.time() - t0, cpu() - c0
    pin_res = {"pass": pr["pass"], "count": len(pr["pins"]), "errors": pr["errors"][:20], "json": pr["json"]}
    say(f"  pin deck: {'pass' if pr['pass'] else 'FAIL'} ({len(pr['pins'])} pins)")
    # 6. STA
    sta = {}
    t0, c0 = time.time(), cpu()
    sta_corners = getattr(bench, "sta_corners", STA_CORNERS)    # a bench may time more corners
    missing_sta = [str(lib_path(c)) for c in sta_corners if not liberty(c)]
    missing_sta += [str(p) for p in (src / f"{name}.sdc", run / f"{name}.spef") if not p.exists()]
    if missing_sta:
        sta_note = "missing " + ", ".join(missing_sta)
        say(f"  STA not run: {sta_note}")
    else:
        sta_note = ""
        for c in sta_corners:
            sta[c] = bench.sta(run, name, src, text, c)
            say(f"  STA {c}: {sta[c].get('summary', '')}, {len(sta[c]['warnings'])} warnings")
    secs["sta"], cpus["sta"] = time.time() - t0, cpu() - c0
    # 7. iverilog
    t0, c0 = time.time(), cpu()
    iv = run_iverilog(run, name, src, netlist_path, masters)
    secs["iverilog"], cpus["iverilog"] = time.time() - t0, cpu() - c0
    say(f"  iverilog: {'pass' if iv['pass'] else 'FAIL ' + iv['why']} {iv.get('summary', '')}")
    # 8. ngspice
    t0, c0 = time.time(), cpu()
    sp = bench.spice(run, name, sorted(count))
    secs["ngspice"], cpus["ngspice"] = time.time() - t0, cpu() - c0
    say(f"  ngspice: {'pass' if sp['pass'] else 'FAIL ' + sp['why']}, {sp.get('summary', '')}")
    # 9. picture + report
    png = picture(gds, name, fp["die"]) if write_report else None
    secs_total = time.time() - t_start
    tap_area = count.get("TAP", 0) * area["TAP"][0] * area["TAP"][1]
    r = {
        "name": name, "netlist": str(netlist_path), "run": str(run), "openroad": o, "floorplan": fp,
        "core_area": (fp["core"][2] - fp["core"][0]) * (fp["core"][3] - fp["core"][1]),
        "cell_area": cell_area + tap_area, "logic_area": cell_area, "tap_area": tap_area,
        "cell_count": count, "bad_tables": bad_tables, "tap_gaps": gaps,
        "def2stream_ok": "[ERROR]" not in d2s, "drc": drc, "lvs": lvs, "netgen": ng, "lvs_flat": lvs_flat,
        "pins": pin_res,
        "sta": sta, "sta_note": sta_note, "iverilog": iv, "spice": sp, "png": str(png) if png else None,
        "png_kb": png.stat().st_size // 1024 if png else None, "seconds": {k: round(v, 1) for k, v in secs.items()},
        "seconds_total": round(secs_total, 1),
        "cpu_seconds": {k: round(v, 1) for k, v in cpus.items()}, "cpu_total": round(sum(cpus.values()), 1), "jobs": jobs_from_netlist(name, text),
    }
    tools.write_atomic(run / "result.json", json.dumps(r, indent=1, default=str))
    if write_report:
        write_block(r, bench, errors_of(r))
    say(f"block {name}: done in {secs_total:.0f} s; {run / 'result.json'}")
    return r


def errors_of(r: dict) -> list[str]:
    e = []
    o = r["openroad"]
    run = r["run"]
    if o["no_access"]:
        e.append(f"OpenROAD pin access: {', '.join(o['no_access'])}; see {run}/openroad.log")
    if any(o["std_cell_pin_no_ap"]):
        e.append(f"#stdCellPinNoAp {o['std_cell_pin_no_ap']}; see {run}/openroad.log")
    if o["drt_violations"] != 0:
        e.append(f"detailed routing left {o['drt_violations']} violations; see {run}/drt.rpt")
    if max(r["tap_gaps"]) > T.tap_pitch_max + 1e-6:
        e.append(f"tap gap {max(r['tap_gaps'])} um > tap_pitch_max {T.tap_pitch_max}; see {run}/{r['name']}.def")
    if not r["def2stream_ok"]:
        e.append(f"def2stream reported errors; see {run}/def2stream.log")
    if r["drc"]["violations"] or r["drc"]["exit"] != 0 or r["drc"]["problems"]:
        e.append(f"kit DRC: {r['drc']['violations']} (exit {r['drc']['exit']}) {'; '.join(r['drc']['problems'])};"
                 f" open {r['drc']['lyrdb']}")
    if not r["lvs"]["match"]:
        e.append(f"kit LVS: {r['lvs']['why']}")
    if not r["netgen"]["match"]:
        e.append(f"netgen: {r['netgen']['why']}")
    if not r["pins"]["pass"]:
        e.append(f"pin deck: {len(r['pins']['errors'])} errors; open {r['pins']['json']}")
    for n, why in r.get("bad_tables", {}).items():
        e.append(f"cells/{n}.yaml does not load: {why}")
    if not r["iverilog"]["pass"]:
        e.append(f"iverilog: {r['iverilog']['why']}")
    if not r["spice"]["pass"]:
        e.append(f"ngspice: {r['spice']['why']}")
    if r["sta_note"]:
        e.append(f"STA not run: {r['sta_note']}")
    for c, d in r["sta"].items():
        if d["warnings"] or d["errors"]:
            e.append(f"STA {c}: {'; '.join((d['warnings'] + d['errors'])[:3])}; see {r['run']}/sta/{c}/sta.log")
    return e


def block(name: str, say=print) -> list[str]:
    """Place, route, sign off and simulate blocks/NAME; error lines (empty when clean)."""
    return errors_of(run_block(name, say))
