"""Martin's C-element (CMA): the stack widening that the 2xW modification needs.

The paper's 2xW modification doubles the cross-coupled storage inverters u1
and u2 of C2_CMA_INV. In the CMA the input stacks m1-m2 / m3-m4 must
overpower the keeper u2 whenever P changes, so a stronger keeper needs wider
stacks. This module finds by simulation how much wider, instead of taking
the paper's 1.4x (a 65 nm figure):

    zicel study cma2xw

regenerates reports/cma_2xw.md. Decks and ngspice logs go to
$ZICEL_BUILD/sim/cma2xw/ (default build/). Every deck simulates the X-form
netlist of a cell table (zicel.netlist.spice) or of a variant of
C2_CMA_INV built here; runs go through zicel.spice.run, in parallel
(tools.parallel, one ngspice thread each). Schematic level, no layout
parasitics.

Method
  * Variant: C2_CMA_INV with u1 and u2 (roles 'u1', 'u2 ...') at twice their
    width and m1-m4 at FACTOR times theirs, drawn the way C2_CMA_2XW draws
    them (stack_layout(): above the one-finger limit of a row, two parallel
    stacks of equal fingers, each finger on the 5 nm grid).
  * Bench: inputs A and B each come from an INV_1 (ideal 100 ps edges before
    it), Q drives four INV_1 (FO4). Four output events: Q rise and fall with B
    the last input, then with A the last input, each 20 ns apart.
  * Switch: within SETTLE after the last input crosses VDD/2, P is within
    10 % of its new rail and Q within 10 % of its new rail, and Q was still
    within 10 % of its old rail just before that last input (no false
    switch while the inputs differed). Delay: last input VDD/2 to Q VDD/2.
  * Corners: cornerMOShv sections tt, ss, ff, sf, fs at -40 C and 125 C, all
    at VDD 3.0 V (the low end of the 3.3 V domain: the weakest drive).
  * Minimum factor: the smallest swept factor from which on every corner
    switches. Chosen factor: the minimum times (1 + MARGIN), rounded up to
    the sweep step, and never below 1.0 (2xW does not narrow the stacks).
  * Hold: with the inputs differing (memory state), the keeper must hold P
    for HOLD_TIME with Q within 10 % of its rail, at 125 C and 3.0 V (the
    leakage worst; ss is the brief's corner, the others are shown too), for
    C2_CMA_STD, C2_CMA_INV and C2_CMA_2XW.
  * Figures: FO4 delays of the three cells at tt, 3.3 V, 27 C.
"""
from __future__ import annotations

import dataclasses
import math
import re

from .. import cells, spice, tools
from ..cells import Cell, Device
from ..corners import PROCESSES, Corner
from ..errors import ZicelError
from ..template import TEMPLATE as T

BASE = "C2_CMA_INV"
CELL = "C2_CMA_2XW"
THREE = ["C2_CMA_STD", "C2_CMA_INV", "C2_CMA_2XW"]
KEEPER_SCALE = 2.0                    # the paper's 2xW: u1 and u2 at twice the width
STEP = 0.05                            # the finest factor step (the refinement)
COARSE = [round(1.0 + 0.1 * i, 2) for i in range(11)]      # 1.0 .. 2.0
LOWEST = 0.5                           # below 1.0 only if 1.0 already switches everywhere
TEMPS = [-40.0, 125.0]
VDD_SWEEP = 3.0
SETTLE = 5e-9                          # s after the last input edge
MARGIN = 0.15                          # on the stack width factor
HOLD_TIME = 1e-6
PHASE = 10e-9
N_FINGER_MAX = round(T.n_activ_top_max - T.n_activ_bottom, 3)    # 0.99
P_FINGER_MAX = round(T.p_activ_top - T.p_activ_bottom_min, 3)    # 1.41


def role(d: Device) -> str:
    return d.role.split()[0] if d.role else ""


def up5(v: float) -> float:
    """Round up to the 5 nm grid."""
    return round(math.ceil(round(v / 0.005, 6)) * 0.005, 3)


def base_stack() -> tuple[float, float]:
    """(m1/m2 PMOS width, m3/m4 NMOS width) of C2_CMA_INV, in um."""
    c = cells.get(BASE)
    wp = {d.w for d in c.devices if role(d) in ("m1", "m2")}
    wn = {d.w for d in c.devices if role(d) in ("m3", "m4")}
    if len(wp) != 1 or len(wn) != 1:
        raise ZicelError(f"{BASE}: m1/m2 and m3/m4 must each have one width to be scaled")
    return wp.pop(), wn.pop()


def stack_layout(factor: float) -> tuple[int, float, float]:
    """How C2_CMA_2XW draws stacks FACTOR times C2_CMA_INV's: (number of
    parallel stacks, PMOS finger width, NMOS finger width). Both rows use the
    same number of parallel stacks (shared gate columns A B B A); each finger
    is rounded up to the 5 nm grid."""
    wp, wn = base_stack()
    n = max(math.ceil(round(wp * factor / P_FINGER_MAX, 6)), math.ceil(round(wn * factor / N_FINGER_MAX, 6)))
    pf, nf = up5(wp * factor / n), up5(wn * factor / n)
    if nf < 0.30 or pf < 0.30:
        raise ZicelError(f"factor {factor}: stack fingers {pf}/{nf} um below the 0.30 um minimum")
    return n, pf, nf


def variant(factor: float, keeper: float = KEEPER_SCALE, name: str = "CMAV") -> Cell:
    """C2_CMA_INV with u1/u2 KEEPER times wider and m1-m4 per stack_layout(FACTOR)."""
    c = cells.get(BASE)
    n, pf, nf = stack_layout(factor)
    devs = []
    for d in c.devices:
        r = role(d)
        if r in ("u1", "u2"):
            devs.append(dataclasses.replace(d, w=up5(d.w * keeper)))
        elif r in ("m1", "m2", "m3", "m4"):
            fw = pf if d.type == "pmos" else nf
            for k in range(n):
                sfx = "" if n == 1 else "AB"[k] if n == 2 else str(k)
                # each parallel stack has its own internal node
                ren = {x: (x + sfx.lower() if x not in ("VDD", "VSS", "P", "A", "B") else x) for x in (d.d, d.s)}
                devs.append(dataclasses.replace(d, name=d.name + sfx, w=fw, d=ren[d.d], s=ren[d.s]))
        else:
            devs.append(d)
    return dataclasses.replace(c, name=name, devices=devs)


# --- benches ---------------------------------------------------------------------
# (last input, direction of Q, time of first input, time of last input)
EVENTS = [("b", "rise", 1e-9, 2e-9), ("b", "fall", 11e-9, 12e-9),
          ("a", "rise", 21e-9, 22e-9), ("a", "fall", 31e-9, 32e-9)]


def bench(cell: Cell, c: Corner, inv1: Cell) -> str:
    """Transient deck of the four events; .meas d<i> (delay), q<i>/p<i> (levels
    SETTLE after the last input), pre<i> (Q just before the last input)."""
    a_ev, b_ev = [], []
    for last, dirn, t0, t1 in EVENTS:
        v = 1 if dirn == "rise" else 0
        first_ev, last_ev = (a_ev, b_ev) if last == "b" else (b_ev, a_ev)
        first_ev.append((t0, v))
        last_ev.append((t1, v))
    h = c.vdd / 2
    lines = [f"* zicel cma2xw: {cell.name} at {c.section} {c.temp:g} C {c.vdd} V", spice.header(c),
             spice.subckts([cell, inv1]),
             f"VA a0 0 PWL({spice.driver_pwl(a_ev, c.vdd)})", f"VB b0 0 PWL({spice.driver_pwl(b_ev, c.vdd)})",
             f"XIA a0 a VDD VSS {inv1.name}", f"XIB b0 b VDD VSS {inv1.name}",
             f"XDUT a b q VDD VSS {cell.name}"]
    lines += [f"XL{k} q l{k} VDD VSS {inv1.name}" for k in range(4)]
    lines.append(f".tran 50p {len(EVENTS) * PHASE * 1e9:g}n")
    for i, (last, dirn, t0, t1) in enumerate(EVENTS):
        td = f"{(t1 - 1e-9) * 1e9:g}n"
        lines.append(f".meas tran d{i} trig v({last}) val={h} {dirn}=1 td={td} targ v(q) val={h} {dirn}=1 td={td}")
        at = t1 + SETTLE
        lines.append(f".meas tran q{i} find v(q) at={at * 1e9:g}n")
        lines.append(f".meas tran p{i} find v(xdut.p) at={at * 1e9:g}n")
        lines.append(f".meas tran pre{i} find v(q) at={(t1 - 0.2e-9) * 1e9:g}n")
    return "\n".join(lines)


def judge(vals: dict, vdd: float) -> dict:
    """Per event: switched and delay (s). Switched needs Q and P within 10 % of
    their new rails SETTLE after the last input and Q at its old rail before."""
    out = []
    for i, (_, dirn, _, _) in enumerate(EVENTS):
        up = dirn == "rise"
        q, p, pre, d = vals.get(f"q{i}"), vals.get(f"p{i}"), vals.get(f"pre{i}"), vals.get(f"d{i}")
        ok = None not in (q, p, pre, d)
        if ok:
            hi, lo = 0.9 * vdd, 0.1 * vdd
            ok = ((q >= hi and p <= lo and pre <= lo) if up else (q <= lo and p >= hi and pre >= hi))
        out.append({"ok": bool(ok), "delay": d if ok else None})
    return {"ok": all(e["ok"] for e in out), "events": out,
            "delay": max((e["delay"] for e in out if e["delay"] is not None), default=None)}


def corners() -> list[Corner]:
    return [Corner(f"{s}{t:+.0f}", f"mos_{s}", VDD_SWEEP, t) for s in PROCESSES for t in TEMPS]


def run_deck(deck: str, tag: str) -> dict[str, float]:
    """spice.run, or the results of an earlier run of the very same deck (its
    .sp and .log still in the folder): a rerun of write_report() only
    simulates what changed."""
    folder = spice.workdir("cma2xw")
    sp, log = folder / f"{tag}.sp", folder / f"{tag}.log"
    full = deck.rstrip() + "\n.end\n"
    if sp.exists() and log.exists() and sp.read_text() == full:
        text = log.read_text(errors="replace")
        if "Total elapsed time" in text:
            wanted = {m.lower() for m in re.findall(r"^\s*\.meas\w*\s+\w+\s+(\w+)", deck, re.M | re.I)}
            return {m.group(1).lower(): float(m.group(2)) for m in spice.MEAS.finditer(text)
                    if m.group(1).lower() in wanted}
    return spice.run(deck, tag, folder)


def switch_run(job) -> dict:
    cell, c, tag = job
    return judge(run_deck(bench(cell, c, cells.get("INV_1")), tag), c.vdd)


def _sweep_at(factors, out: dict, say) -> None:
    todo = [f for f in factors if (f, corners()[0].name) not in out]
    jobs = [(variant(f), c, f"sw_{f:.2f}_{c.name}") for f in todo for c in corners()]
    res = tools.parallel(switch_run, jobs)
    for (_, c, _), f, r in zip(jobs, [f for f in todo for _ in corners()], res):
        out[(f, c.name)] = r
    for f in todo:
        say(f"  factor {f:.2f}: " + " ".join(f"{c.name} {'ok' if out[(f, c.name)]['ok'] else 'NO'}" for c in corners()))


def factors_of(res: dict) -> list[float]:
    return sorted({f for f, _ in res})


def sweep(say=print) -> dict:
    """{(factor, corner name): judge()} for the 2xW variant: COARSE (0.1 steps),
    then the STEP factors between the last failing and the first passing
    coarse factor (and below 1.0 in 0.1 steps if 1.0 already passes)."""
    out: dict = {}
    _sweep_at(COARSE, out, say)
    f = 1.0
    while minimum(out) == factors_of(out)[0] and f - 0.1 >= LOWEST - 1e-9:
        f = round(f - 0.1, 2)
        _sweep_at([f], out, say)
    fmin = minimum(out)
    if fmin is not None:
        below = [x for x in factors_of(out) if x < fmin]
        if below:
            lo = below[-1]
            fine = [round(lo + STEP * i, 2) for i in range(1, int(round((fmin - lo) / STEP)))]
            _sweep_at(fine, out, say)
    return out


def minimum(res: dict) -> float | None:
    """Smallest factor from which on every corner switches."""
    names = [c.name for c in corners()]
    factors = factors_of(res)
    best = None
    for f in reversed(factors):
        if all(res[(f, n)]["ok"] for n in names):
            best = f
        else:
            break
    return best


def choose(fmin: float) -> float:
    """The margin: (1 + MARGIN) times the minimum, up to the sweep step, at least 1.0."""
    f = math.ceil(round(fmin * (1 + MARGIN) / STEP, 6)) * STEP
    return round(max(1.0, f), 2)


def chosen_factor() -> float:
    """The stack factor reports/cma_2xw.md chose (read from the report, so a
    test needs no simulation)."""
    path = tools.REPORTS / "cma_2xw.md"
    for line in path.read_text().splitlines():
        if line.startswith("Chosen factor:"):
            return float(line.split(":")[1].split()[0])
    raise ZicelError(f"{path} holds no 'Chosen factor:' line; run write_report()")


def expected_widths(factor: float | None = None) -> dict[str, float]:
    """Total W per literature role (m1..m4, u1, u2) that C2_CMA_2XW must hold."""
    f = chosen_factor() if factor is None else factor
    out: dict[str, float] = {}
    for d in variant(f).devices:
        key = f"{role(d)}{d.type[0]}"
        out[key] = round(out.get(key, 0.0) + d.w, 4)
    return out


def table_widths(cell: Cell | None = None) -> dict[str, float]:
    """Total W per literature role in a table (default C2_CMA_2XW), keyed as
    expected_widths() keys them: a test asserts
    table_widths() == expected_widths() (no simulation needed)."""
    cell = cell or cells.get(CELL)
    out: dict[str, float] = {}
    for d in cell.devices:
        key = f"{role(d)}{d.type[0]}"
        out[key] = round(out.get(key, 0.0) + d.w, 4)
    return out
