"""The CMA 2XW study, part 2: hold at 125 C, figures at the corners, reports/cma_2xw.md."""
from __future__ import annotations

import dataclasses
from pathlib import Path

from .. import cells, spice, tools
from ..cells import Cell
from ..corners import PROCESSES, Corner, corner
from ..errors import ZicelError
from .cma2xw import (BASE, COARSE, HOLD_TIME, KEEPER_SCALE, MARGIN, N_FINGER_MAX, P_FINGER_MAX, SETTLE, STEP, TEMPS, THREE, VDD_SWEEP, 
                     base_stack, choose, corners, factors_of, minimum, role, run_deck, stack_layout, sweep, switch_run, up5)


# --- hold ------------------------------------------------------------------------
HOLD_CASES = [(1, 0, 0), (1, 0, 1), (0, 1, 0), (0, 1, 1)]   # A, B, Q held


def hold_bench(cell: Cell, c: Corner, inv1: Cell) -> str:
    lines = [f"* zicel cma2xw hold: {cell.name} at {c.section} {c.temp:g} C", spice.header(c),
             spice.subckts([cell, inv1]), f"VH hi 0 DC {c.vdd}", "VL lo 0 DC 0"]
    ics = []
    for i, (a, b, q) in enumerate(HOLD_CASES):
        lines.append(f"X{i} {'hi' if a else 'lo'} {'hi' if b else 'lo'} q{i} VDD VSS {cell.name}")
        lines += [f"XL{i}_{k} q{i} l{i}_{k} VDD VSS {inv1.name}" for k in range(4)]
        ics.append(f"v(x{i}.p)={0 if q else c.vdd} v(q{i})={c.vdd if q else 0}")
    lines.append(".ic " + " ".join(ics))
    lines.append(f".tran 1n {HOLD_TIME * 1e9:g}n")
    span = f"from=1n to={HOLD_TIME * 1e9:g}n"
    for i, (_, _, q) in enumerate(HOLD_CASES):
        # Q held high: its lowest value; P then sits low: its highest (and vice versa)
        lines.append(f".meas tran h{i} {'min' if q else 'max'} v(q{i}) {span}")
        lines.append(f".meas tran hp{i} {'max' if q else 'min'} v(x{i}.p) {span}")
    return "\n".join(lines)


def _hold_run(job) -> dict:
    """ok: Q and P within 10 % of their rails throughout; drift: the largest
    distance of Q and of P from their rails over the hold, V."""
    cell, c = job
    vals = run_deck(hold_bench(cell, c, cells.get("INV_1")), f"hold_{cell.name}_{c.name}")
    ok, dq, dp = True, 0.0, 0.0
    for i, (_, _, q) in enumerate(HOLD_CASES):
        vq, vp = vals.get(f"h{i}"), vals.get(f"hp{i}")
        if vq is None or vp is None:
            ok = False
            continue
        eq = c.vdd - vq if q else vq
        ep = vp if q else c.vdd - vp
        dq, dp = max(dq, eq), max(dp, ep)
        ok &= eq <= 0.1 * c.vdd and ep <= 0.1 * c.vdd
    return {"ok": ok, "dq": dq, "dp": dp}


def control_cell() -> Cell:
    """C2_CMA_INV without its keeper u2: shows how much leakage alone moves a
    floating P over HOLD_TIME (the hold bench's sensitivity)."""
    c = cells.get(BASE)
    return dataclasses.replace(c, name="C2_CMA_INV_NOU2", devices=[d for d in c.devices if role(d) != "u2"])


def hold_corners() -> list[Corner]:
    return [Corner(f"{s}+125", f"mos_{s}", VDD_SWEEP, 125.0) for s in PROCESSES]


def hold(names=THREE, control: bool = True) -> dict:
    cl = [cells.get(n) for n in names] + ([control_cell()] if control else [])
    jobs = [(cell, c) for cell in cl for c in hold_corners()]
    res = tools.parallel(_hold_run, jobs)
    return {(cell.name, c.name): r for (cell, c), r in zip(jobs, res)}


# --- figures at tt -----------------------------------------------------------------
def figures(names=THREE) -> dict:
    """{cell: judge()} at tt 3.3 V 27 C (FO4 of INV_1, inputs through INV_1)."""
    c = corner("tt")
    jobs = [(cells.get(n), c, f"fo4_{n}") for n in names]
    return dict(zip(names, tools.parallel(switch_run, jobs)))


def cells_at_corners(names=THREE) -> dict:
    jobs = [(cells.get(n), c, f"cc_{n}_{c.name}") for n in names for c in corners()]
    res = tools.parallel(switch_run, jobs)
    return {(j[0].name, j[1].name): r for j, r in zip(jobs, res)}


# --- the report --------------------------------------------------------------------
def _ps(v) -> str:
    return "-" if v is None else f"{v * 1e12:.0f}"


def write_report(path: Path | None = None, say=print) -> Path:
    """Sweep, choose, check hold and figures; write reports/cma_2xw.md.

    Command: zicel study cma2xw
    """
    path = path or tools.REPORTS / "cma_2xw.md"
    cs = corners()
    names = [c.name for c in cs]
    res = sweep(say=say)
    fmin = minimum(res)
    if fmin is None:
        raise ZicelError("no swept stack factor switches at every corner; widen the sweep")
    f = choose(fmin)
    swept = factors_of(res)
    worst_fail = {n: max((x for x in swept if not res[(x, n)]["ok"]), default=None) for n in names}
    worst_corner = max(names, key=lambda n: (worst_fail[n] or 0))
    say(f"cma2xw: minimum factor {fmin:.2f} (worst corner {worst_corner}), chosen {f:.2f}")
    n, pf, nf = stack_layout(f)
    wp, wn = base_stack()
    rows = []
    for x in swept:
        cellsx = []
        for nm in names:
            r = res[(x, nm)]
            cellsx.append(f"yes {_ps(r['delay'])}" if r["ok"] else "**no**")
        mark = " (chosen)" if x == f else " (minimum)" if x == fmin else ""
        rows.append(f"| {x:.2f}{mark} | " + " | ".join(cellsx) + " |")
    cur = res.get((f, worst_corner))
    base = cells.get(BASE)
    keeper = ", ".join(f"{d.name} {d.w:.2f} -> {up5(d.w * KEEPER_SCALE):.2f}" for d in base.devices
                       if role(d) in ("u1", "u2"))
    exist = [nm for nm in THREE if (cells.CELLS_DIR / f"{nm}.yaml").exists()]
    cc = cells_at_corners(exist)
    cc_rows = [f"| {nm} | " + " | ".join(("yes " + _ps(cc[(nm, c)]['delay'])) if cc[(nm, c)]["ok"] else "**no**"
                                         for c in names) + " |" for nm in exist]
    hd = hold(exist)
    hnames = [c.name for c in hold_corners()]
    h_rows = [f"| {nm}{' (control, not a cell)' if nm == control_cell().name else ''} | " +
              " | ".join(("yes" if hd[(nm, c)]["ok"] else "**no**") +
                         " ({:.1f} / {:.1f})".format(hd[(nm, c)]["dp"] * 1e3, hd[(nm, c)]["dq"] * 1e3)
                         for c in hnames) + " |" for nm in exist + [control_cell().name]]
    fg = figures(exist)
    f_rows = []
    for nm in exist:
        e = fg[nm]["events"]
        f_rows.append(f"| {nm} | {_ps(e[0]['delay'])} | {_ps(e[1]['delay'])} | {_ps(e[2]['delay'])} "
                      f"| {_ps(e[3]['delay'])} |")
    text = f"""# CMA 2xW: stack widening against the doubled keeper

Regenerate with `zicel study cma2xw`
(modules `zicel/studies/cma2xw*.py`; decks and logs in `sim/cma2xw/` under `$ZICEL_BUILD`,
default `build/`). Schematic-level ngspice (kit `cornerMOShv.lib`, PSP; transient
maximum step 50 ps), no layout parasitics.

## What is swept

Variant of `{BASE}` with the paper's 2xW modification: the cross-coupled
storage inverters u1 and u2 at {KEEPER_SCALE:g} x their width ({keeper} um),
and the input stacks m1-m2 (PMOS, {wp:.2f} um in {BASE}) and m3-m4 (NMOS,
{wn:.3f} um) at FACTOR x their width: {COARSE[0]:.1f} .. {COARSE[-1]:.1f} in steps of 0.1, then in
steps of {STEP} between the last failing and the first passing factor.
Above one finger per row ({P_FINGER_MAX} um P, {N_FINGER_MAX} um N) a stack is drawn as
two parallel stacks of equal fingers on the 5 nm grid, and simulated so.

Bench: A and B each come from an INV_1 (ideal 100 ps edges before it); Q drives
four INV_1 (FO4). Four output events 10 ns apart: Q rise and fall with B the
last input, then with A the last input.
**Switches** = for all four events, {SETTLE * 1e9:g} ns after the last input crosses
VDD/2, P is within 10 % of its new rail and Q within 10 % of its new rail, and
Q was still within 10 % of its old rail just before the last input. Delay in
the table: the slowest of the four events, last input VDD/2 to Q VDD/2, ps.

Corners: cornerMOShv sections {', '.join(PROCESSES)} at {', '.join(f'{t:g}' for t in TEMPS)} C, all at
VDD {VDD_SWEEP} V.

## Result

Minimum factor: {fmin:.2f} (the smallest factor from which on every corner
switches; the last corner to fail below it: {worst_corner}).
Margin: {MARGIN * 100:.0f} % on the stack width (minimum x {1 + MARGIN:.2f}, rounded up to the
{STEP} step, never below 1.0).
Chosen factor: {f:.2f}
C2_CMA_2XW therefore draws m1-m4 as {n} parallel stack(s): PMOS fingers {pf:.3f} um
(total {n * pf:.3f} um per input), NMOS fingers {nf:.3f} um (total {n * nf:.3f} um per
input). Slowest event at the worst corner {worst_corner} with the chosen factor:
{_ps(cur['delay']) if cur else '-'} ps.

The paper's 1.4x (65 nm bulk, core devices) is not used: the factor above is
this kit's thick-oxide devices at 3.0 V.

## Sweep: factor x corner -> switches, slowest delay (ps)

| factor | {' | '.join(names)} |
|---|{'---|' * len(names)}
{chr(10).join(rows)}

## The cells as drawn at the same corners (3.0 V)

| cell | {' | '.join(names)} |
|---|{'---|' * len(names)}
{chr(10).join(cc_rows)}

## Hold: keeper keeps the memory state for {HOLD_TIME * 1e6:g} us (125 C, 3.0 V)

Inputs differing (A,B = 1,0 and 0,1), each with Q held at 1 and at 0 from an
initial condition on P and Q; Q drives FO4 of INV_1. Holds = P and Q stay
within 10 % of their rails over the whole {HOLD_TIME * 1e6:g} us. In brackets: the
largest drift of P / of Q from its rail over the four cases, mV. ss at 125 C
is the corner the brief names; the others (ff: the most leakage) are shown too.
The last row is a control, not a cell: {BASE} with its keeper u2 removed,
so P floats; it shows how far leakage alone moves P in {HOLD_TIME * 1e6:g} us, i.e. how
much the bench can see.

| cell | {' | '.join(hnames)} |
|---|{'---|' * len(hnames)}
{chr(10).join(h_rows)}

## Figures at tt (3.3 V, 27 C, FO4 of INV_1)

Delay last input VDD/2 to Q VDD/2, ps.

| cell | Q rise (B last) | Q fall (B last) | Q rise (A last) | Q fall (A last) |
|---|---|---|---|---|
{chr(10).join(f_rows)}
"""
    tools.write_atomic(path, text)
    say(f"cma2xw: wrote {path}")
    return path
