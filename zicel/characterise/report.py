"""reports/characterisation.md, from the runs recorded in build/lib/."""
from __future__ import annotations

import json
from pathlib import Path

from .. import cells as cells_mod
from .. import corners, tools
from ..errors import ZicelError
from .config import (COLD, DC_ABSTOL, LEAK_WALK, LOADS_X1, PINCAP_AGREE, PINCAP_EDGE, PINCAP_LOAD, PINCAP_R, PINCAP_SLEW,
                     RESIM_TOL, SETTLE0, SETTLE_PER_PF, SETTLED, SLEWS, SPICE_OPTIONS, TSTEP, WALK_SETTLE, WALK_SLEW,
                     X1_PMOS_W)
from .writer import num


REPORT = tools.REPORTS / "characterisation.md"
TIMING = tools.BUILD / "lib" / "timing"      # the cold runs of `zicel lib --timing`


def run_time(path: Path) -> list[str]:
    """The Run time section: from the cold runs of `zicel lib --timing` in TIMING when there are
    any, else the section as PATH has it (a run time is measured on purpose, on a machine said
    in it; an ordinary `zicel lib` does not rewrite it, so `make library` leaves it as committed)."""
    runs = {c: json.loads(p.read_text()) for c in corners.CORNERS if (p := TIMING / f"{c}.json").exists()}
    if not runs:
        old = path.read_text() if path.exists() else ""
        if "## Run time" in old:
            return [old[old.index("## Run time"):].split("\n## ", 1)[0].rstrip(), ""]
        return ["## Run time", "", "Not measured yet: `zicel lib --timing`.", ""]
    res = {c: json.loads(p.read_text()) for c in corners.CORNERS if (p := TIMING / f"{c}_resim.json").exists()}
    L = ["## Run time", "",
         "`zicel lib --timing`: every corner characterised cold (no deck from the cache) into"
         " build/lib/timing/, the benches of every cell in one pool (characterise), then every arc"
         " re-simulated off the grid (resim_check); wall and ngspice CPU seconds of each, on"
         f" {next(iter(runs.values()))['_stats']['jobs']} threads.", "",
         "| corner | cells (timed) | simulations | wall s | ngspice CPU s | resim arcs | resim wall s |"
         " resim CPU s | threads of cores | load avg start/end |", "|---|---|---|---|---|---|---|---|---|---|"]
    tot = [0.0] * 4
    for c, r in runs.items():
        s = r["_stats"]
        rs = res.get(c, {})
        L.append(f"| {c} | {s['cells']} ({s['timed_cells']}) | {s['simulations']} |"
                 f" {s['seconds']:.0f} | {s['cpu_seconds']:.0f} | {rs.get('arcs', '-')} |"
                 f" {rs['seconds'] if 'seconds' in rs else '-'} | {rs['cpu_seconds'] if 'cpu_seconds' in rs else '-'} |"
                 f" {s['jobs']} of {s['cpus']} | {s['loadavg'][0]} / {s['loadavg'][1]} |")
        tot = [a + b for a, b in zip(tot, (s["seconds"], s["cpu_seconds"], rs.get("seconds", 0), rs.get("cpu_seconds", 0)))]
    if len(runs) > 1:
        L.append(f"| all {len(runs)} | | {sum(r['_stats']['simulations'] for r in runs.values())} |"
                 f" {tot[0]:.0f} ({tot[0] / 60:.1f} min) | {tot[1]:.0f} | | {tot[2]:.0f} | {tot[3]:.0f} | | |")
        L += ["", f"All {len(runs)} corners with their re-simulation: {(tot[0] + tot[2]) / 60:.1f} min wall."]
    s = next(iter(runs.values()))["_stats"]
    L += ["", f"A simulation is one ngspice run: per timed cell one per load ({len(LOADS_X1)}), each covering"
          f" every arc at all {len(SLEWS)} slews, so {s['timed_cells']} cells x {len(SLEWS)} x {len(LOADS_X1)}"
          f" = {s['timed_cells'] * len(SLEWS) * len(LOADS_X1)} table points per corner; plus per cell a"
          " pin-capacitance run and a leakage walk + DC run (a rerun with longer windows counts again).", "",
          "A load average above the thread count means other jobs ran on the machine at the same time:"
          " the wall time is then an upper bound. CPU seconds are the ngspice processes' own.", ""]
    return L


def cold_list(path: Path) -> list[str]:
    """The section on CI's fixed cold list: per family its cells, the one on the list (COLD) and,
    from the cold runs of `zicel lib --timing` in TIMING, each cell's ngspice CPU seconds summed over
    the corners; without those runs, the section as PATH has it."""
    runs = {c: json.loads(p.read_text()) for c in corners.CORNERS if (p := TIMING / f"{c}.json").exists()}
    per = [r["_stats"].get("per_cell") for r in runs.values()]
    if not runs or not all(per):
        old = path.read_text() if path.exists() else ""
        if "## The fixed cold list" in old:
            return [old[old.index("## The fixed cold list"):].split("\n## ", 1)[0].rstrip(), ""]
        return ["## The fixed cold list (CI)", "", "Not measured yet: `zicel lib --timing`.", ""]
    cpu = {n: sum(p[n]["cpu_seconds"] for p in per) for n in per[0]}
    fams: dict = {}
    for name in cells_mod.names():
        fams.setdefault(cells_mod.get(name).family, []).append(name)
    L = ["## The fixed cold list (CI)", "",
         f"CI re-simulates one cell of every family cold at every corner on every run ({len(COLD)} cells, `COLD` in"
         " zicel/characterise/config.py) and requires its groups byte-equal to the committed ones: the one whose"
         f" benches cost the least ngspice CPU, summed over the {len(runs)} corners of the `zicel lib --timing` run"
         " above (the cells of a family differ only in their transistors; families in zicel/cells.py).", "",
         "| family | cells (ngspice CPU s, all corners) | on the list | its CPU s |", "|---|---|---|---|"]
    for fam, desc in cells_mod.FAMILIES.items():
        names = sorted(fams.get(fam, []), key=lambda n: cpu.get(n, 0.0))
        L.append(f"| {fam} | " + ", ".join(f"{n} {cpu.get(n, 0):.0f}" for n in names)
                 + f" | {COLD.get(fam, '-')} | {cpu.get(COLD.get(fam), 0):.0f} |")
    total = sum(cpu.get(n, 0.0) for n in COLD.values())
    L += ["", f"The list: {total:.0f} ngspice CPU s of the library's {sum(cpu.values()):.0f} in that run"
          f" ({total / max(sum(cpu.values()), 1e-9):.0%}).", ""]
    return L


def write_report(path: Path = REPORT) -> Path:
    """reports/characterisation.md from the runs recorded in build/lib/
    (<corner>.json by write_lib, <corner>_resim.json by resim_check)."""
    runs = {c: json.loads(p.read_text()) for c in corners.CORNERS if (p := tools.BUILD / "lib" / f"{c}.json").exists()}
    if not runs:
        raise ZicelError(f"no characterisation runs in {tools.BUILD / 'lib'}: run zicel lib --corner tt first")
    L = ["# Characterisation (Liberty)", "",
         "Generated by `zicel.characterise.report.write_report()` from the last `zicel lib` runs. Method, conventions",
         "and axes are also in the header comment of each `lib/zicel_hv_*.lib`.", "",
         "## Method", "",
         "- Netlists: Magic R+C extraction of each cell between two TAPs (`zicel pex`, `CELL_rc.spice`).",
         "- Corners (zicel/corners.py, the same for every bench): " + "; ".join(
             f"`{c.lib_name}` = {c.models} {c.section}, {c.vdd:g} V, {c.temp:g} C" for c in corners.CORNERS.values())
         + ".",
         f"- Axes: input slew (20-80 %) {', '.join(num(s) for s in SLEWS)} ns for every cell; load"
         f" {', '.join(num(x * 1e3) for x in LOADS_X1)} fF times the cell's drive unit (output PMOS"
         f" width / {X1_PMOS_W} um, rounded to a power of two: INV_4 / BUF_4 are x4, 200 fF -> 800 fF)."
         " The slew axis spans a 20 ps ideal edge to the 2 ns max_transition; the load axis spans one"
         " gate to about 40 gates of an INV_1 input, or a long block net.",
         "- One transient per (cell, load) walks the cell through every arc at every slew (derived from the"
         " table's `logic`: each next arc the nearest, the walk between two arcs the fewest steps, inputs that"
         " switch no output changing together, as in a C-element's hold); per arc delay (50-50 %),"
         " output transition (20-80 %), VDD energy over the step window (minus C_load VDD^2 on a rising"
         f" output). A measured step lasts the input ramp + {SETTLE0 * 1e9:g} ns + {SETTLE_PER_PF * 1e9:g}"
         " ns/pF x load / drive, and its ramp has a corner at its middle (the same straight line: a"
         " breakpoint, so ngspice takes a timepoint at the input's 50 % crossing); the unmeasured steps"
         f" between arcs ramp in {WALK_SLEW:g} ns and last {WALK_SETTLE * 1e9:g} ns after the ramp when no"
         f" output switches; a deck whose outputs are not within {SETTLED * 100:g} % of their rail at the"
         " end of a step is rerun with 3x (then 9x) windows.",
         f"- ngspice options `{SPICE_OPTIONS}`, maximum step {TSTEP * 1e9:g} ns (see the accuracy section).",
         "- Leakage: VDD x the DC supply current in every reachable state (inputs and, for a C-element,"
         " Q; `when` names both), on the C-only extraction: DC currents do not depend on wire resistance,"
         " and the milliohm resistors of the R+C netlist bury sub-pA currents in float rounding. A"
         f" transient walk ({LEAK_WALK * 1e9:g} ns per state) records every node; one DC deck then holds a"
         " copy of the cell per state with its nodes .nodeset to those records and checks every output"
         " against the logic. A transient hold is no substitute: at tt high-impedance nodes still move"
         " after 20 us (C2_CMA_STD, measured while choosing the method: 35 pW after 2 us, 3.9 pW after"
         f" 20 us, DC 0.8-1.5 pW). DC currents are converged to {DC_ABSTOL:g} A (abstol); a smaller supply"
         " current (the tie cells: no path between the rails) is written as 0."
         " TAP / FILL have no devices in the extracted netlist: leakage 0 (well diodes not modelled).",
         f"- Pin capacitance, method 1 (the value written): charge drawn from an ideal source during a"
         f" {PINCAP_SLEW:g} ns edge / VDD, output loaded with {PINCAP_LOAD * 1e3:g} fF, in the state of"
         " that input's timing arc (so it includes the Miller charge of the switching output)."
         f" Method 2 (cross-check): the pin driven through {PINCAP_R / 1e3:g} kOhm from a"
         f" {PINCAP_EDGE * 1e3:g} ps step, C = the charge through R / VDD, same states, a second copy in the"
         f" same deck; both must agree within {PINCAP_AGREE:.0%} (the reason is beside PINCAP_AGREE).",
         "- max_transition 2 ns on every output; max_capacitance = the load at which the worst output"
         " transition (any slew row, rise or fall) reaches 2 ns, linear between table loads, the table's"
         " last load if never (ties: the drive-1 table end, 200 fF).",
         "- C-elements: `statetable` derived from `logic: {Q: {set, reset}}` (all 2^n input rows),"
         " `internal_node` / `function : \"IQ\"` on Q, combinational positive_unate arcs from every input"
         " that can switch Q, measured in the state that sensitises it (A->Q rise with B high, A->Q fall"
         " with B low). C2_ASYM_INV has no B->Q fall arc (B takes no part in the reset). The reset cell's"
         " RN->Q: RN fall -> Q fall (clear) and RN rise -> Q rise (release with A = B = 1 sets Q), one"
         " positive_unate combinational arc; the stated equivalent of recovery/removal: a C-element"
         " samples nothing, so releasing RN is a set input like A and B, timed by the RN->Q rise arc.",
         "- Internal power of input pins for events that do not switch the output (e.g. B rising while"
         " A is low in a C-element) is not modelled.", "",
         ""]
    L += run_time(path)
    L += cold_list(path)
    res = {c: json.loads(p.read_text()) for c in corners.CORNERS if (p := tools.BUILD / "lib" / f"{c}_resim.json").exists()}
    first = runs.get("tt") or next(iter(runs.values()))
    L += ["## Pin capacitance, two methods (fF, " + first["corner"] + ")", "",
          "| cell | pin | slow edge rise | slow edge fall | via R rise | via R fall | via R / slow edge |", "|---|---|---|---|---|---|---|"]
    for cell, tab in sorted(first["tables"].items()):
        for pin, v in tab["pincap"].items():
            ch = (v["rise"]["charge"] + v["fall"]["charge"]) / 2
            rc = (v["rise"]["rc"] + v["fall"]["rc"]) / 2
            L.append(f"| {cell} | {pin} | {v['rise']['charge'] * 1e3:.2f} | {v['fall']['charge'] * 1e3:.2f} |"
                     f" {v['rise']['rc'] * 1e3:.2f} | {v['fall']['rc'] * 1e3:.2f} | {rc / ch:.2f} |")
    L += ["", "## Leakage (pW, mean over reachable states)", "",
          "| cell | " + " | ".join(runs) + " |", "|---|" + "---|" * len(runs)]
    for cell in sorted(first["tables"]):
        row = []
        for r in runs.values():
            lk = r["tables"].get(cell, {}).get("leakage") or []
            row.append(f"{sum(x['power'] for x in lk) / len(lk):.3g}" if lk else "0")
        L.append(f"| {cell} | " + " | ".join(row) + " |")
    acc = tools.BUILD / "lib" / "accuracy.json"
    if acc.exists():
        a = json.loads(acc.read_text())
        L += ["## Accuracy of the simulator settings (accuracy())", "",
              f"Corner {a['corner']}; cells {', '.join(a['cells'])}; slews {', '.join(map(str, a['slews']))} ns;"
              f" loads {', '.join(num(x * 1e3) for x in a['loads_x1'])} fF x drive; every arc. Worst deviation"
              f" from the reference (`{a['sims']['reference'][0]}`, maximum step"
              f" {a['sims']['reference'][1] * 1e12:g} ps), and the ngspice CPU time of each setting"
              " (`zicel lib --accuracy`).", "",
              "| setting | options | max step ns | CPU s | delay | transition | energy |", "|---|---|---|---|---|---|---|"]
        for name, (opt, ts) in a["sims"].items():
            w = a["worst"].get(name)
            cols = [f"{w[q][0] * 100:.2f} % ({w[q][1]})" for q in ("delay", "trans", "energy")] if w else ["-"] * 3
            L.append(f"| {name} | `{opt}` | {ts * 1e9:g} | {a['cpu_seconds'][name]} | " + " | ".join(cols) + " |")
        ip = a["interpolation"]
        L += ["", f"The table's own interpolation error at the grid-cell centres: delay"
              f" {ip['worst']['delay'][0] * 100:.2f} %, transition {ip['worst']['trans'][0] * 100:.2f} %"
              f" ({ip['points']} points: the geometric centres of the first, middle and last slew x load"
              " intervals, every arc of the cells above, each simulated alone by arc_job with the library"
              " settings and compared with the committed Liberty's bilinear interpolation; worst at"
              f" {ip['worst']['delay'][1]} / {ip['worst']['trans'][1]}).", ""]
    elif path.exists() and "## Accuracy" in path.read_text():   # measured offline: keep the last section
        old = path.read_text()
        L += [old[old.index("## Accuracy"):].split("\n## ", 1)[0].rstrip(), ""]
    if res:
        L += ["", "## Re-simulation off the grid (resim_check)", "",
              "Every arc of every cell simulated on its own deck (arc_job, written apart from the timing"
              " bench) at a seeded random slew and load inside the table (never on a grid line) and compared"
              f" with the table's bilinear interpolation; limit {RESIM_TOL * 100:g} % (RESIM_TOL: its reason"
              " is beside it in zicel/characterise/).", "",
              "| corner | seed | arcs | worst deviation | beyond the limit | worst point |", "|---|---|---|---|---|---|"]
        for c, r in res.items():
            worst = max(r["lines"], key=lambda x: abs(float(x.rsplit("(", 1)[1].split(" %")[0])), default="-")
            L.append(f"| {c} | {r['seed']} | {r['arcs']} | {r['worst_pct']:.2f} % | {len(r['errors'])} |"
                     f" {worst[5:]} |")
        L.append("")
    tools.write_atomic(path, "\n".join(L).rstrip() + "\n")
    return path
