"""The four-input C-element study, part 2: reports/c4.md (the CMA sweep and hold, the
output inverter balance, why no four-input CVB)."""
from __future__ import annotations

import dataclasses
import itertools
from pathlib import Path

from .. import cells, spice, tools
from ..cells import Cell, Device
from ..errors import ZicelError
from . import cma2xw
from .cma2xw import SETTLE, role
from .cma2xw_report import hold_corners
from .c4cma import CMA, CMO, CSU, INPUTS, at_corners, cma_variant, hold_run, no_keeper, switch_job
from .cma2xw import COARSE, HOLD_TIME, STEP, sweep



# --- report -------------------------------------------------------------------------
def _ps(v) -> str:
    return "-" if v is None else f"{v * 1e12:.0f}"


def _cell(r) -> str:
    return f"yes {_ps(r['delay'])}" if r["ok"] else "**no**"


def table_widths(cell: Cell) -> dict:
    out: dict = {}
    for d in cell.devices:
        out[role(d) + d.type[0]] = round(out.get(role(d) + d.type[0], 0.0) + d.w, 4)
    return out


def write_report(path: Path | None = None, say=print) -> Path:
    path = path or tools.REPORTS / "c4.md"
    cs = cma2xw.corners()
    names = [c.name for c in cs]
    res = sweep(say)
    fmin = cma2xw.minimum(res)
    if fmin is None:
        raise ZicelError("no swept factor switches at every corner; widen COARSE")
    f = cma2xw.choose(fmin)
    n, pf, nf = cma2xw.stack_layout(f)
    wp, wn = cma2xw.base_stack()
    swept = cma2xw.factors_of(res)
    last_fail = {nm: max((x for x in swept if not res[(x, nm)]["ok"]), default=None) for nm in names}
    worst = max(names, key=lambda nm: last_fail[nm] or 0)
    say(f"c4: minimum factor {fmin:.2f} ({worst}), chosen {f:.2f}")
    rows = [f"| {x:.2f}{' (chosen)' if x == f else ' (minimum)' if x == fmin else ''} | "
            + " | ".join(_cell(res[(x, nm)]) for nm in names) + " |" for x in swept]
    built = [nm for nm in (CMA, CSU, CMO) if (cells.CELLS_DIR / f"{nm}.yaml").exists()]
    match = ""
    if CMA in built:
        tw, vw = (({k: v for k, v in table_widths(c).items() if not k.startswith("u3")})
                  for c in (cells.get(CMA), cma_variant(f)))
        match = (f"\n{CMA}'s table holds these widths for m1-m8, u1 and u2: {'yes' if tw == vw else '**NO**'}"
                 " (its u3 is sized for rise / fall balance below).\n")
    cl = [cells.get(nm) for nm in built]
    cc = at_corners(cl, cs, "cc")
    cc_rows = [f"| {nm} | " + " | ".join(_cell(cc[(nm, c)]) for c in names) + " |" for nm in built]
    std = [spice.corner(k) for k in ("tt", "ss", "ff")]
    fg = at_corners(cl, std, "fig")
    f_rows = [f"| {nm} | " + " | ".join(f"{_ps(fg[(nm, c.name)]['rise'])} / {_ps(fg[(nm, c.name)]['fall'])}"
                                        for c in std) + " |" for nm in built]
    hc = hold_corners()
    hl = cl + ([no_keeper(cells.get(CMA))] if CMA in built else [])
    hjobs = [(cell, c) for cell in hl for c in hc]
    hd = {(j[0].name, j[1].name): r for j, r in zip(hjobs, tools.parallel(hold_run, hjobs))}
    h_rows = [f"| {cell.name}{' (control: keeper removed)' if cell.name.endswith('_NOU2') else ''} | "
              + " | ".join(("yes" if hd[(cell.name, c.name)]["ok"] else "**no**")
                           + " ({:.1f} / {:.1f})".format(hd[(cell.name, c.name)]["dp"] * 1e3,
                                                         hd[(cell.name, c.name)]["dq"] * 1e3) for c in hc) + " |"
              for cell in hl]
    extra = "".join(fn(say) for fn in SECTIONS)
    text = f"""# Four-input C-elements

Regenerate with `zicel study c4` (module `zicel/studies/c4cma.py`; decks and
logs in `sim/c4/` under `$ZICEL_BUILD`, default `build/`). Schematic-level
ngspice (kit `cornerMOShv.lib`, PSP; maximum step 50 ps), no layout parasitics.

## CMA: four-high stacks against the keeper

Variant of `{cma2xw.BASE}`: its keeper u2 (two series 0.30 um devices per
side), u1 (0.30 / 0.30) and u3 unchanged; the two-high stacks replaced by
four-high stacks (A B C D from the rail to P) at FACTOR x {cma2xw.BASE}'s stack
widths ({wp:.2f} um PMOS, {wn:.2f} um NMOS per device): {COARSE[0]:.1f} .. {COARSE[-1]:.1f} in steps
of 0.1, then steps of {STEP} below the first passing coarse factor. Above one finger
per row a stack is drawn, and simulated, as parallel stacks of equal fingers
(`cma2xw.stack_layout`).

Bench: each input from an INV_1 (ideal 100 ps edge before it), Q drives four
INV_1 (FO4). Eight events 10 ns apart: for each input as the last one (1 ns
after the others) Q rises, then falls. **Switches** = in all eight events,
{SETTLE * 1e9:g} ns after the last input, P and Q within 10 % of their new rails and Q
still at its old rail just before the last input. Delay: the slowest event,
last input VDD/2 to Q VDD/2, ps. Corners: {', '.join(cma2xw.SECTIONS)} at -40 and 125 C, {cma2xw.VDD_SWEEP} V.

Minimum factor: {fmin:.2f} (last corner to fail below it: {worst}).
Margin: {cma2xw.MARGIN * 100:.0f} % on the stack width (cma2xw.choose: minimum x {1 + cma2xw.MARGIN:.2f}, up to the {STEP} step).
Chosen factor: {f:.2f}
{CMA} therefore draws each stack as {n} parallel stack(s) of PMOS fingers {pf:.3f} um
(total {n * pf:.3f} um per input) and NMOS fingers {nf:.3f} um (total {n * nf:.3f} um).
{match}
| factor | {' | '.join(names)} |
|---|{'---|' * len(names)}
{chr(10).join(rows)}

## The four-input cells as drawn, same corners (3.0 V)

| cell | {' | '.join(names)} |
|---|{'---|' * len(names)}
{chr(10).join(cc_rows)}

## Delays at tt / ss / ff (FO4 of INV_1), slowest Q rise / Q fall over the last inputs, ps

tt = mos_tt 3.3 V 27 C, ss = mos_ss 3.0 V 125 C, ff = mos_ff 3.6 V -40 C.

| cell | tt | ss | ff |
|---|---|---|---|
{chr(10).join(f_rows)}

## Hold: every memory state (14 input vectors x Q 0 / 1) for {HOLD_TIME * 1e6:g} us, 125 C, 3.0 V

Holds = P and Q within 10 % of their rails throughout; in brackets the largest
drift of P / Q from its rail, mV. The control row is {CMA} without its keeper.

| cell | {' | '.join(c.name for c in hc)} |
|---|{'---|' * len(hc)}
{chr(10).join(h_rows)}
{extra}"""
    tools.write_atomic(path, text)
    say(f"c4: wrote {path}")
    return path


# --- u3 for rise / fall balance ---------------------------------------------------------
BALANCE = 1.20        # slowest fall / slowest rise (or its inverse) at tt and at ss
U3_SWEEP = {CSU: [(1.00, 0.99), (0.90, 0.99), (0.80, 0.99), (0.75, 0.99), (0.70, 0.99), (0.60, 0.99)],
            CMA: [(1.40, 0.60), (1.40, 0.99), (1.00, 0.99), (0.80, 0.99), (0.70, 0.99), (0.60, 0.99), (0.50, 0.99)]}


def with_widths(cell: Cell, widths: dict, name: str | None = None) -> Cell:
    return dataclasses.replace(cell, name=name or cell.name,
                               devices=[dataclasses.replace(d, w=widths.get(d.name, d.w)) for d in cell.devices])


def u3_section(say) -> str:
    std = [spice.corner(k) for k in ("tt", "ss")]
    out = []
    for nm, pairs in U3_SWEEP.items():
        if not (cells.CELLS_DIR / f"{nm}.yaml").exists():
            continue
        base = cells.get(nm)
        keys = [(wp, wn, c.name) for wp, wn in pairs for c in std]
        jobs = [(with_widths(base, {"U3P": wp, "U3N": wn}), c, f"u3_{nm}_{wp:.2f}_{wn:.2f}_{c.name}")
                for wp, wn in pairs for c in std]
        res = dict(zip(keys, tools.parallel(switch_job, jobs)))
        now = tuple(next(d.w for d in base.devices if d.name == n) for n in ("U3P", "U3N"))
        rows, ok = [], []
        for wp, wn in pairs:
            cellsx, good = [], True
            for c in std:
                r = res[(wp, wn, c.name)]
                q = r["fall"] / r["rise"] if r["ok"] else None
                good &= q is not None and max(q, 1 / q) <= BALANCE
                cellsx.append(f"{_ps(r['rise'])} / {_ps(r['fall'])} ({q:.2f})" if q else "**no**")
            if good:
                ok.append((wp, wn))
            mark = " (table)" if (abs(wp - now[0]) < 1e-9 and abs(wn - now[1]) < 1e-9) else ""
            rows.append(f"| {wp:.2f} / {wn:.2f}{mark} | " + " | ".join(cellsx) + f" | {'yes' if good else 'no'} |")
        best = max(ok, key=lambda p: (p[1], p[0])) if ok else None
        say(f"c4: u3 of {nm}: balanced {ok}, widest {best}")
        out.append(f"""
## {nm}: output inverter u3 for rise / fall balance

Criterion (as C3_CSU_INV): the slowest Q fall and the slowest Q rise over the
four last inputs within {BALANCE:.2f}x of each other at tt and at ss, FO4 of INV_1;
of the pairs that meet it, the widest NMOS, then the widest PMOS. The four-high
PMOS stack makes P rise, hence Q fall, slow. Slowest rise / slowest fall, ps
(fall / rise):

| u3 PMOS / NMOS um | tt | ss | within {BALANCE:.2f} |
|---|---|---|---|
{chr(10).join(rows)}

Widest balanced u3: {'%.2f / %.2f um' % best if best else '-'}.
""")
    return "".join(out)


# --- CVB and CMO ------------------------------------------------------------------------
def cvb4_variant(name: str = "C4CVBV") -> Cell:
    """A four-input bridge network in van Berkel's manner, built here by hand
    (no published four-input CVB was available): every input device is shared
    between the all-equal drive path and the keeper paths, the Q'-gated
    devices are only bridges between inner nodes. Per side: the series path
    rail -A- n1 -B- n2 -C- n3 -D- P; B, C, D from the rail to node a; A, B, C
    from node b to P; bridges n1-b, a-b, a-n3. C2_CVB_INV's widths (0.565 /
    0.575 um), its u1 (0.30 / 0.30) and u3 (0.99 / 0.99)."""
    devs = []
    for typ, rail, pre, w in (("pmos", "VDD", "p", 0.565), ("nmos", "VSS", "n", 0.575)):
        k = lambda x: f"{pre}{x}"
        edges = [("A", rail, k("1")), ("B", k("1"), k("2")), ("C", k("2"), k("3")), ("D", k("3"), "P"),
                 ("B", rail, k("a")), ("C", rail, k("a")), ("D", rail, k("a")),
                 ("A", k("b"), "P"), ("B", k("b"), "P"), ("C", k("b"), "P"),
                 ("QI", k("1"), k("b")), ("QI", k("a"), k("b")), ("QI", k("a"), k("3"))]
        for i, (g, a, b) in enumerate(edges):
            devs.append(Device(name=f"{pre.upper()}{i}", type=typ, w=w, l=0.45, ng=1, d=b, g=g, s=a, col=0,
                               role="bridge" if g == "QI" else "stack"))
    for typ, rail, w in (("pmos", "VDD", 0.30), ("nmos", "VSS", 0.30)):
        devs.append(Device(name=f"U1{typ[0].upper()}", type=typ, w=w, l=0.45, ng=1, d="QI", g="P", s=rail, col=0, role="u1"))
    for typ, rail in (("pmos", "VDD"), ("nmos", "VSS")):
        devs.append(Device(name=f"U3{typ[0].upper()}", type=typ, w=0.99, l=0.45, ng=1, d="Q", g="P", s=rail, col=0, role="u3"))
    c = cma_variant(1.0)
    return dataclasses.replace(c, name=name, devices=devs, notes="")


def conducts(cell: Cell, typ: str, vals: dict, a: str, b: str) -> bool:
    """Switch level: is there a path of on-devices of TYPE between nets A and B?"""
    parent: dict = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    for d in cell.devices:
        if d.type == typ and vals.get(d.g) == (0 if typ == "pmos" else 1):
            parent[find(d.d)] = find(d.s)
    return find(a) == find(b)


def keeper_truth(cell: Cell) -> bool:
    """Pull-up of P on iff all inputs 0, or Q' = 0 and any input 0; pull-down
    the dual: a C-element with its keeper merged into the logic."""
    for bits in itertools.product((0, 1), repeat=5):
        v = dict(zip(INPUTS + ["QI"], bits))
        ins = bits[:4]
        up = all(x == 0 for x in ins) or (v["QI"] == 0 and 0 in ins)
        dn = all(x == 1 for x in ins) or (v["QI"] == 1 and 1 in ins)
        if conducts(cell, "pmos", v, "VDD", "P") != up or conducts(cell, "nmos", v, "VSS", "P") != dn:
            return False
    return True


def structure(cell: Cell) -> dict:
    """Transistors; per row the S/D graph: nodes of odd degree (a row with k odd
    nodes needs at least k/2 diffusion chains, i.e. k/2 - 1 breaks of one empty
    column each) and the non-rail nets on three or more S/D sides (at least two
    strips, so a horizontal Metal1 link inside the row or across the gap)."""
    out = {"transistors": len(cell.devices), "gates per input": {}}
    for x in INPUTS:
        out["gates per input"][x] = sum(1 for d in cell.devices if d.g == x)
    for typ in ("pmos", "nmos"):
        deg: dict = {}
        for d in cell.devices:
            if d.type == typ:
                for n in (d.d, d.s):
                    deg[n] = deg.get(n, 0) + 1
        odd = sum(1 for v in deg.values() if v % 2)
        out[typ] = {"odd": odd, "chains": max(1, odd // 2),
                    "linked": sorted(n for n, v in deg.items() if v >= 3 and n not in ("VDD", "VSS"))}
    return out


def cvb_cmo_section(say) -> str:
    cvb = cvb4_variant()
    truth = keeper_truth(cvb)
    say(f"c4: four-input bridge network is a C-element at switch level: {truth}")
    names = [n for n in (CSU, CMA, "C4_CMO_INV") if (cells.CELLS_DIR / f"{n}.yaml").exists()]
    cl = [cells.get(n) for n in names] + [cvb]
    st = {c.name: structure(c) for c in cl}
    s_rows = [f"| {c.name} | {st[c.name]['transistors']} | "
              + " ".join(f"{x}:{st[c.name]['gates per input'][x]}" for x in INPUTS)
              + f" | {st[c.name]['pmos']['chains']} / {st[c.name]['nmos']['chains']} | "
              + f"{', '.join(st[c.name]['pmos']['linked']) or '-'} / {', '.join(st[c.name]['nmos']['linked']) or '-'} |"
              for c in cl]
    cs = cma2xw.corners()
    cc = at_corners([cvb] + ([cells.get(CSU)] if CSU in names else []), cs, "cvb")
    c_rows = [f"| {n} | " + " | ".join(_cell(cc[(n, c.name)]) for c in cs) + " |"
              for n in [cvb.name] + ([CSU] if CSU in names else [])]
    tt = spice.corner("tt")
    ft = at_corners([cvb] + [cells.get(n) for n in names], [tt], "fig")
    f_rows = [f"| {n} | {_ps(ft[(n, 'tt')]['rise'])} / {_ps(ft[(n, 'tt')]['fall'])} |" for n in [cvb.name] + names]
    return f"""
## CVB and CMO with four inputs

**CMO: built** (`C4_CMO_INV`, a reconstruction as C2_CMO_INV: NAND4 -> X, NOR4 -> Y,
drivers m9 / m10 onto L, loop m11-m14, output inverter u2 from QB). Its
structure scales: the NAND4 / NOR4 are two ordinary series-parallel gates
whose pull-up and pull-down line up column by column, and X, Y and L each
stay on one side of the input crossing. Figures in the tables above.

**CVB: not built.** The paper says the CVB "does not scale easily for more than
two inputs", and no four-input van Berkel schematic was available here. The
four-input network in van Berkel's manner built here by hand (`c4cma.cvb4_variant`:
input devices shared by the drive path and the keeper paths, the Q'-gated
devices only bridges) is a C-element at switch level (all 32 input / Q'
combinations: pull-up on iff all inputs 0, or Q' = 0 and any input 0; dual
pull-down): **{'yes' if truth else 'NO'}**. Measured against the cells built:

| cell | transistors | gates per input | diffusion chains P / N (>=) | nets needing a link P row / N row |
|---|---|---|---|---|
{chr(10).join(s_rows)}

"Nets needing a link": non-rail S/D nets on three or more S/D sides, so on
two strips or more, each needing a horizontal Metal1 link inside its row
(track 7 / 8 in the P row, track 3 in the N row) or across the gap. The
bridge network needs {len(st[cvb.name]['pmos']['linked'])} of them in each row; the row has one or two
inner tracks per row (C2_CVB_INV already spends both, kp / kp2 on track 8 and
kn / kn2 on track 3, for its two per row), and the three gap tracks also carry
the four inputs (on {st[cvb.name]['gates per input']['B']} gates each for B and C), Q' (three bridge columns and u1)
and P. The keeper paths are four devices deep (rail - input - bridge - input - P)
against two in the CSU (parallel input - Q' device).

Schematic delay of the bridge network (same bench, C2_CVB_INV's widths):

| cell | {' | '.join(c.name for c in cs)} |
|---|{'---|' * len(cs)}
{chr(10).join(c_rows)}

| cell | tt 3.3 V 27 C: slowest Q rise / fall, ps |
|---|---|
{chr(10).join(f_rows)}

So a four-input CVB would be a cell of our own invention, with 8 more
transistors than C4_CSU_INV, five multi-strip nets to link in each row where
the row offers one (N) or two (P) inner tracks, a keeper path twice as deep,
and slower than C4_CSU_INV at every corner above; it is not drawn. (The
track count is an estimate from these numbers, not a routing search: no
placement of it was tried.)
"""


SECTIONS: list = [u3_section, cvb_cmo_section]   # further report sections (callables say -> markdown)
