"""The users' own flows (`zicel orfs`, `zicel librelane`): what both share.

A user routes a block with the library through OpenROAD-flow-scripts (platform/zicel_hv)
or LibreLane (blocks/NAME/librelane.yaml); zicel then judges the result the same way for
both: pin access and detailed-route violations read from the router's log, the block's
netlist kept as drawn (the same cells, counted per master), and the kit's DRC and LVS of
the flow's final GDS (zicel.blocks.signoff: flat DRC, extra rules on, no density; LVS of
the flattened GDS against the cells' CDL + the block's CDL written from its final ODB).
"""
from __future__ import annotations

import re
import time
from collections import Counter
from pathlib import Path

from .. import cells as cells_mod
from .. import kit, netlist, tools
from ..errors import ZicelError
from ..layout import draw
from ..template import TEMPLATE as T
from .config import instances, source
from .openroad import parse_openroad, read_def, tap_gaps
from .signoff import block_lvs, kit_drc

PHYSICAL = ("tap", "fill")      # cell kinds the flows add themselves
LEF = tools.ROOT / "lef" / f"{T.library}.lef"   # the committed abstract both flows read


def cells_cdl() -> Path:
    """build/flows/zicel_hv.cdl: every cell's CDL from its table (the platform's CDL_FILE)."""
    path = tools.build("flows", "zicel_hv.cdl")
    tools.write_atomic(path, "".join(netlist.cdl(cells_mod.get(n)) for n in cells_mod.names()))
    return path


def prepare(name: str, say=print) -> tuple[Path, str]:
    """The block's source folder and netlist text; every cell drawn (build/gds) for the flow."""
    src = source(name)
    stale = [c for c in cells_mod.select("all") if not draw.current(c)]
    if stale:
        say(f"drawing {', '.join(c.name for c in stale)}")
        errs = draw.draw(stale, say=lambda *_: None)
        if errs:
            raise ZicelError("; ".join(errs))
    return src, (src / f"{name}.v").read_text()


def route_log(text: str) -> dict:
    """Pin access and detailed-route verdicts of an OpenROAD log (zicel.blocks.openroad)."""
    o = parse_openroad(text)
    return {k: o[k] for k in ("no_access", "std_cell_pin_no_ap", "drt_violations", "wirelength_um")}


def logic_counts(verilog_text: str) -> dict:
    """Cells per master of a netlist, without the physical-only cells."""
    physical = {n for n in cells_mod.names() if cells_mod.get(n).kind in PHYSICAL}
    return dict(Counter(c for c, _ in instances(verilog_text) if c not in physical))


def top_cdl(odb: Path, out: Path, cdl: Path) -> Path:
    """The block's CDL from its final ODB (OpenROAD write_cdl -masters)."""
    tcl = out.with_suffix(".tcl")
    tools.write_atomic(tcl, f"read_db {{{odb}}}\nwrite_cdl -masters {{{cdl}}} {{{out}}}\n")
    log = out.with_suffix(".log")
    rc = kit.run([tools.tool("openroad"), "-no_init", "-exit", str(tcl)], log)
    if rc != 0 or not out.exists():
        raise ZicelError(f"write_cdl from {odb} failed (exit {rc}); see {log}")
    return out


def signoff(name: str, src_text: str, gds: Path, odb: Path, def_path: Path, final_v: Path,
            run: Path, say=print) -> dict:
    """Kit DRC and LVS of the flow's final GDS, tap spacing, the netlist kept as drawn."""
    secs = {}
    widths = {m: float(w) for m, w in re.findall(r"^MACRO (\S+)\n.*?^\s*SIZE ([\d.]+) BY", LEF.read_text(), re.S | re.M)}
    t0 = time.time()
    drc = kit_drc(gds, name, run / "drc")
    secs["kit_drc"] = time.time() - t0
    say(f"  kit DRC: {sum(drc['violations'].values())} violations ({drc['rules_ran']} rules, {secs['kit_drc']:.0f} s)")
    t0 = time.time()
    lib_cells = [cells_mod.get(n) for n in cells_mod.names()]
    lvs = block_lvs(gds, lib_cells, top_cdl(odb, run / f"{name}_top.cdl", cells_cdl()), name, run / "lvs")
    secs["kit_lvs"] = time.time() - t0
    say(f"  kit LVS: {'match' if lvs['match'] else 'FAIL ' + lvs['why']} ({lvs['devices']} devices,"
        f" {secs['kit_lvs']:.0f} s)")
    want, got = logic_counts(src_text), logic_counts(final_v.read_text())
    return {"drc": drc, "lvs": lvs, "tap_gaps": tap_gaps(read_def(def_path), widths),
            "cells_source": want, "cells_final": got, "seconds": {k: round(v, 1) for k, v in secs.items()}}


def errors_of(r: dict) -> list[str]:
    """Error lines of a flow's result (empty: every claim holds)."""
    e = []
    rt, where = r["route"], r["route_log"]
    if rt["no_access"]:
        e.append(f"pin access: {', '.join(rt['no_access'])}; see {where}")
    if not rt["std_cell_pin_no_ap"] or any(rt["std_cell_pin_no_ap"]):
        e.append(f"#stdCellPinNoAp {rt['std_cell_pin_no_ap'] or 'not reported'}; see {where}")
    if rt["drt_violations"] != 0 or r["drt_markers"] != 0:
        e.append(f"detailed routing left {rt['drt_violations']} violations ({r['drt_markers']} markers in"
                 f" {r['drt_report']}); see {where}")
    if not r["tap_gaps"] or max(r["tap_gaps"]) > T.tap_pitch_max + 1e-6:
        e.append(f"tap gap {max(r['tap_gaps'], default=None)} um > {T.tap_pitch_max}; see {r['def']}")
    if r["cells_final"] != r["cells_source"]:
        diff = {c: (r["cells_source"].get(c, 0), r["cells_final"].get(c, 0))
                for c in set(r["cells_source"]) | set(r["cells_final"])
                if r["cells_source"].get(c, 0) != r["cells_final"].get(c, 0)}
        e.append(f"netlist not kept as drawn (cell: source, final): {diff}")
    d = r["drc"]
    if d["violations"] or d["exit"] != 0 or d["problems"]:
        e.append(f"kit DRC: {d['violations']} (exit {d['exit']}) {'; '.join(d['problems'])}; open {d['lyrdb']}")
    if not r["lvs"]["match"]:
        e.append(f"kit LVS: {r['lvs']['why']}")
    return e


def count_markers(report: Path) -> int:
    """Violations in an OpenROAD detailed-route report (one 'violation type' per marker)."""
    return len(re.findall(r"violation type", report.read_text(), re.I)) if report.exists() else -1
