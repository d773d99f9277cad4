"""`zicel orfs NAME`: blocks/NAME/config.mk through OpenROAD-flow-scripts on the zicel_hv
platform (platform/zicel_hv), as a user runs it:

    make -C $FLOW_HOME DESIGN_CONFIG=blocks/NAME/config.mk WORK_HOME=build/orfs/NAME finish

then signed off by zicel.blocks.userflow (pin access, DRT violations, tap spacing, netlist
kept as drawn, kit DRC and LVS of 6_final.gds). The flow's own `make drc` / `make lvs` are
not used: the platform has no KLayout DRC/LVS runset of ORFS's form, and the kit's
run_drc.py / run_lvs.py are what signs a block off here. Result: build/orfs/NAME/result.json.
"""
from __future__ import annotations

import json
import os
import shutil
import time

from .. import kit, tools
from ..errors import ZicelError
from .config import flow_home
from .userflow import cells_cdl, count_markers, errors_of, prepare, route_log, signoff

PLATFORM = tools.ROOT / "platform" / "zicel_hv"


def run_orfs(name: str, say=print) -> dict:
    t_start = time.time()
    src, text = prepare(name, say)
    design = src / "config.mk"
    if not design.exists():
        raise ZicelError(f"{design} missing: the block's ORFS design config (see blocks/muller8/config.mk)")
    home = flow_home()
    work = tools.build("orfs", name, ".keep").parent
    for d in ("results", "logs", "reports", "objects"):      # a fresh run, never a stale make target
        shutil.rmtree(work / d, ignore_errors=True)
    cells_cdl()                                                 # the platform's CDL_FILE
    res = work / "results" / "zicel_hv" / name / "base"
    logs = work / "logs" / "zicel_hv" / name / "base"
    cores = str(min(tools.jobs(), int(os.environ.get("NUM_CORES", "0")) or tools.jobs()))
    cmd = ["make", "-C", str(home), f"DESIGN_CONFIG={design}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
           f"ZICEL_BUILD={tools.BUILD}", "finish", str(res / "6_final.cdl")]
    say(f"orfs {name}: {' '.join(cmd)}")
    t0 = time.time()
    log = work / "make.log"
    rc = kit.run(cmd, log, timeout=3600)
    flow_s = time.time() - t0
    if rc != 0 or not (res / "6_final.gds").exists():
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise ZicelError(f"ORFS failed (exit {rc}): {' | '.join(tail)}; see {log}")
    route = logs / "5_2_route.log"
    rt = route_log(route.read_text(errors="replace"))
    drt_rpt = work / "reports" / "zicel_hv" / name / "base" / "5_route_drc.rpt"
    say(f"  routed in {flow_s:.0f} s: #stdCellPinNoAp {rt['std_cell_pin_no_ap']}, {rt['drt_violations']} DRT violations")
    r = {"name": name, "flow": "orfs", "command": " ".join(cmd), "run": str(work), "work": str(work), "route": rt,
         "route_log": str(route), "drt_report": str(drt_rpt), "drt_markers": count_markers(drt_rpt),
         "gds": str(res / "6_final.gds"), "def": str(res / "6_final.def")}
    r.update(signoff(name, text, res / "6_final.gds", res / "6_final.odb", res / "6_final.def",
                     res / "6_final.v", work / "signoff", say))
    r["seconds"]["flow"] = round(flow_s, 1)
    r["seconds_total"] = round(time.time() - t_start, 1)
    tools.write_atomic(work / "result.json", json.dumps(r, indent=1, default=str))
    say(f"orfs {name}: done in {r['seconds_total']:.0f} s; {work / 'result.json'}")
    return r


def orfs(name: str, say=print) -> list[str]:
    return errors_of(run_orfs(name, say))
