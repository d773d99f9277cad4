"""reports/block.md and reports/block.png of a routed block."""
from __future__ import annotations

from pathlib import Path

import yaml

from .. import cells as cells_mod
from .. import tools
from ..layout.show import render
from ..template import TEMPLATE as T
from .benches.muller8 import PERIODS, STEADY
from .config import BLOCKS, HIDE, HIDE_NAMES, PX_PER_UM, STA_CORNERS, UTILISATION
from .sta import stages


# --- report ----------------------------------------------------------------------
def picture(gds: Path, name: str) -> Path:
    """reports/block.png (muller8) or reports/NAME.png: the routed block in the kit's
    colours with a legend, labels off (hundreds of pin labels would hide the drawing),
    the cells' outlines and whole-cell layers (HIDE) left out so the routing shows."""
    out = tools.REPORTS / ("block.png" if name == "muller8" else f"{name}.png")
    return render(gds, name, out, PX_PER_UM, hide=HIDE, labels=False)[0]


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
             "branches and a three-input C-element join.", "",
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
             f"{'match' if r['lvs']['match'] else 'FAIL ' + r['lvs']['why']} ({r['lvs']['extracted']} devices) |",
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
    missing = sorted(set(cells_mod.names()) - set(r["cell_count"]))
    lines += ["", ("Every cell of `cells/` is in the routed block." if not missing
                   else f"Cells of `cells/` not in this block ({len(missing)}): " + ", ".join(missing)), ""]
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
              f"Routed block ({PX_PER_UM} px/um, kit layer colours, legend on the right; left out so the routing "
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
