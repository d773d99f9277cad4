"""reports/block.md: every block of blocks/, an index with one summary row per block and then
each block's sections; the pictures reports/blocks/NAME.png.

`zicel block NAME` writes its own part (write_block): reports/blocks/NAME.md (its sections:
report_md, the shared ones and its bench's) and reports/blocks/NAME.json (its summary row),
then puts reports/block.md together (write_index) from every reports/blocks/NAME.json and
NAME.md, so a block not routed in this run keeps what its last run wrote.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import yaml

from .. import cells as cells_mod
from .. import tools
from ..layout.show import render
from ..template import TEMPLATE as T
from .config import BLOCKS, HIDE, HIDE_NAMES, PNG_MAX_PX, PX_PER_UM, UTILISATION
from .sta import stages


# --- report ----------------------------------------------------------------------
BLOCK_REPORTS = tools.REPORTS / "blocks"
INDEX = tools.REPORTS / "block.md"


def px_per_um(die: list) -> float:
    """PX_PER_UM, or less for a block whose long side would pass PNG_MAX_PX pixels."""
    return min(PX_PER_UM, PNG_MAX_PX / max(die[2] - die[0], die[3] - die[1]))


def picture(gds: Path, name: str, die: list) -> Path:
    """reports/blocks/NAME.png: the routed block in the kit's colours with a legend, labels
    off (hundreds of pin labels would hide the drawing), the cells' outlines and whole-cell
    layers (HIDE) left out so the routing shows."""
    return render(gds, name, BLOCK_REPORTS / f"{name}.png", px_per_um(die), hide=HIDE, labels=False)[0]


def fmt(v, f="{:.3f}"):
    return "-" if v is None else f.format(v)


def report_md(r: dict, bench) -> str:
    """The shared sections of a block's report, with the sections of its bench (zicel.blocks.benches)."""
    name = r["name"]
    o = r["openroad"]
    lines = [f"# Block `{name}`", "",
             f"Regenerate: `zicel block {name}` (about {r['seconds_total']:.0f} s here). Source: "
             f"`blocks/{name}/{name}.v` (netlist), `{name}.sdc`, `flow.tcl`, `{name}_tb.v`.", "",
             bench.about, "",
             "## Sign-off", "",
             "| check | result |", "|---|---|",
             f"| OpenROAD pin access | #stdCellPinNoAp = {o['std_cell_pin_no_ap']}, DRT-0073/0074: "
             f"{', '.join(o['no_access']) or 'none'} |",
             f"| detailed routing | {o['drt_violations']} violations |",
             f"| taps | {o['taps']} tapcells + {o['endcaps']} row-end TAPs; largest tap spacing (tap to tap, 2x row end to tap) "
             f"{max(r['tap_gaps']):.2f} um (template tap_pitch_max {T.tap_pitch_max}) |",
             f"| kit DRC (run_drc.py --no_density, extra rules, flat) | "
             f"{sum(r['drc']['violations'].values())} violations over {r['drc']['rules_ran']} rules |",
             f"| kit LVS (run_lvs.py --run_mode=deep; merged GDS kept hierarchical vs the cells' CDL with bulk "
             f"pins and the write_cdl netlist) | {'match' if r['lvs']['match'] else 'FAIL ' + r['lvs']['why']}"
             f" ({r['lvs'].get('instances')} cell instances, {r['lvs'].get('devices')} devices) |",
             f"| netgen (Magic extraction of the block flattened vs the cells' SPICE and the write_cdl netlist) | "
             f"{'match' if r['netgen']['match'] else 'FAIL ' + r['netgen']['why']} (devices layout / schematic: "
             f"{' / '.join(map(str, r['netgen']['devices']))}) |",
             f"| pin deck on the routed block | {'pass' if r['pins']['pass'] else 'FAIL'} "
             f"({r['pins']['count']} cell pins, >= 2 on-grid Via1 sites each) |",
             f"| iverilog token test | {'pass' if r['iverilog']['pass'] else 'FAIL ' + r['iverilog']['why']}: "
             f"{r['iverilog'].get('summary', '')} |",
             f"| ngspice, transistor level | {'pass' if r['spice']['pass'] else 'FAIL ' + r['spice']['why']}: "
             f"{r['spice'].get('summary', '')} |",
             "", "## Size and routing", "",
             f"- die {r['floorplan']['die'][2]:.2f} x {r['floorplan']['die'][3]:.2f} um, core "
             f"{r['floorplan']['core'][2] - r['floorplan']['core'][0]:.2f} x "
             f"{r['floorplan']['core'][3] - r['floorplan']['core'][1]:.2f} um "
             f"({r['floorplan']['rows']} rows of {r['floorplan']['sites']} sites), core area {r['core_area']:.1f} um^2",
             f"- cell area {r['cell_area']:.1f} um^2 (logic cells {r['logic_area']:.1f}, taps {r['tap_area']:.1f});"
             f" utilisation {o['utilisation']}% (OpenROAD, taps included, before fillers; target {r['floorplan'].get('utilisation', UTILISATION):.0%} before taps)",
             f"- wirelength {o['wirelength_um']} um, {o['vias']} vias (Metal2-Metal5 signal routing)",
             f"- OpenROAD run {r['seconds']['openroad']:.1f} s; detailed routing "
             f"{o['times_ms'].get('detailed_route', 0) / 1000:.2f} s, global routing "
             f"{o['times_ms'].get('global_route', 0) / 1000:.2f} s, placement "
             f"{(o['times_ms'].get('global_placement', 0) + o['times_ms'].get('detailed_placement', 0)) / 1000:.2f} s",
             "- wall times (s): " + ", ".join(f"{k} {v:.1f}" for k, v in r["seconds"].items()),
             "", "## Cells", "", "| cell | count | job |", "|---|---|---|"]
    for cell, n in sorted(r["cell_count"].items()):
        lines.append(f"| `{cell}` | {n} | {r['jobs'].get(cell, '')} |")
    missing = sorted(set(cells_mod.names()) - set(r["cell_count"]))
    lines += ["", ("Every cell of `cells/` is in the routed block." if not missing
                   else f"Cells of `cells/` not in this block ({len(missing)}): " + ", ".join(missing)), ""]
    lines += bench.report(r)
    png = Path(r["png"]).name if r.get("png") else f"{name}.png"
    lines += ["", f"![{name}]({png})", "",
              f"Routed block ({px_per_um(r['floorplan']['die']):.3g} px/um, kit layer colours, legend on the right; left out so the routing "
              f"shows: {', '.join(HIDE_NAMES)}): `build/block/{name}/{name}.gds`.", ""]
    return "\n".join(lines)


def jobs_from_netlist(name: str, text: str) -> dict:
    """Cell -> its job in the block: blocks/NAME/roles.yaml, then each stage's cell."""
    roles = BLOCKS / name / "roles.yaml"
    fixed = yaml.safe_load(roles.read_text()) if roles.exists() else {}
    jobs = dict(fixed)
    for inst, (cell, _) in sorted(stages(text).items()):
        if cell in fixed:
            continue
        role = "fork stage" if inst == "s1" else "stage"
        jobs[cell] = (jobs[cell] + ", " if cell in jobs else "") + f"{role} {inst}"
    return jobs


# --- every block: reports/block.md ----------------------------------------------------
def summary(r: dict, bench, errors: list[str]) -> dict:
    """The block's row in the index of reports/block.md."""
    o = r["openroad"]
    cells = sum(n for c, n in r["cell_count"].items() if cells_mod.get(c).kind not in ("tap", "fill"))
    return {"name": r["name"], "about": bench.about.split(":")[0].split(" (")[0].rstrip("."), "cells": cells,
            "core_um2": round(r["core_area"], 1), "pin_access": f"{sum(o['std_cell_pin_no_ap'])} / {o['drt_violations']}",
            "drc": sum(r["drc"]["violations"].values()), "lvs": "match" if r["lvs"]["match"] else "FAIL",
            "pins": "pass" if r["pins"]["pass"] else "FAIL",
            "sta": ", ".join(f"{c}: {d.get('summary', '')}" for c, d in r["sta"].items()) or f"not run ({r['sta_note']})",
            "iverilog": "pass" if r["iverilog"]["pass"] else "FAIL",
            "ngspice": ("pass" if r["spice"]["pass"] else "FAIL") + f" ({r['spice'].get('summary', '')})",
            "errors": len(errors), "seconds": r["seconds_total"]}


def write_block(r: dict, bench, errors: list[str]) -> Path:
    """reports/blocks/NAME.md and NAME.json of one block run, then reports/block.md."""
    name = r["name"]
    tools.write_atomic(BLOCK_REPORTS / f"{name}.md", report_md(r, bench))
    tools.write_atomic(BLOCK_REPORTS / f"{name}.json", json.dumps(summary(r, bench, errors), indent=1) + "\n")
    return write_index()


def write_index() -> Path:
    """reports/block.md from every block's part in reports/blocks/ (module docstring)."""
    rows = [json.loads(p.read_text()) for p in sorted(BLOCK_REPORTS.glob("*.json"))]
    L = ["# Blocks", "",
         "Each block is routed and signed off by `zicel block NAME` (zicel/blocks/flow.py: OpenROAD from "
         "blocks/NAME/flow.tcl, def2stream, kit DRC and LVS of the merged GDS, the pin deck on the routed block, "
         "OpenSTA, iverilog with blocks/NAME/NAME_tb.v, ngspice), which rewrites its part below "
         "(reports/blocks/NAME.md, NAME.json, NAME.png) and this index. Regenerate all: "
         + ", ".join(f"`zicel block {x['name']}`" for x in rows) + ".", "",
         "| block | what | cells | core (um^2) | #stdCellPinNoAp / DRT violations | kit DRC | kit LVS | pin deck |"
         " STA | iverilog | ngspice | flow errors | run (s) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for x in rows:
        L.append(f"| [{x['name']}](#block-{x['name']}) | {x['about']} | {x['cells']} | {x['core_um2']:.0f} | "
                 f"{x['pin_access']} | {x['drc']} | {x['lvs']} | {x['pins']} | {x['sta']} | {x['iverilog']} | "
                 f"{x['ngspice']} | {x['errors']} | {x['seconds']:.0f} |")
    for x in rows:
        part = (BLOCK_REPORTS / f"{x['name']}.md").read_text()
        part = re.sub(r"^(#+) ", r"#\1 ", part, flags=re.M)                # one level below the index
        part = re.sub(r"\]\((?!http)([^)/]+\.png)\)", r"](blocks/\1)", part)   # pictures beside the part
        L += ["", part.rstrip()]
    tools.write_atomic(INDEX, "\n".join(L) + "\n")
    return INDEX
