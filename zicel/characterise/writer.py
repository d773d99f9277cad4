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
from . import keys
from .bench import characterise, ensure_extracted
from .reader import read_lib
from .config import (LIBRARY, LOADS_X1, MAX_TRANSITION, PINCAP_LOAD, PINCAP_R, PINCAP_SLEW, SIGFIG, SLEWS, drive,
                     lib_cells, lib_path, loads, record_path)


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


def written(x: float) -> float:
    """X as the Liberty holds it (num: SIGFIG digits): the writer computes everything it derives
    (a mean, a max_capacitance) from these, so the text follows from the numbers it shows and
    a Liberty read back (reader.read_lib) writes the same text again."""
    return float(num(x))


def tables_of(res: dict, cell: Cell) -> dict:
    """A cell's bench results (characterise) -> its tables, every number as written:
    {timing: {arc key: {delay, trans, energy: len(SLEWS) x len(loads) rows (slew rows, load
    columns)}}, leakage: [{when, power}], pincap: {pin: {rise, fall: {charge, rc}}}}."""
    out: dict = {"timing": {}, "leakage": [], "pincap": {}}
    if res.get("timing"):
        pts = {(r["slew"], r["load"]): r["arcs"] for r in res["timing"]}
        for a in Logic(cell).arcs():
            out["timing"][a.key] = {q: [[written(pts[(s, l)][a.key][q]) for l in loads(cell)] for s in SLEWS]
                                    for q in ("delay", "trans", "energy")}
    if res.get("leakage"):
        out["leakage"] = [{"when": x["when"], "power": written(x["power"])} for x in res["leakage"][0]["states"]]
    if res.get("pincap"):
        out["pincap"] = {pin: {e: {k: written(v[e][k]) for k in ("charge", "rc")} for e in ("rise", "fall")}
                         for pin, v in res["pincap"][0]["pins"].items()}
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


def cell_text(cell: Cell, tab: dict, corner: Corner) -> list[str]:
    """The group of CELL (TAB: tables_of) at CORNER."""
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
    leak = tab["leakage"]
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
    pincap = tab["pincap"] if logic.inputs else {}
    for pin in cell.pins:
        L += [f"    pin ({pin}) {{", f"      direction : {cell.pins[pin]};"]
        if cell.pins[pin] == "input":
            r, f = pincap[pin]["rise"]["charge"], pincap[pin]["fall"]["charge"]
            L += [f"      capacitance : {num((r + f) / 2)};", f"      rise_capacitance : {num(r)};",
                  f"      fall_capacitance : {num(f)};",
                  f"      /* cross-check, charge through {PINCAP_R / 1e3:g} kohm: rise {num(pincap[pin]['rise']['rc'])},"
                  f" fall {num(pincap[pin]['fall']['rc'])} */", "    }"]
            continue
        fn = logic.funcs[pin]
        if pin in logic.state_outs:
            L += [f"      function : \"I{pin}\";", f"      internal_node : \"I{pin}\";"]
        else:
            L.append(f"      function : \"{liberty_expr(fn)}\";")
        arcs = [a for a in logic.arcs() if a.out == pin]
        timing = tab["timing"]
        maxcap = interp_max_cap(caps, SLEWS, [timing[a.key]["trans"] for a in arcs]) if arcs else caps[-1]
        L += [f"      max_capacitance : {num(maxcap)};", f"      max_transition : {num(MAX_TRANSITION)};"]
        for rel in [p for p in logic.inputs if any(a.pin == p for a in arcs)]:
            rel_arcs = [a for a in arcs if a.pin == rel]
            L += ["      timing () {", f"        related_pin : \"{rel}\";",
                  f"        timing_sense : {logic.sense(rel, pin)};", "        timing_type : combinational;"]
            for a in sorted(rel_arcs, key=lambda a: not a.out_rise):
                d = "rise" if a.out_rise else "fall"
                L += table_block("        ", f"cell_{d}", tmpl, timing[a.key]["delay"])
                L += table_block("        ", f"{d}_transition", tmpl, timing[a.key]["trans"])
            L.append("      }")
            L += ["      internal_power () {", f"        related_pin : \"{rel}\";"]
            for a in sorted(rel_arcs, key=lambda a: not a.out_rise):
                d = "rise" if a.out_rise else "fall"
                L += table_block("        ", f"{d}_power", etmpl, timing[a.key]["energy"])
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def lib_text(cell_list: list[Cell], tabs: dict, corner: str, cell_keys: dict) -> str:
    """The Liberty of CELL_LIST at CORNER from their tables (TABS: cell -> tables_of), each group
    after its key line (CELL_KEYS: cell -> keys.cell_key)."""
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
        " Before each cell's group, its key: a sha256 of everything that makes its tables (the",
        "   decks with the netlists' content in place of their paths, the kit's models and OSDI",
        "   libraries, the ngspice binary, the .spiceinit; zicel/characterise/keys.py) and a",
        "   sha256 of the group's text. `zicel lib` simulates a cell whose key differs and takes",
        "   the others from this file; CI checks both hashes.",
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
        group = cell_text(cell, tabs[cell.name], c)
        body += [keys.key_line(cell.name, corner, cell_keys[cell.name], "\n".join(group) + "\n")] + group
    return "\n".join(head + body + ["}", ""])


def plan(corner: str, committed: Path | None, cell_list: list[Cell], fresh: bool = False) -> dict:
    """Which cells of CELL_LIST to simulate at CORNER: every deck built, every key computed
    (keys.cell_key); a cell is simulated when COMMITTED (a Liberty written here; None or a missing
    file: every cell) has no readable group for it, no or a garbled key line, a text that does
    not match the hash there, another key, or when FRESH -> {keys, committed (reader.read_lib),
    simulate {cell: reasons}}."""
    c = corners.corner(corner)
    ensure_extracted(cell_list, say=lambda *_: None)
    cell_keys = {cell.name: keys.cell_key(cell, c) for cell in cell_list}
    old = read_lib(committed.read_text(), corner, cell_list) if committed and committed.exists() else {}
    why: dict = {}
    for cell in cell_list:
        r = old.get(cell.name)
        reasons = list(r["problems"]) if r else [f"{cell.name} {corner}: no committed Liberty {committed}"]
        if r and r["inputs"] is not None and r["inputs"] != cell_keys[cell.name]:
            reasons.append(f"{cell.name} {corner}: its inputs changed (key {r['inputs'][:12]} on its key line,"
                           f" {cell_keys[cell.name][:12]} now)")
        if fresh:
            reasons.append(f"{cell.name} {corner}: every cell simulated (fresh)")
        if reasons:
            why[cell.name] = reasons
    return {"keys": cell_keys, "committed": old, "simulate": why}


def regenerate(corner: str, committed: Path | None = None, cell_list: list[Cell] | None = None, say=print,
               fresh: bool = False, cold: set | None = None) -> dict:
    """The Liberty of CELL_LIST (default every cell) at CORNER, keyed by content (plan: COMMITTED,
    default lib/, gives the groups of the cells whose key, text and tables it holds as they are
    now; the others are simulated). COLD: cells simulated as well, every deck run (none from
    build/sim/cache); FRESH: every cell simulated so.
    -> {text, keys, tables, simulated {cell: reasons (none for a cell of COLD alone)}, cold,
    committed (reader.read_lib), results (the simulated cells' bench results), stats}."""
    cell_list = cell_list or lib_cells()
    path = lib_path(corner) if committed is None else committed
    p = plan(corner, path, cell_list, fresh)
    cold = set(cold or ())
    why = dict(p["simulate"])
    for name in sorted(cold - set(why)):
        why[name] = []
    run = [cell for cell in cell_list if cell.name in why]
    res = characterise(run, corner, say, {x.name for x in run} if fresh else cold) if run else \
        {"_stats": {"corner": corner, "cells": 0, "simulations": 0, "per_cell": {}}}
    tabs = {cell.name: tables_of(res[cell.name], cell) if cell.name in why else p["committed"][cell.name]["tables"]
            for cell in cell_list}
    say(f"lib {corner}: {len(cell_list) - len(run)} cells taken from {path} by their keys,"
        f" {len(run)} simulated ({len([n for n in why if n in cold])} of them cold, of the fixed list)")
    return {"text": lib_text(cell_list, tabs, corner, p["keys"]), "keys": p["keys"], "tables": tabs,
            "simulated": why, "cold": sorted(cold), "committed": p["committed"],
            "results": {k: v for k, v in res.items() if not k.startswith("_")}, "stats": res["_stats"]}


def write_lib(corner: str, out: Path | None = None, cell_list: list[Cell] | None = None, say=print,
              fresh: bool = False, record: Path | None = None, committed: Path | None = None) -> Path:
    """Write the Liberty of every cell at CORNER (default lib/zicel_hv_<corner>.lib), keyed by
    content (regenerate: the cells whose key and text match COMMITTED, default the file written,
    are taken from it; FRESH: every cell simulated, no deck from the cache); the tables, the cells
    simulated and the run's statistics go to RECORD/<corner>.json (default build/lib/)."""
    corners.corner(corner)
    path = out or lib_path(corner)
    r = regenerate(corner, path if committed is None else committed, cell_list, say, fresh)
    tools.write_atomic(path, r["text"])
    record_run(corner, r, record)
    say(f"lib {corner}: wrote {path}")
    return path


def record_run(corner: str, r: dict, record: Path | None = None) -> Path:
    """RECORD/<corner>.json (default build/lib/): regenerate's tables, keys and statistics."""
    p = record_path(corner, record)
    tools.write_atomic(p, json.dumps({"corner": corner, "tables": r["tables"], "keys": r["keys"],
                                      "simulated": r["simulated"], "cold": r["cold"], "_stats": r["stats"]},
                                     indent=1, sort_keys=True))
    return p
