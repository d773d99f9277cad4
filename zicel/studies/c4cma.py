"""Four-input C-elements: the CMA stack widening against the keeper, the
figures of the four-input cells, and why CVB / CMO are (not) built.

    zicel study c4          # writes reports/c4.md

Decks and logs in $ZICEL_BUILD/sim/c4/ (default build/). Schematic level
(table netlists, zicel.netlist.spice; variants built here), runs through
zicel.spice.run in parallel (tools.parallel, one ngspice thread each).

Method (as zicel/studies/cma2xw.py for C2_CMA_2XW, whose corners, margin rule,
stack split and PWL it reuses):
  * Variant: C2_CMA_INV's keeper u2, storage inverter u1 and output
    inverter u3 unchanged, its two-high stacks m1-m2 / m3-m4 replaced by
    four-high stacks (PMOS A B C D from VDD to P, NMOS likewise from VSS)
    at FACTOR x C2_CMA_INV's stack widths, drawn as cma2xw.stack_layout()
    draws them (parallel stacks of equal fingers above one finger per row).
  * Bench: each input from an INV_1 (ideal 100 ps edge before it), Q drives
    four INV_1 (FO4). Eight events 10 ns apart: for each input as the last
    one (1 ns after the others) Q rises, then falls.
  * Switch: SETTLE after the last input, P and Q within 10 % of their new
    rails, and Q still at its old rail just before the last input.
  * Corners: cma2xw.corners() (tt ss ff sf fs x -40 / 125 C, 3.0 V).
  * Minimum factor: the smallest swept factor from which on every corner
    switches (cma2xw.minimum); chosen: cma2xw.choose (+15 %, 0.05 step).
"""
from __future__ import annotations

import dataclasses
import itertools

from .. import cells, spice, tools
from ..cells import Cell, Device
from ..corners import Corner
from . import cma2xw
from .cma2xw import SETTLE, role

INPUTS = ["A", "B", "C", "D"]
CMA = "C4_CMA_INV"
CSU = "C4_CSU_INV"
CMO = "C4_CMO_INV"
COARSE = [round(0.6 + 0.1 * i, 2) for i in range(15)]    # 0.6 .. 2.0
STEP = cma2xw.STEP
PHASE = 10e-9
HOLD_TIME = 1e-6
INNER = {"C4_CMO_INV": "qb"}     # the node that is not Q (P in CMA / CSU; QB in CMO)
# (last input, Q direction, first inputs at, last input at)
EVENTS = [(x, d, k * 2 * PHASE + (PHASE if d == "fall" else 0) + 1e-9,
           k * 2 * PHASE + (PHASE if d == "fall" else 0) + 2e-9)
          for k, x in enumerate(INPUTS) for d in ("rise", "fall")]


def _run(deck: str, tag: str) -> dict[str, float]:
    """spice.run, or the .meas of an earlier run of the very same deck."""
    folder = spice.workdir("c4")
    sp, log = folder / f"{tag}.sp", folder / f"{tag}.log"
    if sp.exists() and log.exists() and sp.read_text() == deck.rstrip() + "\n.end\n":
        text = log.read_text(errors="replace")
        if "Total elapsed time" in text:
            return {m.group(1).lower(): float(m.group(2)) for m in spice.MEAS.finditer(text)}
    return spice.run(deck, tag, folder)


# --- the CMA variant ------------------------------------------------------------
def cma_variant(factor: float, name: str = "C4CMAV") -> Cell:
    """C2_CMA_INV with four-high stacks at FACTOR x its m1-m4 widths."""
    base = cells.get(cma2xw.BASE)
    n, pf, nf = cma2xw.stack_layout(factor)
    devs = [d for d in base.devices if role(d) in ("u1", "u2", "u3")]
    for k in range(n):
        sfx = "" if n == 1 else "AB"[k] if n == 2 else str(k)
        for typ, rail, inner, w, r0 in (("pmos", "VDD", "p", pf, 1), ("nmos", "VSS", "n", nf, 5)):
            nodes = [rail] + [f"{inner}{i}{sfx.lower()}" for i in (1, 2, 3)] + ["P"]
            for i, x in enumerate(INPUTS):
                devs.append(Device(name=f"M{r0 + i}{sfx}", type=typ, w=w, l=0.45, ng=1, d=nodes[i + 1], g=x,
                                   s=nodes[i], col=0, role=f"m{r0 + i}"))
    pins = {x: "input" for x in INPUTS} | {"Q": "output"}
    return dataclasses.replace(base, name=name, devices=devs, pins=pins,
                               logic={"Q": {"set": " & ".join(INPUTS), "reset": " & ".join("!" + x for x in INPUTS)}})


# --- bench ------------------------------------------------------------------------
def bench(cell: Cell, c: Corner, inv1: Cell) -> str:
    ev = {x: [] for x in INPUTS}
    for last, dirn, t0, t1 in EVENTS:
        v = 1 if dirn == "rise" else 0
        for x in INPUTS:
            ev[x].append((t1 if x == last else t0, v))
    h = c.vdd / 2
    lines = [f"* zicel c4: {cell.name} at {c.section} {c.temp:g} C {c.vdd} V", spice.header(c),
             spice.subckts([cell, inv1])]
    for x in INPUTS:
        lines += [f"V{x} {x.lower()}0 0 PWL({spice.driver_pwl(ev[x], c.vdd)})", f"XI{x} {x.lower()}0 {x.lower()} VDD VSS {inv1.name}"]
    lines.append(f"XDUT {' '.join(x.lower() for x in INPUTS)} q VDD VSS {cell.name}")
    lines += [f"XL{k} q l{k} VDD VSS {inv1.name}" for k in range(4)]
    lines.append(f".tran 50p {len(EVENTS) * PHASE * 1e9:g}n")
    for i, (last, dirn, _, t1) in enumerate(EVENTS):
        td = f"{(t1 - 1e-9) * 1e9:g}n"
        lines.append(f".meas tran d{i} trig v({last.lower()}) val={h} {dirn}=1 td={td} targ v(q) val={h} {dirn}=1 td={td}")
        at = f"{(t1 + SETTLE) * 1e9:g}n"
        lines += [f".meas tran q{i} find v(q) at={at}", f".meas tran p{i} find v(xdut.{INNER.get(cell.name, 'p')}) at={at}",
                  f".meas tran pre{i} find v(q) at={(t1 - 0.2e-9) * 1e9:g}n"]
    return "\n".join(lines)


def judge(vals: dict, vdd: float) -> dict:
    out = []
    for i, (_, dirn, _, _) in enumerate(EVENTS):
        q, p, pre, d = (vals.get(f"{k}{i}") for k in ("q", "p", "pre", "d"))
        ok = None not in (q, p, pre, d)
        if ok:
            hi, lo = 0.9 * vdd, 0.1 * vdd
            ok = (q >= hi and p <= lo and pre <= lo) if dirn == "rise" else (q <= lo and p >= hi and pre >= hi)
        out.append({"ok": bool(ok), "delay": d if ok else None})
    rise = [e["delay"] for e, ev in zip(out, EVENTS) if ev[1] == "rise" and e["ok"]]
    fall = [e["delay"] for e, ev in zip(out, EVENTS) if ev[1] == "fall" and e["ok"]]
    return {"ok": all(e["ok"] for e in out), "events": out, "rise": max(rise, default=None),
            "fall": max(fall, default=None), "delay": max(rise + fall, default=None)}


def switch_job(job) -> dict:
    cell, c, tag = job
    return judge(_run(bench(cell, c, cells.get("INV_1")), tag), c.vdd)


def at_corners(cell_list: list[Cell], cs: list[Corner], prefix: str) -> dict:
    jobs = [(cell, c, f"{prefix}_{cell.name}_{c.name}") for cell in cell_list for c in cs]
    return {(j[0].name, j[1].name): r for j, r in zip(jobs, tools.parallel(switch_job, jobs))}


# --- the sweep ----------------------------------------------------------------------
def sweep(say=print) -> dict:
    """{(factor, corner): judge()}: COARSE, then STEP factors below the first
    passing coarse factor."""
    out: dict = {}

    def at(factors):
        todo = [f for f in factors if (f, cma2xw.corners()[0].name) not in out]
        jobs = [(cma_variant(f), c, f"sw_{f:.2f}_{c.name}") for f in todo for c in cma2xw.corners()]
        for (_, c, _), f, r in zip(jobs, [f for f in todo for _ in cma2xw.corners()], tools.parallel(switch_job, jobs)):
            out[(f, c.name)] = r
        for f in todo:
            say(f"  factor {f:.2f}: " + " ".join(f"{c.name} {'ok' if out[(f, c.name)]['ok'] else 'NO'}"
                                                 for c in cma2xw.corners()))
    at(COARSE)
    fmin = cma2xw.minimum(out)
    below = [x for x in cma2xw.factors_of(out) if fmin is not None and x < fmin]
    if below:
        at([round(below[-1] + STEP * i, 2) for i in range(1, int(round((fmin - below[-1]) / STEP)))])
    return out


# --- hold ---------------------------------------------------------------------------
MEMORY = [v for v in itertools.product((0, 1), repeat=4) if 0 < sum(v) < 4]


def hold_bench(cell: Cell, c: Corner, inv1: Cell) -> str:
    """Every memory state x Q held 0 / 1, .ic on P and Q, HOLD_TIME, FO4 on Q."""
    lines = [f"* zicel c4 hold: {cell.name} at {c.section} {c.temp:g} C", spice.header(c),
             spice.subckts([cell, inv1]), f"VH hi 0 DC {c.vdd}", "VL lo 0 DC 0"]
    ics, k = [], 0
    for v in MEMORY:
        for q in (0, 1):
            lines.append(f"X{k} {' '.join('hi' if b else 'lo' for b in v)} q{k} VDD VSS {cell.name}")
            lines += [f"XL{k}_{j} q{k} l{k}_{j} VDD VSS {inv1.name}" for j in range(4)]
            ics.append(f"v(x{k}.{INNER.get(cell.name, 'p')})={0 if q else c.vdd} v(q{k})={c.vdd if q else 0}")
            span = f"from=1n to={HOLD_TIME * 1e9:g}n"
            lines.append(f".meas tran h{k} {'min' if q else 'max'} v(q{k}) {span}")
            lines.append(f".meas tran hp{k} {'max' if q else 'min'} v(x{k}.{INNER.get(cell.name, 'p')}) {span}")
            k += 1
    lines += [".ic " + " ".join(ics), f".tran 1n {HOLD_TIME * 1e9:g}n"]
    return "\n".join(lines)


def hold_run(job) -> dict:
    cell, c = job
    vals = _run(hold_bench(cell, c, cells.get("INV_1")), f"hold_{cell.name}_{c.name}")
    dq = dp = 0.0
    ok = True
    for k in range(2 * len(MEMORY)):
        q = k % 2
        vq, vp = vals.get(f"h{k}"), vals.get(f"hp{k}")
        if vq is None or vp is None:
            ok = False
            continue
        eq, ep = (c.vdd - vq, vp) if q else (vq, c.vdd - vp)
        dq, dp = max(dq, eq), max(dp, ep)
        ok &= eq <= 0.1 * c.vdd and ep <= 0.1 * c.vdd
    return {"ok": ok, "dq": dq, "dp": dp}


def no_keeper(cell: Cell) -> Cell:
    return dataclasses.replace(cell, name=cell.name + "_NOU2", devices=[d for d in cell.devices if role(d) != "u2"])
