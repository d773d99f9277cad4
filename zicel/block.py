"""`zicel block NAME`: place and route blocks/NAME/NAME.v with the library, sign it off, simulate it.

The flow (blocks/NAME/flow.tcl) is plain OpenROAD Tcl in `openroad -no_init
-exit`, not OpenROAD-flow-scripts: the library has its own SITE, tracks, tap
cell and power rails, which ORFS would take from a copied platform folder
(about 50 s of overhead per run on a block this small); a direct script is
about 10 s and every number in it comes from zicel/template.py (written to
params.tcl). Steps, all into build/block/NAME/:

  1. LEF of every cell from the current GDS (lef.write_lef), cells' CDL from
     the tables; OpenROAD: floorplan on the site, own make_tracks, tapcell at
     the template's tap spacing, a Metal1 + TopMetal1 power grid, placement,
     fillers, global route, pin access, detailed route -> NAME.def, the
     routed Verilog, NAME_top.cdl (write_cdl -masters), NAME.spef;
  2. KLayout def2stream ($FLOW_HOME/util/def2stream.py, the ORFS sg13g2 .lyt
     and .map with our LEF) -> NAME.gds, the cells' GDS merged;
  3. kit run_drc.py --no_density --run_mode=flat on NAME.gds (deep mode
     crashed KLayout 0.30.8 once in three runs on this block, segfault in a
     threaded compound operation; flat is also faster here: 16 s vs 73 s);
  4. kit run_lvs.py --run_mode=deep: the merged GDS flattened (the cells are
     tapless, so a cell's well and substrate are its own floating nets until the
     block's taps join them: a hierarchical compare fails every cell on bulk
     pins) with the cells' own labels removed, against cells' CDL + NAME_top.cdl;
  5. the pin deck (decks/pins.rb) on NAME.gds;
  6. OpenSTA on the routed netlist + SPEF with the Liberty at tt and ss
     (a missing Liberty, SDC or SPEF is an error);
  7. iverilog: blocks/NAME/NAME_tb.v with the library's Verilog models;
  8. ngspice: the routed netlist (NAME_top.cdl) with the cells' schematic
     SPICE, self-timed environments on both channels, at tt;
  9. reports/block.md and reports/block.png.

`block(name)` returns error lines (empty when everything passed); the full
result is build/block/NAME/result.json.
"""
from __future__ import annotations

import json
import math
import os
import re
import resource
import shutil
import time
from pathlib import Path

import klayout.db as db

from . import cells as cells_mod
from . import gen, kit, lef, netlist, pins, spice, tools, verilog
from .errors import ZicelError
from .template import TEMPLATE as T

BLOCKS = tools.ROOT / "blocks"
LIB_DIR = tools.ROOT / "lib"
LIBERTY = {"tt": "zicel_hv_tt_3p30V_25C.lib", "ss": "zicel_hv_ss_3p00V_125C.lib",
           "ff": "zicel_hv_ff_3p60V_m40C.lib"}
STA_CORNERS = ("tt", "ss")
UTILISATION = 0.55          # target core utilisation before fillers
MARGIN_SITES = 10           # die margin left/right of the core, in sites (pins, straps)
MARGIN_ROWS = 1             # die margin below/above the core, in rows
PX_PER_UM = 12              # reports/block.png
T_STOP_NS = 20.0            # ngspice: 1 ns reset, then tokens; 5 tokens out in time for a cycle up to ~3.5 ns
PERIODS = (2, 3, 4)         # req_out periods measured: token k to k + 1; the cycle time is token 3 to 4
STEADY = 0.01               # steady state: every measured period within 1 % of the cycle time


def cpu() -> float:
    """CPU seconds used so far by finished child processes (the tools)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# --- inputs ------------------------------------------------------------------
def source(name: str) -> Path:
    d = BLOCKS / name
    if not (d / f"{name}.v").exists():
        known = sorted(p.name for p in BLOCKS.iterdir() if p.is_dir()) if BLOCKS.exists() else []
        raise ZicelError(f"no block {name!r}: {d / (name + '.v')} is missing (blocks: {', '.join(known) or 'none'})")
    return d


_INST = re.compile(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(", re.M)
_KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule", "parameter"}


def instances(verilog_text: str) -> list[tuple[str, str]]:
    """(cell, instance) of every cell instance in a flat structural netlist."""
    text = re.sub(r"//.*", "", verilog_text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return [(c, i) for c, i in _INST.findall(text) if c not in _KEYWORDS]


def liberty(corner: str) -> Path | None:
    p = LIB_DIR / LIBERTY[corner]
    return p if p.exists() else None


def flow_home() -> Path:
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "util" / "def2stream.py").exists():
        raise ZicelError(f"{home}/util/def2stream.py not found; export FLOW_HOME=<OpenROAD-flow-scripts>/flow")
    return home


# --- OpenROAD ------------------------------------------------------------------
def floorplan(cell_area: float) -> tuple[list[float], list[float], int, int]:
    """Die and core boxes (um) for CELL_AREA at UTILISATION: square-ish core,
    width a whole number of sites, height a whole number of rows, core origin
    on the row grid."""
    sw, h = T.site_width, T.height
    core_area = cell_area / UTILISATION
    rows = max(2, math.ceil(math.sqrt(core_area) / h))
    sites = math.ceil(core_area / rows / h / sw)
    x0, y0 = MARGIN_SITES * sw, MARGIN_ROWS * h
    core = [x0, y0, x0 + sites * sw, y0 + rows * h]
    die = [0.0, 0.0, core[2] + x0, core[3] + y0]
    return [round(v, 3) for v in die], [round(v, 3) for v in core], rows, sites


def tracks() -> list:
    """make_tracks arguments: the template's grid on Metal1..5, the tech LEF's on TopMetal."""
    m1y, m2x = (T.m1_offset, T.m1_pitch), (T.m2_offset, T.m2_pitch)
    out = []
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        out += [layer, m2x[0], m2x[1], m1y[0], m1y[1]]
    out += ["TopMetal1", 1.64, 3.28, 1.64, 3.28, "TopMetal2", 2.0, 4.0, 2.0, 4.0]
    return out


def tcl_list(items) -> str:
    return "{" + " ".join(str(i) for i in items) + "}"


def write_params(run: Path, name: str, netlist_path: Path, cell_area: float, libs: list[Path]) -> dict:
    die, core, rows, sites = floorplan(cell_area)
    fillers = sorted((c for c in cells_mod.names() if cells_mod.get(c).kind == "fill"),
                     key=lambda c: -(cells_mod.get(c).width_sites or 0))
    physical = [c for c in cells_mod.names() if cells_mod.get(c).kind in ("fill", "tap")]
    rcx = flow_home() / "platforms" / "ihp-sg13g2" / "IHP_rcx_patterns.rules"
    if not rcx.exists():
        raise ZicelError(f"{rcx} not found: OpenROAD extract_parasitics needs the ORFS sg13g2 RCX rules")
    z = {
        "tech_lef": tools.kit() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
        "cell_lef": run / f"{T.library}.lef",
        "liberty": tcl_list(libs),
        "netlist": netlist_path,
        "top": name,
        "site": T.site,
        "die": tcl_list(die),
        "core": tcl_list(core),
        "tracks": tcl_list(tracks()),
        "tap_distance": T.tap_pitch_max / 2,
        "rail_width": T.rail_width,
        "strap_width": 2.0,
        "strap_pitch": 20.0,
        "strap_offset": 5.0,
        "density": 0.6,
        "fillers": tcl_list(fillers),
        "physical_only": tcl_list(physical),
        "drc_report": run / "drt.rpt",
        "cells_cdl": run / "cells.cdl",
        "rcx_rules": rcx,
    }
    tools.write_atomic(run / "params.tcl", "".join(
        f"set ::z({k}) {v if str(v).startswith('{') else '{' + str(v) + '}'}\n" for k, v in z.items()))
    return {"die": die, "core": core, "rows": rows, "sites": sites}


def parse_openroad(log: str) -> dict:
    def num(pattern, cast=float, default=None, last=True):
        m = re.findall(pattern, log, re.M)
        return cast(m[-1] if last else m[0]) if m else default
    times = {k: int(v) for k, v in re.findall(r"^ZICEL time (\w+) (\d+) ms", log, re.M)}
    return {
        "drt_violations": num(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", int),
        "no_access": sorted(set(re.findall(r"\[(?:ERROR|WARNING) (DRT-007[34])\]", log))),
        "std_cell_pin_no_ap": [int(v) for v in re.findall(r"#stdCellPinNoAp\s*=\s*(\d+)", log)],
        "wirelength_um": num(r"^Total wire length = ([\d.]+) um", float),
        "vias": num(r"^Total number of vias = (\d+)", int),
        "design_area_um2": num(r"^Design area ([\d.]+) um\^2", float, last=False),
        "utilisation": num(r"^Design area [\d.]+ um\^2 ([\d.]+)% utilization", float, last=False),
        "taps": num(r"\[INFO TAP-0005\] Inserted (\d+) tapcells", int, 0),
        "endcaps": num(r"\[INFO TAP-0004\] Inserted (\d+) endcaps", int, 0),
        "fillers": num(r"\[INFO DPL-0001\] Placed (\d+) filler instances", int, 0),
        "times_ms": times,
        "errors": re.findall(r"^\[ERROR [^\]]+\].*", log, re.M),
        "done": "ZICEL done" in log,
    }


def read_def(path: Path) -> dict:
    """Components (inst -> master, x, y in um, orient) and rows of a DEF."""
    text = path.read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    comps = {}
    sec = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M).group(1)
    for m in re.finditer(r"-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", sec):
        comps[m.group(1)] = (m.group(2), int(m.group(3)) / units, int(m.group(4)) / units, m.group(5))
    rows = [(m.group(1), int(m.group(2)) / units, int(m.group(3)) / units, int(m.group(4)), int(m.group(5)) / units)
            for m in re.finditer(r"^ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\w+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)", text, re.M)]
    return {"components": comps, "rows": rows}


def tap_gaps(d: dict, widths: dict) -> list[float]:
    """Per row, the largest tap spacing (um) to compare with tap_pitch_max
    (every point within tap_pitch_max / 2 of a tie): TAP to TAP left edge to
    left edge, and twice the stretch from a row end to its nearest TAP."""
    out = []
    for _, x0, y, n, step in d["rows"]:
        xs = sorted(x for m, x, yy, _ in d["components"].values() if m == "TAP" and abs(yy - y) < 1e-6)
        if not xs:
            out.append(float("inf"))
            continue
        row_end = x0 + n * step
        ends = [2 * (xs[0] - x0), 2 * (row_end - xs[-1] - widths["TAP"])]
        out.append(round(max(ends + [b - a for a, b in zip(xs, xs[1:])]), 3))
    return out


# --- GDS, DRC, LVS --------------------------------------------------------------
def merge_gds(run: Path, name: str, cell_names: list[str]) -> tuple[Path, str]:
    home = flow_home()
    plat = home / "platforms" / "ihp-sg13g2"
    lyt = run / "block.lyt"
    rc = tools.run([tools.kit_python(), str(home / "util" / "generate_klayout_tech.py"),
                    "--template", str(plat / "sg13g2.lyt"), "--output", str(lyt),
                    "--lef-files", str(tools.kit() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
                    str(run / f"{T.library}.lef"), "--reference-dir", str(run),
                    "--map-files", str(plat / "sg13g2.map"), "--use-relative-paths"], run / "lyt.log")
    if rc != 0:
        raise ZicelError(f"generate_klayout_tech.py failed; see {run / 'lyt.log'}")
    out = run / f"{name}.gds"
    out.unlink(missing_ok=True)
    files = " ".join(str(gen.gds_path(c)) for c in cell_names)
    log = run / "def2stream.log"
    rc = tools.run([tools.tool("klayout"), "-zz", "-rd", f"design_name={name}", "-rd", f"in_def={run / (name + '.def')}",
                    "-rd", f"in_files={files}", "-rd", "seal_file=", "-rd", f"out_file={out}",
                    "-rd", f"tech_file={lyt}", "-rd", "layer_map=", "-r", str(home / "util" / "def2stream.py")], log)
    text = log.read_text(errors="replace")
    if rc != 0 or not out.exists():
        raise ZicelError(f"def2stream failed (exit {rc}); see {log}")
    return out, text


def kit_drc(gds: Path, top: str, run_dir: Path) -> dict:
    """Kit run_drc.py, extra rules on, no density, flat mode (zicel.kit.run_drc)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    res = kit.run_drc(gds, top, run_dir, ("--run_mode=flat",))
    return {k: v for k, v in res.items() if k != "report"}


def flat_for_lvs(gds: Path, top: str, out: Path) -> Path:
    """GDS flattened, with the cells' own labels dropped (only the block's ports remain)."""
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    for c in ly.each_cell():
        if c.cell_index() == t.cell_index():
            continue
        for li in ly.layer_indexes():
            shapes = c.shapes(li)
            for s in [s for s in shapes.each() if s.is_text()]:
                shapes.erase(s)
    t.flatten(-1, True)
    ly.write(str(out))
    return out


def kit_lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> dict:
    """Kit run_lvs.py --run_mode=deep (zicel.kit.run_lvs)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    return kit.run_lvs(gds, cdl, top, run_dir, deep=True)


# --- STA ---------------------------------------------------------------------


def stages(verilog_text: str) -> dict:
    """Stage C-elements: instance -> (cell, request net, ack net(s), output net),
    recognised as C-element instances whose output is a stage net c*."""
    text = re.sub(r"//.*", "", verilog_text)
    out = {}
    for m in re.finditer(r"^\s*(C[23]_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", text, re.M):
        conns = dict(re.findall(r"\.(\w+)\(\s*(\w+)\s*\)", m.group(3)))
        if "RN" in conns or not conns.get("Q", "").startswith("c"):
            continue
        out[m.group(2)] = (m.group(1), conns)
    return out


def request_pins(cell: str) -> tuple[str, ...]:
    """Request inputs of a stage C-element: A (two-input), A and B (the C3 join)."""
    return ("A", "B") if cell.startswith("C3") else ("A",)


def handshake_pairs(st: dict) -> list[tuple[str, str]]:
    """(stage, successor stage): the stage's output is a request input of the successor."""
    pairs = []
    for a, (_, ca) in st.items():
        for b, (cell_b, cb) in st.items():
            if any(cb.get(p) == ca["Q"] for p in request_pins(cell_b)):
                pairs.append((a, b))
    return sorted(pairs)


def connectivity(verilog_text: str) -> dict:
    """inst -> (cell, {pin: net}) for every cell instance of a flat structural netlist."""
    text = re.sub(r"//.*", "", verilog_text)
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(([^;]*)\)\s*;", text, re.M):
        if m.group(1) in _KEYWORDS:
            continue
        out[m.group(2)] = (m.group(1), dict(re.findall(r"\.(\w+)\(\s*(\w+)\s*\)", m.group(3))))
    return out


def loop_arcs(conn: dict, a: str, b: str) -> dict:
    """The cell arcs of the handshake loop of stage A and its successor B:
    fwd  = B's request pin (fed by c_a) -> Q;
    ack  = inverter on c_b, the reset gate input it feeds -> Q, A's acknowledge pin -> Q."""
    qa, qb = conn[a][1]["Q"], conn[b][1]["Q"]
    req_pin = next(p for p in request_pins(conn[b][0]) if conn[b][1].get(p) == qa)
    inv = next(i for i, (c, pc) in conn.items() if pc.get("A") == qb and "Y" in pc)
    n = conn[inv][1]["Y"]
    ack_pin_a = "C" if conn[a][0].startswith("C3") else "B"
    ack_net = conn[a][1][ack_pin_a]
    gate = next(i for i, (c, pc) in conn.items() if pc.get("Q") == ack_net)
    gate_pin = next(p for p in ("A", "B") if conn[gate][1].get(p) == n)
    return {"fwd": (b, req_pin, "Q"), "inv": (inv, "A", "Y"), "gate": (gate, gate_pin, "Q"), "ack": (a, ack_pin_a, "Q")}


_DCALC = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])\n(?:.*\n)*?Delay = (-?[\d.]+)", re.M)


def run_sta(run: Path, name: str, sdc: Path, pairs, corner: str, conn: dict) -> dict:
    """OpenSTA with CORNER's Liberty on the routed netlist and its SPEF.

    Path: the request path req_in -> req_out with the SDC's acknowledge arcs
    cut, reported in full. Cycle estimate: OpenSTA 3.1.0 breaks combinational
    loops while levelising the graph without looking at set_disable_timing
    (Levelize::searchThru), so it also cuts arcs of its own (listed in
    sta/CORNER/disabled.txt, e.g. a branch's A -> Q) and no path report holds
    every loop; each handshake loop a -> b is therefore summed from OpenSTA's
    arc delays (report_dcalc: the Liberty tables at the routed loads from the SPEF):
      c_a+ -[b req->Q]-> c_b+ -[inv, gate, a ack->Q]-> c_a- -[..]-> c_b- -[..]-> c_a+
    (wire delays, a few ps here, are left out). Every loop's acknowledge arc
    must be cut by the SDC ('constraint' in report_disabled_edges)."""
    lib = liberty(corner)
    spef = run / f"{name}.spef"
    d = run / "sta" / corner
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    res = {"corner": corner, "liberty": str(lib), "loops": {}, "warnings": [], "paths": {}}
    arcs = {pair: loop_arcs(conn, *pair) for pair in pairs}
    rep, dis = d / "path_req_in_req_out.txt", d / "disabled.txt"
    cmds = [f"read_liberty {lib}", f"read_verilog {run / (name + '_routed.v')}", f"link_design {name}",
            f"read_sdc {sdc}", f"read_spef {spef}",
            "report_checks -unconstrained -format full -digits 3 -fields {slew cap}"
            f" -from [get_ports req_in] -to [get_ports req_out] > {rep}",
            f"report_disabled_edges > {dis}"]
    for inst, pin, out in sorted({v for pair in pairs for v in arcs[pair].values()}):
        cmds += [f'puts "### {inst} {pin}"',
                 f"report_dcalc -from [get_pins {inst}/{pin}] -to [get_pins {inst}/{out}] -digits 4"]
    script = d / "sta.tcl"
    script.write_text("\n".join(cmds + ["exit"]) + "\n")
    log = d / "sta.log"
    rc = tools.run([tools.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], log)
    text = log.read_text(errors="replace")
    res["warnings"] = re.findall(r"^(?:Warning|Error).*", text, re.M)
    if rc != 0:
        res["warnings"].append(f"sta exit {rc}; see {log}")
    ptxt = rep.read_text() if rep.exists() else ""
    m = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", ptxt, re.M)
    ep = re.search(r"^Endpoint: (\S+)", ptxt, re.M)
    res["paths"]["req_in->req_out"] = {"arrival": float(m.group(1)) if m else None, "report": str(rep),
                                       "endpoint": ep.group(1) if ep else None}
    edges = [line.split() for line in (dis.read_text().splitlines() if dis.exists() else [])]
    sdc_cuts = {(e[0], e[1]) for e in edges if len(e) > 3 and "constraint" in " ".join(e[3:])}
    res["sta_loop_cuts"] = sorted(" ".join(e[:3]) for e in edges if e[-1:] == ["loop"] and (e[0], e[1]) not in sdc_cuts)
    for a, b in pairs:
        if arcs[(a, b)]["ack"][:2] not in sdc_cuts:
            res["warnings"].append(f"loop {a}-{b}: {sdc} does not cut {'/'.join(arcs[(a, b)]['ack'][:2])} -> Q")
    # arc delays: (inst, pin) -> {(in_edge, out_edge): delay}
    delays: dict = {}
    for m in re.finditer(r"^### (\S+) (\S+)\n(.*?)(?=^### |\Z)", text, re.S | re.M):
        inst, pin, body = m.groups()
        for a_pin, e_in, q_pin, e_out, dl in _DCALC.findall(body):
            delays.setdefault((inst, pin), {})[(e_in, e_out)] = float(dl)

    def dl(step, e_in, e_out):
        return delays[step[:2]][(e_in, e_out)]
    for a, b in pairs:
        s = arcs[(a, b)]
        try:
            fr = dl(s["fwd"], "^", "^")
            ff = dl(s["fwd"], "v", "v")
            ack_r = dl(s["inv"], "^", "v") + dl(s["gate"], "v", "v") + dl(s["ack"], "v", "v")   # c_b+ -> c_a-
            ack_f = dl(s["inv"], "v", "^") + dl(s["gate"], "^", "^") + dl(s["ack"], "^", "^")   # c_b- -> c_a+
        except KeyError as e:
            res["warnings"].append(f"loop {a}-{b}: no arc delay for {e}; see {log}")
            continue
        res["loops"][f"{a}-{b}"] = {"fwd_rise": fr, "ack_after_rise": ack_r, "fwd_fall": ff,
                                    "ack_after_fall": ack_f, "cycle": fr + ack_r + ff + ack_f,
                                    "arcs": {k: "/".join(v[:2]) + "->" + v[2] for k, v in s.items()}}
    if res["loops"]:
        worst = max(res["loops"].items(), key=lambda kv: kv[1]["cycle"])
        res["cycle_ns"] = round(worst[1]["cycle"], 4)
        res["cycle_loop"] = worst[0]
    res["latency_req"] = res["paths"]["req_in->req_out"]["arrival"]
    return res


# --- simulation ------------------------------------------------------------------
def models_path(run: Path, masters: list[str]) -> tuple[Path, str]:
    """verilog/zicel_hv.v if it is current; else the models of the netlist's
    cells, generated from their tables into the run folder."""
    try:
        if verilog.VERILOG.exists() and verilog.VERILOG.read_text() == verilog.text():
            return verilog.VERILOG, "verilog/zicel_hv.v"
    except ZicelError:
        pass
    p = run / "zicel_hv.v"
    tools.write_atomic(p, verilog.text([cells_mod.get(m) for m in masters]))
    return p, f"{p} (verilog/zicel_hv.v missing or stale: the netlist's cells regenerated from their tables)"


def run_iverilog(run: Path, name: str, src: Path, netlist_path: Path, masters: list[str]) -> dict:
    try:
        models, which = models_path(run, masters)
    except ZicelError as e:
        return {"pass": False, "why": f"no Verilog models: {e}", "models": ""}
    tb = src / f"{name}_tb.v"
    d = run / "iverilog"
    d.mkdir(parents=True, exist_ok=True)
    vvp = d / "tb.vvp"
    log = d / "iverilog.log"
    rc = tools.run([tools.tool("iverilog"), "-g2005", "-o", str(vvp), "-s", f"{name}_tb",
                    str(models), str(netlist_path), str(tb)], log)
    if rc != 0:
        return {"pass": False, "why": f"iverilog failed; see {log}", "models": which}
    log2 = d / "vvp.log"
    rc = tools.run([tools.tool("vvp"), "-n", str(vvp)], log2, timeout=300)
    text = log2.read_text(errors="replace")
    ok = rc == 0 and bool(re.search(rf"^PASS {name}\b", text, re.M)) and "FAIL" not in text
    m = re.search(r"^PASS .*", text, re.M)
    info = re.findall(r"^INFO .*", text, re.M)
    return {"pass": ok, "why": "" if ok else "; ".join(re.findall(r"^FAIL .*", text, re.M)) or f"see {log2}",
            "summary": m.group(0) if m else "", "info": info, "models": which, "log": str(log2)}


def spice_deck(run: Path, name: str, masters: list[str], corner_name: str = "tt", t_stop: float = None) -> tuple[str, list[str]]:
    """Transistor-level deck: the routed netlist (write_cdl) with the cells'
    schematic SPICE; left environment req_in = !ack_out (released by rstn),
    right environment ack_in = req_out, both as smooth behavioural sources."""
    t_stop = t_stop or T_STOP_NS
    c = spice.corner(corner_name)
    vdd, half = c.vdd, c.vdd / 2
    top = (run / f"{name}_top.cdl").read_text()
    ports = re.search(rf"^\.SUBCKT {name} (.*?)\n(?!\+)", top, re.M | re.S).group(1).replace("\n+", " ").split()
    subs = spice.subckts([cells_mod.get(m) for m in masters])
    conn = {p: p for p in ports}
    lines = [f"* {name}: routed netlist (write_cdl) + cells' schematic SPICE; tt handshake and cycle time",
             spice.header(c, "reltol=3e-3 abstol=1e-10 vntol=1e-4 method=gear"),
             subs, top,
             f"Xdut {' '.join(conn[p] for p in ports)} {name}",
             f"Vrst rstn 0 PWL(0 0 1n 0 1.2n {vdd})",
             f"Vgo go 0 {vdd}",
             # smooth logic: s(x) = 1 / (1 + exp(-(x - vdd/2) / 50 mV))
             f"Breq req_env 0 V = {vdd} / (1 + exp(-(V(rstn) - {half}) / 0.05)) / (1 + exp((V(ack_out) - {half}) / 0.05))",
             f"Back ack_env 0 V = {vdd} / (1 + exp(-(V(req_out) - {half}) / 0.05))",
             # each environment answers through 2 kohm into 20 fF (about 30 ps to 50 %)
             "Rreq req_env req_in 2k", "Rack ack_env ack_in 2k",
             "Creq req_in 0 20f", "Cack ack_in 0 20f", "Cao ack_out 0 10f", "Cro req_out 0 10f",
             "Cth tie_hi 0 5f", "Ctl tie_lo 0 5f",
             f".tran 10p {t_stop}n"]
    meas = []
    def m(line):
        meas.append(line.split()[2])
        lines.append(line)
    # one full handshake on each channel, in order
    m(f".meas tran req_in_r1 when v(req_in)={half} rise=1")
    m(f".meas tran ack_out_r1 when v(ack_out)={half} rise=1")
    m(f".meas tran req_in_f1 when v(req_in)={half} fall=1")
    m(f".meas tran ack_out_f1 when v(ack_out)={half} fall=1")
    m(f".meas tran req_out_r1 when v(req_out)={half} rise=1")
    m(f".meas tran ack_in_r1 when v(ack_in)={half} rise=1")
    m(f".meas tran req_out_f1 when v(req_out)={half} fall=1")
    m(f".meas tran ack_in_f1 when v(ack_in)={half} fall=1")
    # cycle time: periods of req_out (2nd to 5th token) and of ack_out (3rd to 4th)
    for k in PERIODS:
        m(f".meas tran period_{k} trig v(req_out) val={half} rise={k} targ v(req_out) val={half} rise={k + 1}")
    m(f".meas tran cycle_in trig v(ack_out) val={half} rise=3 targ v(ack_out) val={half} rise=4")
    m(f".meas tran latency trig v(req_in) val={half} rise=1 targ v(req_out) val={half} rise=1")
    m(".meas tran tie_hi_v find v(tie_hi) at=1n")
    m(".meas tran tie_lo_v find v(tie_lo) at=1n")
    return "\n".join(lines), meas


def run_spice(run: Path, name: str, masters: list[str]) -> dict:
    deck, wanted = spice_deck(run, name, masters)
    folder = spice.workdir("block", name)
    t0, c0 = time.time(), cpu()
    res = spice.run(deck, name, folder, timeout=1800)
    sec, sec_cpu = time.time() - t0, cpu() - c0
    missing = [k for k in wanted if k not in res]
    order = ["req_in_r1", "ack_out_r1", "req_in_f1", "ack_out_f1"]
    order_r = ["req_out_r1", "ack_in_r1", "req_out_f1", "ack_in_f1"]
    ok_left = all(k in res for k in order) and all(res[a] < res[b] for a, b in zip(order, order[1:]))
    ok_right = all(k in res for k in order_r) and all(res[a] < res[b] for a, b in zip(order_r, order_r[1:]))
    vdd = spice.corner("tt").vdd
    ties = res.get("tie_hi_v", 0) > 0.9 * vdd and res.get("tie_lo_v", vdd) < 0.1 * vdd
    periods = [res.get(f"period_{k}") for k in PERIODS]
    cycle = res.get("period_3")
    steady = None not in periods and all(abs(p - cycle) <= STEADY * cycle for p in periods)
    ok = ok_left and ok_right and steady and ties
    why = []
    if not ok_left:
        why.append("left handshake req_in+ ack_out+ req_in- ack_out- not seen in order")
    if not ok_right:
        why.append("right handshake req_out+ ack_in+ req_out- ack_in- not seen in order")
    if None in periods:
        why.append(f"fewer than {PERIODS[-1] + 1} tokens left the pipeline in {T_STOP_NS} ns")
    elif not steady:
        why.append(f"req_out periods {[f'{p * 1e9:.3f}' for p in periods]} ns differ by more than {STEADY:.0%}")
    if not ties:
        why.append("tie outputs wrong")
    return {"pass": ok, "why": "; ".join(why) + (f" (see {folder / (name + '.log')})" if why else ""),
            "meas": res, "missing": missing, "seconds": round(sec, 1), "cpu_seconds": round(sec_cpu, 1),
            "cycle_ns": cycle * 1e9 if steady else None,
            "periods_ns": [p * 1e9 if p else None for p in periods], "deck": str(folder / f"{name}.sp")}


# --- report ----------------------------------------------------------------------
def picture(gds: Path, name: str) -> Path:
    """reports/block.png (muller8) or reports/NAME.png: the routed block in the kit's
    colours, labels off (hundreds of pin labels would hide the drawing), kept small."""
    import klayout.lay as lay
    from .show import lyp
    out = tools.REPORTS / ("block.png" if name == "muller8" else f"{name}.png")
    ly = db.Layout()
    ly.read(str(gds))
    box = ly.cell(name).dbbox().enlarged(1.0, 1.0)
    view = lay.LayoutView()
    for k, v in (("background-color", "#ffffff"), ("grid-visible", "false"), ("grid-show-ruler", "false"),
                 ("text-visible", "false")):
        view.set_config(k, v)
    idx = view.load_layout(str(gds), False)
    view.select_cell(view.cellview(idx).layout().cell(name).cell_index(), idx)
    view.load_layer_props(str(lyp()))
    view.max_hier()
    tmp = out.with_name(out.stem + ".tmp.png")
    view.save_image_with_options(str(tmp), round(box.width() * PX_PER_UM), round(box.height() * PX_PER_UM),
                                 0, 1, 0, box, False)
    tmp.replace(out)
    return out


def fmt(v, f="{:.3f}"):
    return "-" if v is None else f.format(v)


def report_md(r: dict) -> str:
    name = r["name"]
    o = r["openroad"]
    lines = [f"# Block `{name}`", "",
             f"Regenerate: `zicel block {name}` (about {r['seconds_total']:.0f} s here). Source: "
             f"`blocks/{name}/{name}.v` (netlist), `{name}.sdc`, `flow.tcl`, `{name}_tb.v`.", "",
             "An eight-stage four-phase Muller pipeline (request/acknowledge per stage, a C-element per stage, "
             "inverters and reset gates on the acknowledge path) with a fork after stage 1 into two three-stage "
             "branches and a three-input C-element join; it instantiates every cell of the library.", "",
             "## Sign-off", "",
             "| check | result |", "|---|---|",
             f"| OpenROAD pin access | #stdCellPinNoAp = {o['std_cell_pin_no_ap']}, DRT-0073/0074: "
             f"{', '.join(o['no_access']) or 'none'} |",
             f"| detailed routing | {o['drt_violations']} violations |",
             f"| taps | {o['taps']} tapcells + {o['endcaps']} row-end TAPs; largest tap spacing (tap to tap, 2x row end to tap) "
             f"{max(r['tap_gaps']):.2f} um (template tap_pitch_max {T.tap_pitch_max}) |",
             f"| kit DRC (run_drc.py --no_density, extra rules, flat) | "
             f"{sum(r['drc']['violations'].values())} violations over {r['drc']['rules_ran']} rules |",
             f"| kit LVS (run_lvs.py --run_mode=deep, flattened block vs write_cdl netlist) | "
             f"{'match' if r['lvs']['match'] else 'FAIL ' + r['lvs']['why']} ({r['lvs']['devices']} devices) |",
             f"| pin deck on the routed block | {'pass' if r['pins']['pass'] else 'FAIL'} "
             f"({r['pins']['count']} cell pins, >= 2 on-grid Via1 sites each) |",
             f"| iverilog token test | {'pass' if r['iverilog']['pass'] else 'FAIL ' + r['iverilog']['why']}: "
             f"{r['iverilog'].get('summary', '')} |",
             f"| ngspice, transistor level, tt | {'pass' if r['spice']['pass'] else 'FAIL ' + r['spice']['why']} |",
             "", "## Size and routing", "",
             f"- die {r['floorplan']['die'][2]:.2f} x {r['floorplan']['die'][3]:.2f} um, core "
             f"{r['floorplan']['core'][2] - r['floorplan']['core'][0]:.2f} x "
             f"{r['floorplan']['core'][3] - r['floorplan']['core'][1]:.2f} um "
             f"({r['floorplan']['rows']} rows of {r['floorplan']['sites']} sites), core area {r['core_area']:.1f} um^2",
             f"- cell area {r['cell_area']:.1f} um^2 (logic cells {r['logic_area']:.1f}, taps {r['tap_area']:.1f});"
             f" utilisation {o['utilisation']}% (OpenROAD, before fillers; target {UTILISATION:.0%})",
             f"- wirelength {o['wirelength_um']} um, {o['vias']} vias (Metal2-Metal5 signal routing)",
             f"- OpenROAD run {r['seconds']['openroad']:.1f} s; detailed routing "
             f"{o['times_ms'].get('detailed_route', 0) / 1000:.2f} s, global routing "
             f"{o['times_ms'].get('global_route', 0) / 1000:.2f} s, placement "
             f"{(o['times_ms'].get('global_placement', 0) + o['times_ms'].get('detailed_placement', 0)) / 1000:.2f} s",
             "- wall times (s): " + ", ".join(f"{k} {v:.1f}" for k, v in r["seconds"].items()),
             "", "## Cells", "", "| cell | count | job |", "|---|---|---|"]
    for cell, n in sorted(r["cell_count"].items()):
        lines.append(f"| `{cell}` | {n} | {r['jobs'].get(cell, '')} |")
    missing = r["missing_cells"]
    lines += ["", ("Every cell of `cells/` is in the routed block." if not missing
                   else "MISSING from the routed block: " + ", ".join(missing)), ""]
    s, sta = r["spice"], r.get("sta", {})
    lines += ["## Cycle time", "",
              "Measured: ngspice, transistor level (the cells' schematic SPICE from the tables, the block netlist "
              "written by OpenROAD, no wire parasitics), tt corner (mos_tt, 3.3 V, 27 C); self-timed environments "
              "(behavioural sources through 2 kohm into 20 fF, about 30 ps): req_in = NOT ack_out (held low "
              "while rstn = 0), ack_in = req_out; go = 1. Cycle time: period of req_out from the 3rd to the 4th token; "
              "periods from token " + ", ".join(f"{k}-{k + 1}" for k in PERIODS) + ": "
              + ", ".join(fmt(p) for p in s.get("periods_ns", [])) + f" ns (steady state: all within {STEADY:.0%}).", "",
              "| quantity | ngspice tt | " + " | ".join(f"STA {c}" for c in STA_CORNERS) + " |",
              "|---|---|" + "---|" * len(STA_CORNERS)]
    def sta_v(c, key):
        d = sta.get(c)
        return fmt(d.get(key)) if d else "not run"
    meas = s.get("meas", {})
    lines.append(f"| cycle time (ns) | {fmt(s.get('cycle_ns'))} | "
                 + " | ".join(sta_v(c, "cycle_ns") for c in STA_CORNERS) + " |")
    lines.append(f"| req_in -> req_out latency, empty pipeline (ns) | {fmt(meas.get('latency', 0) * 1e9 or None)} | "
                 + " | ".join(sta_v(c, "latency_req") for c in STA_CORNERS) + " |")
    ev = [("req_in+", "req_in_r1"), ("ack_out+", "ack_out_r1"), ("req_in-", "req_in_f1"), ("ack_out-", "ack_out_f1"),
          ("req_out+", "req_out_r1"), ("ack_in+", "ack_in_r1"), ("req_out-", "req_out_f1"), ("ack_in-", "ack_in_f1")]
    if all(k in meas for _, k in ev):
        lines += ["", "First handshake at transistor level (ns; rstn rises at 1.0): left channel "
                  + ", ".join(f"{a} {meas[k] * 1e9:.3f}" for a, k in ev[:4]) + "; right channel "
                  + ", ".join(f"{a} {meas[k] * 1e9:.3f}" for a, k in ev[4:]) + "."]
    lines += ["", "STA estimate: OpenSTA with the Liberty on the routed netlist (OpenROAD write_verilog) and its "
              "SPEF (OpenROAD extract_parasitics with the ORFS sg13g2 RCX rules), `muller8.sdc` (acknowledge arcs cut). "
              "Every handshake loop of a stage a and its successor b is c_a+ -> c_b+ -> c_a- -> c_b- -> c_a+: "
              "b's request arc, then the acknowledge (inverter, reset gate, a's acknowledge arc), rising and falling; "
              "each term is OpenSTA's arc delay (report_dcalc: Liberty tables at the routed loads and slews), wires "
              "left out. The estimate is the slowest loop. Why not one path report: OpenSTA levelises the graph "
              "without looking at set_disable_timing and breaks the handshake loops at arcs of its own choosing "
              f"(`build/block/{name}/sta/tt/disabled.txt`), so no single path holds every loop; the request path "
              "req_in -> req_out is reported in full (`path_req_in_req_out.txt`; through the branch OpenSTA left uncut)."]
    for c in STA_CORNERS:
        d = sta.get(c)
        if not d:
            lines.append(f"- {c}: not run ({r.get('sta_note', '')})")
            continue
        lines.append(f"- {c}: slowest loop {d.get('cycle_loop')} {fmt(d.get('cycle_ns'))} ns; request path "
                     f"req_in -> req_out {fmt(d.get('latency_req'))} ns; OpenSTA warnings: "
                     + ("; ".join(d["warnings"]) or "none") + "; OpenSTA's own loop cuts beyond the SDC's: "
                     + ", ".join(d["sta_loop_cuts"]))
        for k, v in sorted(d["loops"].items()):
            lines.append(f"  - {k}: fwd+ {v['fwd_rise']:.3f}, ack {v['ack_after_rise']:.3f}, fwd- {v['fwd_fall']:.3f},"
                         f" ack {v['ack_after_fall']:.3f} -> {v['cycle']:.3f} ns")
    lines += ["", f"![{name}](block.png)", "",
              f"Routed block ({PX_PER_UM} px/um, kit layer colours): `build/block/{name}/{name}.gds`.", ""]
    return "\n".join(lines)


JOBS = {
    "C2_ASYM_INV": "entry gate: token enters on req_in & go, return to zero never blocked",
    "C2_RSTN_INV": "reset gates on every acknowledge (A = B); the fork's acknowledge join (A, B = both branches)",
    "C3_CSU_INV": "join stage: two branches and the acknowledge",
    "INV_1": "acknowledge inverters", "INV_2": "acknowledge inverter of the join stage",
    "INV_4": "inverter on the external ack_in",
    "BUF_4": "reset net (10 loads)", "BUF_2": "channel outputs ack_out, req_out",
    "TIEHI": "constant output tie_hi", "TIELO": "constant output tie_lo",
    "TAP": "well taps (tapcell, row ends and between)",
    "FILL_1": "filler", "FILL_2": "filler", "FILL_4": "filler",
}


def jobs_from_netlist(text: str) -> dict:
    jobs = dict(JOBS)
    for inst, (cell, _) in sorted(stages(text).items()):
        if cell in JOBS:
            continue
        role = "fork stage" if inst == "s1" else "stage"
        jobs[cell] = (jobs[cell] + ", " if cell in jobs else "") + f"{role} {inst}"
    return jobs


# --- the flow ----------------------------------------------------------------------
def run_block(name: str, say=print, write_report: bool = True) -> dict:
    """The whole flow; the result dict (also build/block/NAME/result.json); WRITE_REPORT
    writes the report and picture in reports/."""
    t_start = time.time()
    src = source(name)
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
    # (re)draw cells whose GDS is missing or was drawn from other inputs (gen.key)
    missing_gds = [c for c in lib_cells if not gen.current(c)]
    if missing_gds:
        say(f"block: drawing {', '.join(c.name for c in missing_gds)}")
        errs = gen.gen(missing_gds, say=lambda *_: None)
        if errs:
            raise ZicelError("; ".join(errs))
    # 1. views + OpenROAD
    lef.write_lef(run / f"{T.library}.lef", lib_cells)
    tools.write_atomic(run / "cells.cdl", "".join(netlist.cdl(c) for c in lib_cells))
    area = {}
    for c in lib_cells:
        m = re.search(rf"MACRO {c.name}\n.*?SIZE ([\d.]+) BY ([\d.]+)", (run / f"{T.library}.lef").read_text(), re.S)
        area[c.name] = (float(m.group(1)), float(m.group(2)))
    cell_area = sum(area[c][0] * area[c][1] for c, _ in inst)
    libs = [p for p in (liberty("tt"),) if p]
    fp = write_params(run, name, netlist_path, cell_area, libs)
    shutil.copyfile(src / "flow.tcl", run / "flow.tcl")
    for old in (run / f"{name}.def", run / f"{name}.spef", run / f"{name}_top.cdl", run / "drt.rpt"):
        old.unlink(missing_ok=True)
    say(f"block {name}: {len(inst)} cells ({cell_area:.0f} um^2), core {fp['rows']} rows x {fp['sites']} sites;"
        f" OpenROAD in {run}")
    t0, c0 = time.time(), cpu()
    log = run / "openroad.log"
    rc = tools.run([tools.tool("openroad"), "-no_init", "-exit", "flow.tcl"], log, cwd=run, timeout=1800)
    secs["openroad"], cpus["openroad"] = time.time() - t0, cpu() - c0
    o = parse_openroad(log.read_text(errors="replace"))
    if rc != 0 or not o["done"]:
        raise ZicelError(f"OpenROAD failed (exit {rc}): {'; '.join(o['errors'][:3]) or 'see log'}; see {log}")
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
    # 4. LVS
    t0, c0 = time.time(), cpu()
    cdl = run / f"{name}_lvs.cdl"
    tools.write_atomic(cdl, (run / "cells.cdl").read_text() + (run / f"{name}_top.cdl").read_text())
    lvs = kit_lvs(flat_for_lvs(gds, name, run / f"{name}_flat.gds"), cdl, name, run / "lvs")
    secs["kit_lvs"], cpus["kit_lvs"] = time.time() - t0, cpu() - c0
    say(f"  kit LVS: {'match' if lvs['match'] else 'FAIL ' + lvs['why']}")
    # 5. pins
    t0, c0 = time.time(), cpu()
    pr = pins.check_gds(gds, name, out=run / "pins" / f"{name}.json")
    secs["pin_deck"], cpus["pin_deck"] = time.time() - t0, cpu() - c0
    pin_res = {"pass": pr["pass"], "count": len(pr["pins"]), "errors": pr["errors"][:20], "json": pr["json"]}
    say(f"  pin deck: {'pass' if pr['pass'] else 'FAIL'} ({len(pr['pins'])} pins)")
    # 6. STA
    sta = {}
    t0, c0 = time.time(), cpu()
    missing_sta = [f"{LIB_DIR / LIBERTY[c]}" for c in STA_CORNERS if not liberty(c)]
    missing_sta += [str(p) for p in (src / f"{name}.sdc", run / f"{name}.spef") if not p.exists()]
    if missing_sta:
        sta_note = "missing " + ", ".join(missing_sta)
        say(f"  STA not run: {sta_note}")
    else:
        sta_note = ""
        pairs = handshake_pairs(stages(text))
        for c in STA_CORNERS:
            sta[c] = run_sta(run, name, src / f"{name}.sdc", pairs, c, connectivity(text))
            say(f"  STA {c}: cycle estimate {fmt(sta[c].get('cycle_ns'))} ns ({sta[c].get('cycle_loop')}),"
                f" {len(sta[c]['warnings'])} warnings")
    secs["sta"], cpus["sta"] = time.time() - t0, cpu() - c0
    # 7. iverilog
    t0, c0 = time.time(), cpu()
    iv = run_iverilog(run, name, src, netlist_path, masters)
    secs["iverilog"], cpus["iverilog"] = time.time() - t0, cpu() - c0
    say(f"  iverilog: {'pass' if iv['pass'] else 'FAIL ' + iv['why']} {iv.get('summary', '')}")
    # 8. ngspice
    t0, c0 = time.time(), cpu()
    sp = run_spice(run, name, sorted(count))
    secs["ngspice"], cpus["ngspice"] = time.time() - t0, cpu() - c0
    say(f"  ngspice tt: {'pass' if sp['pass'] else 'FAIL ' + sp['why']}, cycle {fmt(sp['cycle_ns'])} ns"
        f" ({sp['seconds']} s)")
    # 9. picture + report
    png = picture(gds, name) if write_report else None
    secs_total = time.time() - t_start
    tap_area = count.get("TAP", 0) * area["TAP"][0] * area["TAP"][1]
    r = {
        "name": name, "netlist": str(netlist_path), "run": str(run), "openroad": o, "floorplan": fp,
        "core_area": (fp["core"][2] - fp["core"][0]) * (fp["core"][3] - fp["core"][1]),
        "cell_area": cell_area + tap_area, "logic_area": cell_area, "tap_area": tap_area,
        "cell_count": count, "missing_cells": sorted(known - set(count)), "bad_tables": bad_tables, "tap_gaps": gaps,
        "def2stream_ok": "[ERROR]" not in d2s, "drc": drc, "lvs": lvs, "pins": pin_res,
        "sta": sta, "sta_note": sta_note, "iverilog": iv, "spice": sp, "png": str(png) if png else None,
        "png_kb": png.stat().st_size // 1024 if png else None, "seconds": {k: round(v, 1) for k, v in secs.items()},
        "seconds_total": round(secs_total, 1),
        "cpu_seconds": {k: round(v, 1) for k, v in cpus.items()}, "cpu_total": round(sum(cpus.values()), 1), "jobs": jobs_from_netlist(text),
    }
    tools.write_atomic(run / "result.json", json.dumps(r, indent=1, default=str))
    if write_report:
        tools.write_atomic(tools.REPORTS / "block.md" if name == "muller8" else tools.REPORTS / f"{name}.md",
                           report_md(r))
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
    if not r["pins"]["pass"]:
        e.append(f"pin deck: {len(r['pins']['errors'])} errors; open {r['pins']['json']}")
    if r["missing_cells"]:
        e.append(f"cells not in the routed block: {', '.join(r['missing_cells'])}; add them to blocks/{r['name']}/{r['name']}.v")
    for n, why in r.get("bad_tables", {}).items():
        e.append(f"cells/{n}.yaml does not load: {why}")
    if not r["iverilog"]["pass"]:
        e.append(f"iverilog: {r['iverilog']['why']}")
    if not r["spice"]["pass"]:
        e.append(f"ngspice: {r['spice']['why']}")
    if r["sta_note"]:
        e.append(f"STA not run: {r['sta_note']}")
    for c, d in r["sta"].items():
        if d["warnings"] or d.get("cycle_ns") is None or d["paths"]["req_in->req_out"]["arrival"] is None:
            e.append(f"STA {c}: {'; '.join(d['warnings'][:3]) or 'no cycle estimate or no req_in -> req_out path'}"
                     f"; see {r['run']}/sta/{c}/sta.log")
    return e


def block(name: str, say=print) -> list[str]:
    """Place, route, sign off and simulate blocks/NAME; error lines (empty when clean)."""
    return errors_of(run_block(name, say))
