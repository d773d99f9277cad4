"""OpenROAD: floorplan on the library's site, the flow's parameters, the log and DEF read back."""
from __future__ import annotations

import math
import re
from pathlib import Path


from .. import cells as cells_mod
from .. import kit, tools
from ..errors import ZicelError
from ..template import TEMPLATE as T
from .config import BLOCKS, MARGIN_ROWS, MARGIN_SITES, flow_home


# --- OpenROAD ------------------------------------------------------------------
def floorplan(cell_area: float, utilisation: float) -> tuple[list[float], list[float], int, int]:
    """Die and core boxes (um) for CELL_AREA at UTILISATION (before taps): square-ish core,
    width a whole number of sites, height a whole number of rows, core origin
    on the row grid."""
    sw, h = T.site_width, T.height
    core_area = cell_area / utilisation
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


def write_params(run: Path, name: str, netlist_path: Path, cell_area: float, libs: list[Path], flow: dict) -> dict:
    """params.tcl for flow.tcl; FLOW: the block's settings (config.settings)."""
    die, core, rows, sites = floorplan(cell_area, flow["utilisation"])
    fillers = sorted((c for c in cells_mod.names() if cells_mod.get(c).kind == "fill"),
                     key=lambda c: -(cells_mod.get(c).width_sites or 0))
    physical = [c for c in cells_mod.names() if cells_mod.get(c).kind in ("fill", "tap")]
    rcx = flow_home() / "platforms" / "ihp-sg13g2" / "IHP_rcx_patterns.rules"
    if not rcx.exists():
        raise ZicelError(f"{rcx} not found: OpenROAD extract_parasitics needs the ORFS sg13g2 RCX rules")
    z = {
        "tech_lef": kit.root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
        "cell_lef": run / f"{T.library}.lef",
        "liberty": tcl_list(libs),
        "netlist": netlist_path,
        "top": name,
        "blocks": BLOCKS,           # a block's flow.tcl may source another block's steps (muller8's)
        "site": T.site,
        "die": tcl_list(die),
        "core": tcl_list(core),
        "tracks": tcl_list(tracks()),
        "tap_distance": T.tap_pitch_max / 2,
        "rail_width": T.rail_width,
        "strap_width": 2.0,
        "strap_pitch": 20.0,
        "strap_offset": 5.0,
        "density": flow["density"],
        "threads": tools.jobs(),
        "fillers": tcl_list(fillers),
        "physical_only": tcl_list(physical),
        "drc_report": run / "drt.rpt",
        "cells_cdl": run / "cells.cdl",
        "rcx_rules": rcx,
    }
    tools.write_atomic(run / "params.tcl", "".join(
        f"set ::z({k}) {v if str(v).startswith('{') else '{' + str(v) + '}'}\n" for k, v in z.items()))
    return {"die": die, "core": core, "rows": rows, "sites": sites, **flow}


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


def route_times(log: str) -> dict:
    """Pin access and detailed routing from the OpenROAD log: CPU and wall seconds (DRT-0267 lines after
    each step's start), violations per detailed-route iteration."""
    secs = lambda hms: sum(int(x) * f for x, f in zip(hms.split(":"), (3600, 60, 1)))
    out = {}
    for step, mark in (("pin_access", "ZICEL time global_route"), ("detailed_route", "ZICEL time pin_access")):
        part = log.split(mark, 1)[-1].split("ZICEL time", 1)[0]
        t = re.findall(r"DRT-0267\] cpu time = ([\d:]+), elapsed time = ([\d:]+)", part)
        out[step] = {"cpu": sum(secs(c) for c, _ in t), "wall": sum(secs(w) for _, w in t)}
    dr = log.split("ZICEL time pin_access", 1)[-1]
    out["violations"] = [int(v) for v in re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", dr)]
    return out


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
