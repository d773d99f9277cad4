"""Blocks: where they live, their inputs, the flow's fixed numbers."""
from __future__ import annotations

import os
import re
import resource
from pathlib import Path

import yaml

from .. import cells as cells_mod
from .. import tools
from ..characterise.config import lib_path
from ..errors import ZicelError


BLOCKS = tools.ROOT / "blocks"
STA_CORNERS = ("tt", "ss")
UTILISATION = 0.55          # target core utilisation before fillers (logic cells / core; taps come on top)
DENSITY = 0.6               # global_placement -density (at least the utilisation with taps)
FLOW_TCL = BLOCKS / "muller8" / "flow.tcl"   # the plain OpenROAD flow, for a block without its own flow.tcl
MARGIN_SITES = 10           # die margin left/right of the core, in sites (pins, straps)
MARGIN_ROWS = 1             # die margin below/above the core, in rows
PX_PER_UM = 20              # reports/blocks/NAME.png
PNG_MAX_PX = 1600           # a larger block's picture: at most this many pixels on its long side
# left out of reports/blocks/NAME.png: the cells' outlines and the layers that cover whole cells
HIDE_NAMES = {"DigiBnd": (16, 0), "prBoundary": (189, 4), "ThickGateOx": (44, 0), "NWell": (31, 0), "pSD": (14, 0)}
HIDE = list(HIDE_NAMES.values())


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


def settings(name: str) -> dict:
    """The block's flow settings: the `flow:` section of blocks/NAME/block.yaml (a block may choose
    its utilisation and placement density) over UTILISATION and DENSITY."""
    out = {"utilisation": UTILISATION, "density": DENSITY}
    path = BLOCKS / name / "block.yaml"
    flow = (yaml.safe_load(path.read_text()) or {}).get("flow") or {} if path.exists() else {}
    bad = sorted(set(flow) - set(out))
    if bad:
        raise ZicelError(f"{path}: unknown flow setting(s) {', '.join(bad)}; known: {', '.join(out)}")
    out.update(flow)
    if not all(isinstance(v, (int, float)) and 0 < v <= 1 for v in out.values()) or out["density"] < out["utilisation"]:
        raise ZicelError(f"{path}: flow {out}: want 0 < utilisation <= density <= 1")
    return out


def liberty(corner: str) -> Path | None:
    p = lib_path(corner)
    return p if p.exists() else None


def flow_home() -> Path:
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "util" / "def2stream.py").exists():
        raise ZicelError(f"{home}/util/def2stream.py not found; export FLOW_HOME=<OpenROAD-flow-scripts>/flow")
    return home


def names() -> list[str]:
    """Every block: a folder of blocks/ with NAME/NAME.v."""
    return sorted(d.name for d in BLOCKS.iterdir() if (d / f"{d.name}.v").exists()) if BLOCKS.exists() else []


def coverage() -> dict[str, list[str]]:
    """Library cell -> the blocks that use it: instantiated in the block's netlist, or
    (taps and fillers) inserted by every block's flow."""
    flow_cells = [c.name for c in cells_mod.select("all") if c.kind in ("tap", "fill")]
    out: dict[str, list[str]] = {n: [] for n in cells_mod.names()}
    for b in names():
        used = {c for c, _ in instances((BLOCKS / b / f"{b}.v").read_text())} | set(flow_cells)
        for c in used & set(out):
            out[c].append(b)
    return out
