"""`zicel librelane NAME`: blocks/NAME/librelane.yaml through LibreLane's Classic flow with
the kit's ihp-sg13g2 (--manual-pdk) and the zicel_hv cells in place of sg13g2_stdcell:

    librelane --manual-pdk --pdk-root $PDK_ROOT --pdk ihp-sg13g2 build/librelane/NAME/config.json

config.json is the block's YAML with every dir:: path made absolute and the build products
(the cells' GDS, SPICE, CDL) taken from tools.BUILD. The result is signed off as for ORFS
(zicel.blocks.userflow) and LibreLane's own verdicts (its Manufacturability report: KLayout
and Magic DRC, Netgen LVS, antenna) are read back and reported beside ours, never waived.
LibreLane runs from its own virtual environment: $ZICEL_LIBRELANE, <repo>/.venv-librelane,
or PATH (3.0.12; 3.0.13 and newer stop at their first timing step on these machines).
"""
from __future__ import annotations

import glob
import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import yaml

from .. import kit, tools
from ..errors import ZicelError
from .userflow import count_markers, errors_of, prepare, route_log, signoff

VERSION = "3.0.12"
RUN_TAG = "zicel"


def executable() -> str:
    for cand in (os.environ.get("ZICEL_LIBRELANE"), str(tools.ROOT / ".venv-librelane" / "bin" / "librelane"),
                 shutil.which("librelane")):
        if cand and Path(cand).exists():
            return cand
    raise ZicelError("librelane not found: `make librelane` (a virtual environment .venv-librelane with "
                     f"librelane=={VERSION}), or set ZICEL_LIBRELANE")


def version(exe: str) -> str:
    p = subprocess.run([exe, "--version"], capture_output=True, text=True, timeout=120)
    m = re.search(r"LibreLane v(\S+)", p.stdout + p.stderr)
    return m.group(1) if m else "?"


def resolve(value, here: Path):
    """dir:: paths -> absolute (globs expanded, a list flattened); build/ -> tools.BUILD."""
    if isinstance(value, str) and value.startswith("dir::"):
        path = os.path.normpath(here / value[5:])
        build = str(tools.ROOT / "build")
        if path == build or path.startswith(build + os.sep):
            path = str(tools.BUILD) + path[len(build):]
        if "*" in path:
            found = sorted(glob.glob(path))
            if not found:
                raise ZicelError(f"{value}: nothing matches {path} (run `zicel gen all`)")
            return found
        return path
    if isinstance(value, list):
        out = []
        for v in value:
            r = resolve(v, here)
            out.extend(r if isinstance(r, list) and isinstance(v, str) and "*" in v else [r])
        return out
    if isinstance(value, dict):
        return {k: resolve(v, here) for k, v in value.items()}
    return value


def verdicts(log_text: str, metrics: dict) -> dict:
    """LibreLane's own Manufacturability verdicts and its deferred errors, from its log, and
    its DRC counts from its final metrics (its log prints them only when one is non-zero);
    a count the run did not report is None."""
    def section(name):
        m = re.search(rf"^\* {name}\s*\n(.*?)(?=^\* |\Z|^\[)", log_text, re.M | re.S)
        return m.group(1).strip() if m else ""
    return {
        "antenna": section("Antenna").splitlines()[0] if section("Antenna") else "",
        "lvs": section("LVS").splitlines()[0] if section("LVS") else "",
        "klayout_drc": metrics.get("klayout__drc_error__count"),
        "magic_drc": metrics.get("magic__drc_error__count"),
        "deferred": re.findall(r"^\s*(\d+ [A-Za-z][^\n]*?errors? found\.)", log_text, re.M),
    }


def run_librelane(name: str, say=print) -> dict:
    t_start = time.time()
    src, text = prepare(name, say)
    yml = src / "librelane.yaml"
    if not yml.exists():
        raise ZicelError(f"{yml} missing: the block's LibreLane config (see blocks/muller8/librelane.yaml)")
    exe = executable()
    ver = version(exe)
    work = tools.build("librelane", name, ".keep").parent
    config = resolve(yaml.safe_load(yml.read_text()), src)
    tools.write_atomic(work / "config.json", json.dumps(config, indent=1))
    cmd = [exe, "--manual-pdk", "--pdk-root", str(kit.root().parent), "--pdk", "ihp-sg13g2",
           "--run-tag", RUN_TAG, "--overwrite", "-j", str(tools.jobs()), "--hide-progress-bar",
           str(work / "config.json")]
    say(f"librelane {name} (LibreLane {ver}): {' '.join(cmd)}")
    t0 = time.time()
    log = work / "librelane.log"
    rc = kit.run(cmd, log, cwd=work, timeout=3600)
    flow_s = time.time() - t0
    text_log = log.read_text(errors="replace")
    runs = work / "runs" / RUN_TAG
    final = runs / "final"
    gds = final / "gds" / f"{name}.gds"
    drt_dirs = sorted(runs.glob("*-openroad-detailedrouting"))
    if not gds.exists() or not drt_dirs:
        tail = [ln for ln in text_log.splitlines() if "ERROR" in ln][-3:] or text_log.splitlines()[-3:]
        raise ZicelError(f"LibreLane {ver} stopped before a final GDS (exit {rc}): {' | '.join(tail)}; see {log}")
    route = drt_dirs[-1] / "openroad-detailedrouting.log"
    rt = route_log(route.read_text(errors="replace"))
    metrics = final / "metrics.json"
    v = verdicts(text_log, json.loads(metrics.read_text()) if metrics.exists() else {})
    say(f"  routed, flow {flow_s:.0f} s (exit {rc}): #stdCellPinNoAp {rt['std_cell_pin_no_ap']},"
        f" {rt['drt_violations']} DRT violations; LibreLane: LVS {v['lvs']}, KLayout DRC {v['klayout_drc']},"
        f" Magic DRC {v['magic_drc']}, antenna {v['antenna']}")
    drt_rpt = drt_dirs[-1] / f"{name}.drc"
    r = {"name": name, "flow": "librelane", "version": ver, "command": " ".join(cmd), "exit": rc,
         "run": str(runs), "work": str(work), "route": rt, "route_log": str(route), "drt_report": str(drt_rpt),
         "drt_markers": count_markers(drt_rpt), "librelane": v, "gds": str(gds),
         "def": str(final / "def" / f"{name}.def")}
    r.update(signoff(name, text, gds, final / "odb" / f"{name}.odb", final / "def" / f"{name}.def",
                     final / "nl" / f"{name}.nl.v", work / "signoff", say))
    r["seconds"]["flow"] = round(flow_s, 1)
    r["seconds_total"] = round(time.time() - t_start, 1)
    tools.write_atomic(work / "result.json", json.dumps(r, indent=1, default=str))
    say(f"librelane {name}: done in {r['seconds_total']:.0f} s; {work / 'result.json'}")
    return r


def own_errors(r: dict) -> list[str]:
    """LibreLane's own failed verdicts (reported as they are: its Magic DRC runs the kit's
    Magic tech, which lacks the DigiBnd rules of the kit's KLayout deck, e.g. NW.e1.dig)."""
    v, e = r["librelane"], []
    if r["exit"] != 0:
        e.append(f"LibreLane exit {r['exit']}: {'; '.join(v['deferred']) or 'see its log'}")
    if v["magic_drc"]:
        e.append(f"LibreLane Magic DRC: {v['magic_drc']} markers; open {r['run']}/*-magic-drc/reports/drc.magic.rpt")
    if v["klayout_drc"]:
        e.append(f"LibreLane KLayout DRC: {v['klayout_drc']} markers")
    if not v["lvs"].startswith("Passed"):
        e.append(f"LibreLane LVS: {v['lvs'] or 'no verdict'}")
    return e


def librelane(name: str, say=print) -> list[str]:
    r = run_librelane(name, say)
    return errors_of(r) + own_errors(r)
