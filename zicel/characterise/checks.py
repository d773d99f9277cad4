"""The written Liberty checked: every arc re-simulated off the grid on a deck of its own
(arc_job), the two pin-capacitance methods against each other, and CI's check of a
committed file keyed by content (lib_check)."""
from __future__ import annotations

import json
import math
import random
import re
import resource
import time
from pathlib import Path

from .. import corners, spice, tools
from ..errors import ZicelError
from ..cells import Cell
from ..corners import Corner
from ..logic import Arc, Logic
from .bench import Job, dut, ensure_extracted, longest_first, netlist_path, node, pwl, ramp_of, run_job, settle
from .reader import GROUP, parse_lib, table_diffs
from .config import (COLD, MID, PINCAP_AGREE, RESIM_TOL, SETTLED, SLEW_HI, SLEW_LO, SLEWS, SPICE_OPTIONS, T0, TSTEP,
                     WALK_SETTLE, drive, lib_cells, lib_path, loads, record_path)


def pincap_errors(corner: str) -> list[str]:
    """Pin capacitance, the written value (slow edge) against the charge through R of the
    same run (the tables of build/lib/<corner>.json: simulated now, or read from the committed
    Liberty, which writes both): every pin and edge within PINCAP_AGREE."""
    p = tools.BUILD / "lib" / f"{corner}.json"
    if not p.exists():
        return [f"{p} missing: run zicel lib --corner {corner}"]
    errors, seen = [], 0
    for cell, tab in sorted(json.loads(p.read_text())["tables"].items()):
        for pin, edges in tab["pincap"].items():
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


def first_difference(a: str, b: str) -> str:
    """Where texts A and B first differ: line number and both lines."""
    la, lb = a.splitlines(), b.splitlines()
    for k, (x, y) in enumerate(zip(la, lb), 1):
        if x != y:
            return f"line {k}: {x.strip()[:100]!r} / {y.strip()[:100]!r}"
    return f"line {min(len(la), len(lb)) + 1}: one text ends ({len(la)} / {len(lb)} lines)"


def lib_check(corner: str, committed: Path | None = None, cold: set | None = None, cell_list: list[Cell] | None = None,
              say=print, record: Path | None = None) -> dict:
    """CI's check of the Liberty at CORNER (COMMITTED, default lib/), keyed by content
    (writer.regenerate: every deck built, every key computed; simulated are the cells whose key
    or text does not match the file and the fixed list COLD, default config.COLD, cold) ->
    {errors: {recorded: key lines missing or garbled, texts that do not match their hash;
    tables: every entry in which a re-simulated cell differs from its committed group; cold:
    the cold list's groups (their text, without the key line) not byte-equal to the committed
    ones; text: the whole file
    regenerated from the tables (the committed ones, or the simulated) and its keys, against
    the file}, regen: regenerate's result}. The tables and statistics go to RECORD/<corner>.json."""
    from .writer import record_run, regenerate
    path = committed or lib_path(corner)
    if not path.exists():
        raise ZicelError(f"{path} missing: run zicel lib --corner {corner}")
    cold = set(COLD.values()) if cold is None else cold
    r = regenerate(corner, path, cell_list, say, cold=cold)
    record_run(corner, r, record)
    old, text = r["committed"], path.read_text()
    errors: dict = {"recorded": [], "tables": [], "cold": [], "text": []}
    for name, o in sorted(old.items()):
        errors["recorded"] += o["problems"]
    by_name = {c.name: c for c in (cell_list or lib_cells())}
    new_groups = {m.group(1): m.group(0) for m in GROUP.finditer(r["text"])}
    for name in sorted(r["simulated"]):
        o = old.get(name)
        if o and o["tables"] is not None:
            errors["tables"] += table_diffs(by_name[name], corner, o["tables"], r["tables"][name])
        if name in cold:   # the group's own text (a stale key line is the whole file's check, 'text')
            mine, theirs = new_groups[name], (o["group"] if o else "")
            if mine != theirs:
                errors["cold"].append(f"{name} {corner}: re-simulated cold, its group differs from the committed one"
                                      f" at {first_difference(theirs, mine)}")
    if r["text"] != text:
        stale = sorted(n for n, o in old.items() if o["inputs"] and n in r["keys"] and o["inputs"] != r["keys"][n])
        errors["text"].append(f"{path.name} differs from its regeneration at {first_difference(text, r['text'])}"
                              + (f"; keys changed for {', '.join(stale)} (their tables: the 'tables' errors, none"
                                 f" if equal): run zicel lib --corner {corner} to record them" if stale else "")
                              + f"; the regeneration is {record_path(corner, record).with_suffix('.lib')}")
        tools.write_atomic(record_path(corner, record).with_suffix(".lib"), r["text"])
    return {"errors": errors, "regen": r}
