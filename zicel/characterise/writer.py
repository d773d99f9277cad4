"""The Liberty text of every cell at a corner, from the benches' results (deterministic)."""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

from .. import corners, tools
from ..cells import Cell
from ..corners import Corner
from ..layout import geometry
from ..logic import Logic
from ..template import TEMPLATE
from .bench import characterise
from .config import LIBRARY, LOADS_X1, MAX_TRANSITION, PINCAP_LOAD, PINCAP_SLEW, SIGFIG, SLEWS, drive, lib_cells, lib_path, loads


TABLE = f"{len(SLEWS)}x{len(LOADS_X1)}"     # the templates' size in their names: delay_8x7_x1


def num(x: float) -> str:
    """SIGFIG significant digits, fixed notation for 1e-4 <= |x| < 1e6."""
    if x == 0 or abs(x) < 1e-30:
        return "0"
    s = f"{x:.{SIGFIG}g}"
    if "e" in s:
        v = float(s)
        e = int(math.floor(math.log10(abs(v))))
        if -5 <= e < 6:
            s = f"{v:.{max(0, SIGFIG - 1 - e)}f}"
        if "." in s and "e" not in s:
            s = s.rstrip("0").rstrip(".")
    return "0" if s in ("-0", "0") else s


def nums(xs) -> str:
    return '"' + ", ".join(num(x) for x in xs) + '"'


def liberty_expr(expr: str) -> str:
    return re.sub(r"\s+", "", expr.replace("&&", "&").replace("||", "|").replace("~", "!"))


def interp_max_cap(caps, slews, trans_tables) -> float:
    """Largest load at which no output transition (any slew row) exceeds
    MAX_TRANSITION, linearly between table loads; the last load if never."""
    worst = [max(t[i][j] for t in trans_tables for i in range(len(slews))) for j in range(len(caps))]
    for j in range(1, len(caps)):
        if worst[j] > MAX_TRANSITION:
            if worst[j - 1] >= MAX_TRANSITION:
                return caps[j - 1]
            f = (MAX_TRANSITION - worst[j - 1]) / (worst[j] - worst[j - 1])
            return caps[j - 1] + f * (caps[j] - caps[j - 1])
    return caps[-1]


def tables(res: dict, cell: Cell) -> dict:
    """arc key -> {delay, trans, energy: len(SLEWS) x len(loads) list (slew rows, load columns)}."""
    pts = {(r["slew"], r["load"]): r["arcs"] for r in res["timing"]}
    out = {}
    for a in Logic(cell).arcs():
        out[a.key] = {q: [[pts[(s, l)][a.key][q] for l in loads(cell)] for s in SLEWS]
                      for q in ("delay", "trans", "energy")}
    return out


def table_block(ind: str, kind: str, tmpl: str, rows) -> list[str]:
    lines = [f"{ind}{kind} ({tmpl}) {{", f"{ind}  values ( \\"]
    for i, r in enumerate(rows):
        end = ", \\" if i < len(rows) - 1 else " \\"
        lines.append(f"{ind}    {nums(r)}{end}")
    lines += [f"{ind}  );", f"{ind}}}"]
    return lines


def templates_for(cell_list) -> list[int]:
    return sorted({drive(c) for c in cell_list if Logic(c).arcs()})


def area(cell: Cell) -> float:
    """um2 from the layout: the cell's width (its drawing spec) x the row height."""
    return geometry.spec(cell)["width"] * TEMPLATE.height


def cell_text(cell: Cell, res: dict, corner: Corner) -> list[str]:
    logic = Logic(cell)
    width = geometry.spec(cell)["width"]
    L = [f"  cell ({cell.name}) {{", f"    area : {num(area(cell))};"]
    L.append(f"    /* {width:.2f} x {TEMPLATE.height:.2f} um; table cells/{cell.name}.yaml */")
    if cell.kind in ("fill", "tap"):
        L += ["    /* no devices in the extracted netlist: leakage 0 (well diodes not modelled) */",
              "    cell_leakage_power : 0;", "    dont_touch : true;", "    dont_use : true;"]
        if cell.kind == "fill":
            L.append("    is_filler_cell : true;")
        L.append("  }")
        return L
    leak = res["leakage"][0]["states"]
    L.append(f"    cell_leakage_power : {num(sum(x['power'] for x in leak) / len(leak))};")
    if logic.inputs:
        for x in leak:
            L += ["    leakage_power () {", f"      value : {num(x['power'])};",
                  f"      when : \"{x['when']}\";", "    }"]
    for out in logic.state_outs:
        ins, rows = logic.statetable(out)
        L += [f"    statetable (\"{ins}\", \"I{out}\") {{",
              "      table : \"" + ", \\\n               ".join(rows) + "\";", "    }"]
    caps = loads(cell)
    tmpl = f"delay_{TABLE}_x{drive(cell)}"
    etmpl = f"energy_{TABLE}_x{drive(cell)}"
    pincap = res["pincap"][0]["pins"] if logic.inputs else {}
    for pin in cell.pins:
        L += [f"    pin ({pin}) {{", f"      direction : {cell.pins[pin]};"]
        if cell.pins[pin] == "input":
            r, f = pincap[pin]["rise"]["charge"], pincap[pin]["fall"]["charge"]
            L += [f"      capacitance : {num((r + f) / 2)};", f"      rise_capacitance : {num(r)};",
                  f"      fall_capacitance : {num(f)};", "    }"]
            continue
        fn = logic.funcs[pin]
        if pin in logic.state_outs:
            L += [f"      function : \"I{pin}\";", f"      internal_node : \"I{pin}\";"]
        else:
            L.append(f"      function : \"{liberty_expr(fn)}\";")
        arcs = [a for a in logic.arcs() if a.out == pin]
        tab = tables(res, cell) if arcs else {}
        maxcap = interp_max_cap(caps, SLEWS, [tab[a.key]["trans"] for a in arcs]) if arcs else caps[-1]
        L += [f"      max_capacitance : {num(maxcap)};", f"      max_transition : {num(MAX_TRANSITION)};"]
        for rel in [p for p in logic.inputs if any(a.pin == p for a in arcs)]:
            rel_arcs = [a for a in arcs if a.pin == rel]
            L += ["      timing () {", f"        related_pin : \"{rel}\";",
                  f"        timing_sense : {logic.sense(rel, pin)};", "        timing_type : combinational;"]
            for a in sorted(rel_arcs, key=lambda a: not a.out_rise):
                d = "rise" if a.out_rise else "fall"
                L += table_block("        ", f"cell_{d}", tmpl, tab[a.key]["delay"])
                L += table_block("        ", f"{d}_transition", tmpl, tab[a.key]["trans"])
            L.append("      }")
            L += ["      internal_power () {", f"        related_pin : \"{rel}\";"]
            for a in sorted(rel_arcs, key=lambda a: not a.out_rise):
                d = "rise" if a.out_rise else "fall"
                L += table_block("        ", f"{d}_power", etmpl, tab[a.key]["energy"])
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def lib_text(cell_list: list[Cell], res: dict, corner: str) -> str:
    c = corners.corner(corner)
    lib = f"{LIBRARY}_{c.lib_name}"
    axes = "; ".join(f"x{k}: " + ", ".join(num(x * k) for x in LOADS_X1) for k in templates_for(cell_list))
    head = [
        "/*",
        f" {lib}: zicel 3.3 V C-element library (IHP SG13G2 sg13_hv_nmos / sg13_hv_pmos).",
        f" Generated by zicel.characterise (`zicel lib --corner {corner}`); do not edit.",
        f" Corner: {c.models} {c.section}, VDD {c.vdd:g} V, {c.temp:g} C (zicel/corners.py).",
        " Netlists: Magic R+C extraction of each cell between two TAPs (zicel pex, CELL_rc.spice).",
        " ngspice, ideal PWL inputs (slew 20-80 %, ramp 0-100 % = slew / 0.6), ideal C load.",
        " delay 50 %-50 %; transition 20-80 %; internal energy = VDD source energy over the",
        "   step window minus C_load*VDD^2 for a rising output; leakage = VDD * the DC supply",
        "   current in each reachable state (C-only netlist); pin capacitance = charge from an",
        f"   ideal source during a {PINCAP_SLEW:g} ns edge / VDD ({PINCAP_LOAD * 1e3:g} fF on the output),",
        "   in the state of that input's timing arc (reports/characterisation.md: cross-check).",
        f" Axes: input slew (ns) {', '.join(num(s) for s in SLEWS)};",
        f"   load (pF) per drive unit {axes}.",
        f" max_transition {num(MAX_TRANSITION)} ns on every output (the slew axis' end);",
        "   max_capacitance = load where the worst transition reaches it (table end if never).",
        " State-holding outputs (C-elements): statetable + internal_node + function \"IQ\",",
        "   combinational positive_unate arcs from every input that can switch the output,",
        "   each measured in the state that sensitises it (e.g. A->Q rise with B already high).",
        "   A reset input RN is modelled the same way: RN->Q fall (RN low clears) and RN->Q",
        "   rise (release with A = B = 1 sets Q); no recovery/removal checks: a C-element",
        "   samples nothing, releasing RN is just another set input, timed by its RN->Q arc.",
        "*/",
        f"library ({lib}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.005;",
        "  default_input_pin_cap : 0.005;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {num(MAX_TRANSITION)};",
        "  in_place_swap_mode : match_footprint;",
        "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;", f"  nom_temperature : {num(c.temp)};", f"  nom_voltage : {num(c.vdd)};",
        f"  operating_conditions ({c.lib_name}) {{", "    process : 1;", f"    temperature : {num(c.temp)};",
        f"    voltage : {num(c.vdd)};", "  }", f"  default_operating_conditions : {c.lib_name};",
    ]
    for k in templates_for(cell_list):
        ld = [x * k for x in LOADS_X1]
        head += [f"  lu_table_template (delay_{TABLE}_x{k}) {{", "    variable_1 : input_net_transition;",
                 "    variable_2 : total_output_net_capacitance;", f"    index_1 ({nums(SLEWS)});",
                 f"    index_2 ({nums(ld)});", "  }",
                 f"  power_lut_template (energy_{TABLE}_x{k}) {{", "    variable_1 : input_transition_time;",
                 "    variable_2 : total_output_net_capacitance;", f"    index_1 ({nums(SLEWS)});",
                 f"    index_2 ({nums(ld)});", "  }"]
    body = []
    for cell in sorted(cell_list, key=lambda x: x.name):
        body += cell_text(cell, res.get(cell.name, {}), c)
    return "\n".join(head + body + ["}", ""])


def write_lib(corner: str, out: Path | None = None, cell_list: list[Cell] | None = None, say=print,
              fresh: bool = False, record: Path | None = None) -> Path:
    """Characterise every cell at CORNER (FRESH: no deck from the cache) and write its Liberty
    (default lib/zicel_hv_<corner>.lib); the run's results and statistics go to RECORD/<corner>.json
    (default build/lib/)."""
    corners.corner(corner)
    cell_list = cell_list or lib_cells()
    res = characterise(cell_list, corner, say, fresh)
    path = out or lib_path(corner)
    tools.write_atomic(path, lib_text(cell_list, res, corner))
    tools.write_atomic((record or tools.BUILD / "lib") / f"{corner}.json", json.dumps(res, indent=1, sort_keys=True))
    say(f"lib {corner}: wrote {path}")
    return path
