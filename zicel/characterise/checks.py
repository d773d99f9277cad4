"""The written Liberty read back and checked: every arc re-simulated off the grid on
a deck of its own (arc_job), the two pin-capacitance methods against each other."""
from __future__ import annotations

import json
import math
import random
import re
import resource
import time
from pathlib import Path

from .. import corners, spice, tools
from ..cells import Cell
from ..corners import Corner
from ..logic import Arc, Logic
from .bench import Job, dut, ensure_extracted, longest_first, netlist_path, node, pwl, ramp_of, run_job, settle
from .config import (MID, PINCAP_AGREE, RESIM_TOL, SETTLED, SLEW_HI, SLEW_LO, SLEWS, SPICE_OPTIONS, T0, TSTEP,
                     WALK_SETTLE, drive, lib_cells, lib_path, loads)


def parse_lib(text: str) -> dict:
    """Timing tables of a Liberty written by this module:
    {cell: {(related, out): {table kind: (index_1, index_2, rows)}}}."""
    tmpl = {m.group(1): (m.group(2), m.group(3)) for m in re.finditer(
        r"(?:lu_table_template|power_lut_template) \((\w+)\) \{[^}]*?index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);", text)}
    fl = lambda s: [float(x) for x in s.split(",")]  # noqa: E731
    out: dict = {}
    for cm in re.finditer(r"^  cell \((\w+)\) \{\n(.*?)^  \}\n", text, re.S | re.M):
        cell = cm.group(1)
        for pm in re.finditer(r"^    pin \((\w+)\) \{\n(.*?)^    \}\n", cm.group(2), re.S | re.M):
            for tm in re.finditer(r"^      timing \(\) \{\n(.*?)^      \}\n", pm.group(2), re.S | re.M):
                rel = re.search(r'related_pin : "(\w+)"', tm.group(1)).group(1)
                for km in re.finditer(r"(cell_rise|cell_fall|rise_transition|fall_transition) \((\w+)\) \{\s*"
                                      r"values \( \\\n(.*?)\);", tm.group(1), re.S):
                    rows = [fl(r) for r in re.findall(r'"([^"]*)"', km.group(3))]
                    i1, i2 = tmpl[km.group(2)]
                    out.setdefault(cell, {}).setdefault((rel, pm.group(1)), {})[km.group(1)] = (fl(i1), fl(i2), rows)
    return out


def parse_cells(text: str) -> dict:
    """Everything else a cell of a Liberty written by this module holds, for the datasheets:
    {cell: {area, leakage, leakage_states [(when, pW)], pins {pin: {attribute: value}},
    power {(related, out): {rise_power | fall_power: (index_1, index_2, rows)}}, timing
    (parse_lib's tables)}}. Units as the file states them (ns, pF, pW; energy V x pF = pJ)."""
    timing = parse_lib(text)
    tmpl = {m.group(1): (m.group(2), m.group(3)) for m in re.finditer(
        r"power_lut_template \((\w+)\) \{[^}]*?index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);", text)}
    fl = lambda s: [float(x) for x in s.split(",")]  # noqa: E731
    num = lambda body, key: (float(m.group(1)) if (m := re.search(rf"^\s*{key} : ([-\d.eE+]+);", body, re.M))  # noqa: E731
                             else None)
    out: dict = {}
    for cm in re.finditer(r"^  cell \((\w+)\) \{\n(.*?)^  \}\n", text, re.S | re.M):
        name, body = cm.group(1), cm.group(2)
        head = re.split(r"^    (?:pin|statetable) ", body, maxsplit=1, flags=re.M)[0]
        c = {"area": num(head, "area"), "leakage": num(head, "cell_leakage_power"),
             "leakage_states": [(w, float(v)) for v, w in re.findall(
                 r"leakage_power \(\) \{\s*value : ([-\d.eE+]+);\s*when : \"([^\"]*)\";", head)],
             "pins": {}, "power": {}, "timing": timing.get(name, {})}
        for pm in re.finditer(r"^    pin \((\w+)\) \{\n(.*?)^    \}\n", body, re.S | re.M):
            pin, pb = pm.group(1), pm.group(2)
            own = re.split(r"^      (?:timing|internal_power) \(\)", pb, maxsplit=1, flags=re.M)[0]
            attrs = {k: num(own, k) for k in ("capacitance", "rise_capacitance", "fall_capacitance",
                                              "max_capacitance", "max_transition")}
            attrs = {k: v for k, v in attrs.items() if v is not None}
            for k in ("direction", "function"):
                if m := re.search(rf'^      {k} : "?([^";]*)"?;', own, re.M):
                    attrs[k] = m.group(1)
            c["pins"][pin] = attrs
            for ip in re.finditer(r"^      internal_power \(\) \{\n(.*?)^      \}\n", pb, re.S | re.M):
                rel = re.search(r'related_pin : "(\w+)"', ip.group(1))
                for km in re.finditer(r"(rise_power|fall_power) \((\w+)\) \{\s*values \( \\\n(.*?)\);",
                                      ip.group(1), re.S):
                    i1, i2 = tmpl[km.group(2)]
                    rows = [fl(r) for r in re.findall(r'"([^"]*)"', km.group(3))]
                    c["power"].setdefault((rel.group(1) if rel else "", pin), {})[km.group(1)] = (fl(i1), fl(i2), rows)
        out[name] = c
    return out


def pincap_errors(corner: str) -> list[str]:
    """Pin capacitance, the written value (slow edge) against the charge through R
    of the same run (build/lib/<corner>.json): every pin and edge within PINCAP_AGREE."""
    p = tools.BUILD / "lib" / f"{corner}.json"
    if not p.exists():
        return [f"{p} missing: run zicel lib --corner {corner}"]
    errors, seen = [], 0
    for cell, r in sorted(json.loads(p.read_text()).items()):
        for pin, edges in (r["pincap"][0]["pins"].items() if not cell.startswith("_") and r["pincap"] else []):
            for e, v in edges.items():
                seen += 1
                if abs(v["rc"] / v["charge"] - 1) > PINCAP_AGREE:
                    errors.append(f"{cell}.{pin} {e}: charge {v['charge'] * 1e3:.2f} fF, RC {v['rc'] * 1e3:.2f} fF"
                                  f" (> {PINCAP_AGREE * 100:g} % apart)")
    return errors if seen else [f"{p}: no pin capacitance recorded"]


def bilinear(i1, i2, rows, x, y) -> float:
    """Table lookup as OpenSTA does it inside the table: bilinear."""
    def seg(ax, v):
        k = max(0, min(len(ax) - 2, next((j for j in range(len(ax) - 1) if v <= ax[j + 1]), len(ax) - 2)))
        return k, (v - ax[k]) / (ax[k + 1] - ax[k])
    i, fx = seg(i1, x)
    j, fy = seg(i2, y)
    r = rows
    return ((1 - fx) * (1 - fy) * r[i][j] + fx * (1 - fy) * r[i + 1][j]
            + (1 - fx) * fy * r[i][j + 1] + fx * fy * r[i + 1][j + 1])


def arc_job(cell: Cell, c: Corner, arc: Arc, slew: float, load: float, tag: str = "",
            sim: tuple[str, float] | None = None, scale: float = 1.0) -> Job:
    """One transient for one arc at one (slew ns, load pF), written apart from
    TimingBench: the cell starts in its initial state (a DC operating point),
    walks to the arc's state with the fastest edges (the inputs that switch no
    output together, Logic.path), then takes the arc's input edge in SLEW (with a
    corner at the ramp's middle, as TimingBench's measured ramps: the library
    settings' accuracy, lib --accuracy, is measured with it). A step
    that switches an output, and the arc's own, gets settle(load) x SCALE, a step
    that switches none 3 x WALK_SETTLE; every output must be within SETTLED of its
    rail at the end of each step that switches it (else the deck is rerun at 3x, 9x).
    -> delay, trans (ns)."""
    options, tstep = sim or (SPICE_OPTIONS, TSTEP)
    logic = Logic(cell)
    start = logic.initial()
    walk = logic.path(start, arc.pre, True) + [logic.flip(arc.pre, logic.inputs.index(arc.pin))]
    window = settle(load, drive(cell)) * scale
    fast, ramp = ramp_of(SLEWS[0]), ramp_of(slew)
    pts = {p: [(0.0, v * c.vdd)] for p, v in zip(logic.inputs, start.vec)}
    prev, t, checks = start, T0, []   # checks: (.meas name, output, its rail, time)
    for k, s in enumerate(walk):
        r = ramp if k == len(walk) - 1 else fast
        for p, a_, b_ in zip(logic.inputs, prev.vec, s.vec):
            if a_ != b_:   # the arc's ramp with a corner at its middle, as TimingBench's (its accuracy)
                mid = [(t + r / 2, (a_ + b_) / 2 * c.vdd)] if k == len(walk) - 1 else []
                pts[p] += [(t, a_ * c.vdd)] + mid + [(t + r, b_ * c.vdd)]
        switched = [o for o, v in logic.outputs(s).items() if v != logic.outputs(prev)[o]]
        w = r + window if switched or k == len(walk) - 1 else r + 3 * WALK_SETTLE
        checks += [(f"s{k}_{o.lower()}", o, logic.outputs(s)[o] * c.vdd, t + w * 0.999) for o in switched]
        if k < len(walk) - 1:
            t += w
        prev = s
    t_meas, end = t, t + ramp + window
    ie, oe = ("rise" if arc.in_rise else "fall"), ("rise" if arc.out_rise else "fall")
    lo, hi = (SLEW_LO, SLEW_HI) if arc.out_rise else (SLEW_HI, SLEW_LO)
    lines = [f"* zicel lib resim: {cell.name} {arc.key} slew {slew:g} ns load {load * 1e3:g} fF",
             spice.header(c, options).rstrip(), f".include {netlist_path(cell)}", dut(cell)]
    lines += [f"V{p} {node(p)} 0 {pwl(v)}" for p, v in pts.items()]
    lines += [f"CL_{o} {node(o)} 0 {load * 1e-12:.6e}" for o in cell.outputs]
    lines += [f".tran {tstep:.3e} {end:.6e}",
              f".meas tran d trig v({node(arc.pin)}) val={MID * c.vdd} td={t_meas:.6e} {ie}=1"
              f" targ v({node(arc.out)}) val={MID * c.vdd} td={t_meas:.6e} {oe}=1",
              f".meas tran t trig v({node(arc.out)}) val={lo * c.vdd} td={t_meas:.6e} {oe}=1"
              f" targ v({node(arc.out)}) val={hi * c.vdd} td={t_meas:.6e} {oe}=1"]
    lines += [f".meas tran {n} find v({node(o)}) at={at:.6e}" for n, o, _, at in checks]

    def parse(m: dict) -> list:
        if any(n in m and abs(m[n] - rail) > SETTLED * c.vdd for n, _, rail, _ in checks):
            return [{"error": "unsettled"}]   # a slow cell (DLY4): rerun with longer windows
        missing = [k for k in ["d", "t"] + [n for n, *_ in checks] if k not in m]
        if missing:
            return [{"error": f"resim measurement missing ({', '.join(missing)})"}]
        return [{"delay": m["d"] * 1e9, "trans": m["t"] * 1e9}]
    name = f"r_{arc.key}_{slew:g}_{load:g}{tag}".replace(".", "p")
    retry = (lambda: arc_job(cell, c, arc, slew, load, tag, sim, scale * 3)) if scale < 9 else None
    return Job(cell.name, "resim", name, "\n".join(lines) + "\n", parse, retry)


def off_grid(rng: random.Random, axis) -> float:
    """A value drawn log-uniformly inside AXIS, at least 2 % from every grid value."""
    while True:
        v = math.exp(rng.uniform(math.log(axis[0]), math.log(axis[-1])))
        if min(abs(v - g) / g for g in axis) > 0.02:
            return round(v, 6)


def resim_points(corner: str, seed: int, cell_list: list[Cell] | None = None) -> list[tuple]:
    """(cell, arc, slew ns, load pF) for EVERY arc of every timed cell: a slew and a
    load drawn log-uniformly inside the table, never on a grid line."""
    pts = []
    for cell in sorted(cell_list or lib_cells(), key=lambda x: x.name):
        for a in Logic(cell).arcs():
            rng = random.Random(f"{seed}:{corner}:{cell.name}:{a.key}")
            pts.append((cell, a, off_grid(rng, SLEWS), off_grid(rng, loads(cell))))
    return pts


def resim_check(corner: str, seed: int, lib: Path | None = None, cell_list: list[Cell] | None = None,
                say=print, fresh: bool = False, record: Path | None = None) -> list[str]:
    """Every arc of every cell (resim_points) simulated on its own (arc_job; FRESH: none from the
    cache) and compared with the Liberty's bilinear interpolation: delay and transition within
    RESIM_TOL. The committed Liberty's check (or any, with RECORD) is recorded in
    RECORD/<corner>_resim.json (default build/lib/)."""
    c = corners.corner(corner)
    lib = lib or lib_path(corner)
    if not lib.exists():
        return [f"{lib} missing: run zicel lib --corner {corner}"]
    tabs = parse_lib(lib.read_text())
    pts = resim_points(corner, seed, cell_list)
    ensure_extracted(list({p[0].name: p[0] for p in pts}.values()), say)
    jobs = [arc_job(cell, c, a, s, l, tag=f"_{seed}") for cell, a, s, l in pts]
    order = longest_first(jobs, [p[0] for p in pts])
    t0, cpu0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    done = dict(zip(map(id, order), tools.parallel(lambda j: run_job(j, c, corner + "_resim", fresh), order,
                                                   label=f"resim {corner}", say=say)))
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    stats = {"seconds": round(time.time() - t0, 1), "simulations": sum(done[id(j)][1] for j in jobs),
             "cpu_seconds": round(cpu1.ru_utime + cpu1.ru_stime - cpu0.ru_utime - cpu0.ru_stime, 1)}
    results = [done[id(j)][0][0] for j in jobs]
    lines, errors = [], []
    for (cell, a, s, l), sim in zip(pts, results):
        d = "rise" if a.out_rise else "fall"
        t = tabs.get(cell.name, {}).get((a.pin, a.out))
        if not t or f"cell_{d}" not in t:
            errors.append(f"{cell.name}: {lib.name} has no {a.pin}->{a.out} cell_{d} table")
            continue
        for kind, q in ((f"cell_{d}", "delay"), (f"{d}_transition", "trans")):
            want = bilinear(*t[kind], s, l)
            dev = (want - sim[q]) / abs(sim[q])
            line = (f"{cell.name} {a.key} {kind} at slew {s:g} ns, load {l * 1e3:g} fF: "
                    f"sim {sim[q] * 1e3:.1f} ps, table {want * 1e3:.1f} ps ({dev * 100:+.1f} %)")
            lines.append(("ok   " if abs(dev) <= RESIM_TOL else "FAIL ") + line)
            if abs(dev) > RESIM_TOL:
                errors.append(line + f" > {RESIM_TOL * 100:g} %")
    say(f"resim {corner}: {len(pts)} arcs, {len(errors)} beyond {RESIM_TOL * 100:g} %")
    if record or lib == lib_path(corner) or lib.name == lib_path(corner).name:
        worst = max((abs(float(x.rsplit("(", 1)[1].split(" %")[0])) for x in lines), default=0.0)
        tools.write_atomic((record or tools.BUILD / "lib") / f"{corner}_resim.json",
                           json.dumps({"seed": seed, "arcs": len(pts), "worst_pct": worst, "lines": lines,
                                       "errors": errors, **stats}, indent=1))
    return errors
