"""Drive 2 / 4 C-elements, and the cells of issue 15, by simulation.

    zicel study drives            # -> reports/drives.md

Drive d (d = 2, 4) of a C2_*_INV cell: the drive-1 table with its output
inverter u3 (u2 in CMO: the inverter that drives Q from the storage loop)
scaled by U3 and renamed to drive the internal net n, then u4 (n -> nb, k
library fingers 1.41/0.60 um) and the output stage u5 (nb -> Q, d fingers:
INV_2 / INV_4). Q is then three inversions from the storage node, as drive 1
is one. A wider u3 alone (one stage) would hang the load's drive on the
storage node; here the node keeps drive 1's gate load or less.

Choices, in order:
  1. U3: the largest scale in U3S for which the schematic tau (tt) of drive 2
     is no worse than drive 1's on every topology (schematic_tau(): zicel.metastability's
     own bench and fit, on the table netlists). With u3 as in drive 1, tau
     grows: u3 now drives one small gate (u4) instead of the FO4 load, so
     more of its gate-drain (Miller) capacitance shows on the storage node.
  2. k: the fewest fingers whose summed worst delay over the four topologies,
     at the drive's own load (4 x INV_d = 4d INV_1 inputs), is within TIE of
     the best (delay bench below).
The drawn tables are then measured (delays, storage-node gate loads from the
tables, tau from `zicel tau CELL` runs on the R+C netlists in build/tau).

Delay bench (bench()): each input from an INV_1 driven by a 100 ps PWL edge,
Q loaded by N INV_1; four events (Q rise / fall with B last, then with A last)
20 ns apart; delay = last input VDD/2 -> Q VDD/2; 'switched' = Q within 10 %
of its new rail 5 ns after the last input and at its old rail just before.
C2_BN_INV runs the same bench with B's levels inverted, against INV_1 +
C2_CMA_INV and INV_1 + C2_CMA_STD (each one subcircuit). Walks (walk()): the new non-symmetric cells
step through WALKS, one input change per 10 ns, Q checked against the logic.
Schematic level (zicel.netlist.spice), zicel.spice corners (tt = mos_tt 3.3 V
27 C, ss = mos_ss 3.0 V 125 C, ff = mos_ff 3.6 V -40 C). Decks in
$ZICEL_BUILD/sim/drives/.
"""
from __future__ import annotations

import dataclasses
import json

from .. import cells, corners, logic, netlist, spice, tools
from ..cells import Cell, Device
from ..corners import Corner
from ..layout import geometry
from ..metastability.measure import measure as tau_measure
from ..metastability.measure import result_path
from ..template import TEMPLATE as T
from ..verify import extract

TOPOS = ["C2_CMA", "C2_CSU", "C2_CVB", "C2_CMO"]
DRIVES = [2, 4]
KS = [1, 2]                      # u4 fingers swept
U3S = [1.0, 0.5]                 # u3 scale swept (of its drive-1 width)
TIE = 0.02                       # a k within 2 % of the best delay counts as equal: the fewer fingers win
LOADS = [4, 8, 16]               # INV_1 inputs on Q
FINGER = (1.41, 0.60)            # the library's inverter finger (INV_1)
PHASE, SETTLE, STEP = 20e-9, 5e-9, 10e-9
# (last input, Q edge, time of the first input, time of the last input)
EVENTS = [("B", "rise", 1e-9, 2e-9), ("B", "fall", 21e-9, 22e-9),
          ("A", "rise", 41e-9, 42e-9), ("A", "fall", 61e-9, 62e-9)]
# input walks of the new non-symmetric cells: (initial inputs, [(pin, value), ...]); Q follows the logic
WALKS = {
    "C2_SETN_INV": ({"A": 0, "B": 0, "SN": 1}, [("A", 1), ("SN", 0), ("SN", 1), ("A", 0), ("SN", 0), ("SN", 1),
                                                ("B", 1), ("SN", 0), ("SN", 1), ("A", 1), ("B", 0), ("A", 0),
                                                ("B", 1), ("A", 1), ("B", 0), ("A", 0)]),
    "C2_BN_INV": ({"A": 0, "B": 1}, [("A", 1), ("B", 0), ("A", 0), ("B", 1), ("B", 0), ("A", 1), ("B", 1),
                                     ("A", 0)]),
    "C2_ASYMR_INV": ({"A": 0, "B": 0}, [("B", 1), ("A", 1), ("A", 0), ("B", 0), ("A", 1), ("B", 1), ("A", 0),
                                        ("B", 0)]),
}


# --- cells ---------------------------------------------------------------------------
def _grid(w: float) -> float:
    return round(round(w / 0.005) * 0.005, 3)


def drive_variant(base: Cell, drive: int, k: int, u3: float = 1.0) -> Cell:
    """BASE (a drive-1 C2_*_INV table) with Q renamed n, the inverter that drove
    Q scaled by U3, and u4 (k fingers) and u5 (DRIVE fingers) appended (columns
    do not matter for a netlist)."""
    devs = [dataclasses.replace(d, d="n", w=max(0.30, _grid(d.w * u3))) if d.d == "Q" else d
            for d in base.devices]
    wp, wn = FINGER
    devs += [Device("U4P", "pmos", round(k * wp, 3), T.gate_length, k, "nb", "n", "VDD", 90),
             Device("U4N", "nmos", round(k * wn, 3), T.gate_length, k, "nb", "n", "VSS", 90),
             Device("U5P", "pmos", round(drive * wp, 3), T.gate_length, drive, "Q", "nb", "VDD", 95),
             Device("U5N", "nmos", round(drive * wn, 3), T.gate_length, drive, "Q", "nb", "VSS", 95)]
    return dataclasses.replace(base, name=f"{base.name}_{drive}K{k}U{round(u3 * 100)}", devices=devs)


def gate_loads(cell: Cell) -> dict[str, float]:
    """Gate width (um, P + N) on every net."""
    out: dict[str, float] = {}
    for d in cell.devices:
        out[d.g] = round(out.get(d.g, 0.0) + d.w, 4)
    return out


def storage_loads(drive1: Cell, cell: Cell) -> dict[str, tuple[float, float]]:
    """Gate load of every internal net of DRIVE1 (not a pin, not a rail) in both tables."""
    a, b = gate_loads(drive1), gate_loads(cell)
    return {n: (a.get(n, 0.0), b.get(n, 0.0)) for n in drive1.nets
            if n not in drive1.pins and n not in ("VDD", "VSS")}


def sites(cell: Cell) -> int:
    return round(geometry.draw(cell).width / T.site_width)


# --- delay bench -----------------------------------------------------------------------
def bench(subckt: str, name: str, c: Corner, n_load: int, invert: tuple = ()) -> str:
    """The four EVENTS on cell NAME (ports A B Q VDD VSS; pins in INVERT see the
    complement). .meas d<i> (delay), q<i> (Q after SETTLE), pre<i> (Q before)."""
    ev = {"A": [], "B": []}
    for last, dirn, t0, t1 in EVENTS:
        first = "A" if last == "B" else "B"
        v = 1 if dirn == "rise" else 0
        ev[first].append((t0, v ^ (first in invert)))
        ev[last].append((t1, v ^ (last in invert)))
    h = c.vdd / 2
    lines = [f"* zicel drive_study: {name} at {c.name}, {n_load} x INV_1 on Q", spice.header(c),
             subckt, netlist.spice(cells.get("INV_1")),
             f"VA a0 0 PWL({spice.driver_pwl(ev['A'], c.vdd, 'A' in invert)})",
             f"VB b0 0 PWL({spice.driver_pwl(ev['B'], c.vdd, 'B' in invert)})",
             "XIA a0 a VDD VSS INV_1", "XIB b0 b VDD VSS INV_1", f"XDUT a b q VDD VSS {name}"]
    lines += [f"XL{k} q l{k} VDD VSS INV_1" for k in range(n_load)]
    lines.append(f".tran 20p {len(EVENTS) * PHASE * 1e9:g}n")
    for i, (last, dirn, t0, t1) in enumerate(EVENTS):
        td = f"{(t1 - 1e-9) * 1e9:g}n"
        edge = "fall" if (dirn == "rise") == (last in invert) else "rise"
        lines.append(f".meas tran d{i} trig v({last.lower()}) val={h} {edge}=1 td={td} "
                     f"targ v(q) val={h} {dirn}=1 td={td}")
        lines.append(f".meas tran q{i} find v(q) at={(t1 + SETTLE) * 1e9:g}n")
        lines.append(f".meas tran pre{i} find v(q) at={(t1 - 0.2e-9) * 1e9:g}n")
    return "\n".join(lines)


def judge(vals: dict, vdd: float) -> dict:
    """Per event delay (ps) if it switched; worst; worst rise / fall; all switched."""
    ds = []
    for i, (_, dirn, _, _) in enumerate(EVENTS):
        q, pre, d = vals.get(f"q{i}"), vals.get(f"pre{i}"), vals.get(f"d{i}")
        ok = None not in (q, pre, d) and ((q >= 0.9 * vdd and pre <= 0.1 * vdd) if dirn == "rise"
                                          else (q <= 0.1 * vdd and pre >= 0.9 * vdd))
        ds.append(d * 1e12 if ok else None)
    good = [d for d in ds if d is not None]
    return {"ok": len(good) == len(ds), "delays": ds, "worst": max(good) if good else None,
            "rise": max(ds[0] or 0, ds[2] or 0), "fall": max(ds[1] or 0, ds[3] or 0)}


def _run(job) -> dict:
    subckt, name, corner, n_load, invert = job
    c = corners.corner(corner)
    deck = bench(subckt, name, c, n_load, invert)
    return judge(spice.run(deck, f"{name}_{corner}_L{n_load}", spice.workdir("drives"), timeout=900), c.vdd)


def measure(jobs: list[tuple]) -> list[dict]:
    """jobs: (Cell or (subckt text, name), corner, n_load, invert) -> judge() each, in parallel."""
    return tools.parallel(_run, [((netlist.spice(o), o.name) if isinstance(o, Cell) else o) + (c, n, inv)
                                 for o, c, n, inv in jobs])


BN_N = [0.60, 0.80, 0.99]          # C2_BN_INV: NMOS width of i1, m3, m4 (they share strips)
BN_U1N = [0.60, 0.80, 0.99]        # and of u1's NMOS (u1 drives Q)
BN_PAIRS = ["C2_CMA_INV", "C2_CMA_STD"]   # INV_1 in front of B of these: what C2_BN_INV replaces


def bn_variant(wn: float, u1n: float) -> Cell:
    """C2_BN_INV with i1/m3/m4 NMOS at WN and u1's NMOS at U1N (the PMOS as drawn)."""
    bn = cells.get("C2_BN_INV")
    w = {"I1N": wn, "M3": wn, "M4": wn, "U1N": u1n}
    return dataclasses.replace(bn, name=f"BN_{round(wn * 100)}_{round(u1n * 100)}",
                               devices=[dataclasses.replace(d, w=w.get(d.name, d.w)) for d in bn.devices])


def inv_plus(c2: str) -> tuple[str, str]:
    """INV_1 on B in front of C2 (what C2_BN_INV replaces), as one subcircuit."""
    name = f"INVB_{c2}"
    return (netlist.spice(cells.get(c2)) + f".SUBCKT {name} A B Q VDD VSS\n"
            f"XI B bn VDD VSS INV_1\nXC A bn Q VDD VSS {c2}\n.ENDS {name}\n"), name


# --- tau ----------------------------------------------------------------------------
def schematic_tau(variants: list[Cell], corner: str = "tt") -> dict[str, float]:
    """tau (ps) of each variant's table netlist on the metastability bench (drivers and
    loads: the R+C INV_1), each under a name of its own (SCH_...)."""
    out = {}
    for v in variants:
        sch = dataclasses.replace(v, name=f"SCH_{v.name}")
        out[v.name] = tau_measure(sch.name, corner, say=lambda m: None, variant=sch)["terms"]["tau"] * 1e12
    return out


def tau_ps(cell: str, corner: str = "tt") -> float | None:
    """tau from a `zicel tau CELL` run on the R+C netlist (build/tau), if there is a current one."""
    p = result_path(cell, corner)
    if not p.exists() or not extract.current(cells.get(cell)):
        return None
    return json.loads(p.read_text())["terms"]["tau"] * 1e12


# --- walks ----------------------------------------------------------------------------
def walk_bench(cell: Cell, c: Corner, n_load: int) -> tuple[str, list]:
    """The cell's WALK, one input change every STEP; .meas w<i> (delay, where Q
    must change), v<i> (Q at the end of the step). -> deck, [(pin, value, Q before, Q after)]."""
    init, steps = WALKS[cell.name]
    (st,) = [f for f in logic.functions(cell).values() if isinstance(f, logic.SetReset)]
    vals, q, expect, ev = dict(init), logic.next_state(st, init, None), [], {p: [] for p in cell.inputs}
    for i, (pin, v) in enumerate(steps):
        vals[pin] = v
        ev[pin].append(((i + 1) * STEP, v))
        expect.append((pin, v, q, logic.next_state(st, vals, q)))
        q = expect[-1][3]
    h = c.vdd / 2
    lines = [f"* zicel drive_study walk: {cell.name} at {c.name}, {n_load} x INV_1 on Q", spice.header(c),
             netlist.spice(cell), netlist.spice(cells.get("INV_1"))]
    for p in cell.inputs:
        lines += [f"V{p} {p.lower()}0 0 PWL({spice.driver_pwl(ev[p], c.vdd, init[p])})",
                  f"XI{p} {p.lower()}0 {p.lower()} VDD VSS INV_1"]
    lines.append(f"XDUT {' '.join(p.lower() for p in cell.pins)} VDD VSS {cell.name}")
    lines += [f"XL{k} q l{k} VDD VSS INV_1" for k in range(n_load)]
    lines.append(f".tran 20p {(len(steps) + 1) * STEP * 1e9:g}n")
    for i, (pin, v, q0, q1) in enumerate(expect):
        td = f"{((i + 1) * STEP - 1e-9) * 1e9:g}n"
        if q0 is not None and q1 != q0:
            lines.append(f".meas tran w{i} trig v({pin.lower()}) val={h} {'rise' if v else 'fall'}=1 td={td} "
                         f"targ v(q) val={h} {'rise' if q1 else 'fall'}=1 td={td}")
        lines.append(f".meas tran v{i} find v(q) at={((i + 2) * STEP - 0.2e-9) * 1e9:g}n")
    return "\n".join(lines), expect


def walk(cell: Cell, corner_names=("tt", "ss", "ff"), n_load: int = 4) -> dict:
    """{corner: [(step, delay ps or None, Q at the logic's rail)]} for the cell's WALK."""
    def one(corner):
        c = corners.corner(corner)
        deck, expect = walk_bench(cell, c, n_load)
        vals = spice.run(deck, f"walk_{cell.name}_{corner}", spice.workdir("drives"), timeout=900)
        return [(f"{pin}{'+' if v else '-'} Q={q1}", None if vals.get(f"w{i}") is None else vals[f"w{i}"] * 1e12,
                 vals.get(f"v{i}") is not None and abs(vals[f"v{i}"] - q1 * c.vdd) <= 0.1 * c.vdd)
                for i, (pin, v, _, q1) in enumerate(expect)]
    return dict(zip(corner_names, tools.parallel(one, list(corner_names))))


# --- the report -------------------------------------------------------------------------
def _fmt(x) -> str:
    return "-" if x is None else f"{x:.0f}"


def write_report(path=None, say=print) -> str:
    path = path or tools.REPORTS / "drives.md"
    out = ["# Drive 2 / 4 C-elements, C2_BN_INV, C2_SETN_INV, C2_ASYMR_INV", "",
           "Regenerate with `zicel study drives` (module `zicel/studies/drives.py`, whose docstring",
           "gives the method; decks in `sim/drives/` under `$ZICEL_BUILD`). Schematic ngspice unless named;",
           "inputs through INV_1; delays = last input VDD/2 -> Q VDD/2 in ps, worst of Q rise / fall with A or",
           "B last; L<N> = N INV_1 inputs on Q.", ""]
    bases = {t: cells.get(f"{t}_INV") for t in TOPOS}
    # 1. u3: schematic tau of drive 1 against drive 2 with u3 as drive 1 and scaled
    var = {(t, u): drive_variant(bases[t], 2, 1, u) for t in TOPOS for u in U3S}
    taus = schematic_tau(list(bases.values()) + list(var.values()))
    u3 = max(u for u in U3S if all(taus[var[(t, u)].name] <= taus[bases[t].name] for t in TOPOS))
    out += ["## 1. u3 (storage-node side of the buffer): tau, tt, schematic", "",
            "| topology | drive 1 | " + " | ".join(f"drive 2, u3 x {u:g}" for u in U3S) + " |",
            "|---|---|" + "---|" * len(U3S)]
    out += [f"| {t} | {taus[bases[t].name]:.1f} | " +
            " | ".join(f"{taus[var[(t, u)].name]:.1f}" for u in U3S) + " |" for t in TOPOS]
    out += ["", f"-> u3 x {u3:g}: the largest scale with tau no worse than drive 1 on every topology.", ""]
    # 2. k at that u3
    jobs, keys = [], []
    for t in TOPOS:
        for n in LOADS:
            jobs.append((bases[t], "tt", n, ()))
            keys.append((t, 1, 0, 1.0, n))
        for d in DRIVES:
            for k in KS:
                for u in U3S:
                    for n in LOADS:
                        jobs.append((drive_variant(bases[t], d, k, u), "tt", n, ()))
                        keys.append((t, d, k, u, n))
    res = dict(zip(keys, measure(jobs)))
    out += ["## 2. u4 fingers k: worst delay, tt", "", "| cell | drive | k | u3 | L4 | L8 | L16 |",
            "|---|---|---|---|---|---|---|"]
    for t in TOPOS:
        out.append(f"| {t}_INV | 1 | - | 1 | " + " | ".join(_fmt(res[(t, 1, 0, 1.0, n)]["worst"]) for n in LOADS) + " |")
        out += [f"| {t}_INV | {d} | {k} | {u:g} | " + " | ".join(_fmt(res[(t, d, k, u, n)]["worst"]) for n in LOADS)
                + " |" for d in DRIVES for k in KS for u in U3S]
    for d in DRIVES:
        score = {k: sum(res[(t, d, k, u3, 4 * d)]["worst"] for t in TOPOS) for k in KS}
        best = min(score.values())
        pick = min(k for k in KS if score[k] <= best * (1 + TIE))
        out += ["", f"Drive {d}, u3 x {u3:g}, own load L{4 * d} (4 x INV_{d}): summed worst delay "
                + ", ".join(f"k={k} {score[k]:.0f} ps" for k in KS)
                + f" -> k = {pick} (the fewest fingers within {TIE:.0%} of the best)."]
    # 3. the drawn tables
    tabs = [f"{t}_INV_{d}" for t in TOPOS for d in DRIVES if f"{t}_INV_{d}" in cells.names()]
    jobs = [(cells.get(n), "tt", m, ()) for n in tabs for m in LOADS]
    tres = dict(zip([(n, m) for n in tabs for m in LOADS], measure(jobs)))
    tres.update({(f"{t}_INV", m): res[(t, 1, 0, 1.0, m)] for t in TOPOS for m in LOADS})
    out += ["", "## 3. The tables as drawn", "",
            "Storage nets: gate width (um) on each internal net of the drive-1 table, drive 1 / this table.",
            "tau: `zicel tau CELL --corner tt` on the Magic R+C netlist (build/tau; '-' = no current run).", "",
            "| cell | sites | storage nets | L4 | L8 | L16 | rise / fall at 4 x INV_d | tau tt R+C (ps) |",
            "|---|---|---|---|---|---|---|---|"]
    for t in TOPOS:
        for n in [f"{t}_INV"] + [x for x in tabs if x.startswith(f"{t}_INV_")]:
            c = cells.get(n)
            sl = storage_loads(bases[t], c)
            own = 4 * (int(n.rsplit("_", 1)[1]) if n in tabs else 1)
            ro = tres.get((n, own)) or measure([(c, "tt", own, ())])[0]
            r = [tres[(n, m)] for m in LOADS]
            flag = "" if all(x["ok"] for x in r) else " FAILED to switch"
            out.append(f"| {n}{flag} | {sites(c)} | " + ", ".join(f"{k} {a:g}/{b:g}" for k, (a, b) in sl.items() if a)
                       + " | " + " | ".join(_fmt(x["worst"]) for x in r)
                       + f" | {_fmt(ro['rise'])} / {_fmt(ro['fall'])} | {_fmt(tau_ps(n))} |")
    # 4. C2_BN_INV against INV_1 + C2
    if "C2_BN_INV" in cells.names():
        bn = cells.get("C2_BN_INV")
        area = {c2: sites(cells.get("INV_1")) + sites(cells.get(c2)) for c2 in BN_PAIRS}
        out += ["", "## 4. C2_BN_INV against INV_1 + C2", "",
                f"Sites: C2_BN_INV {sites(bn)}; " + "; ".join(f"INV_1 + {c2} {a}" for c2, a in area.items())
                + ". Same bench, L4; events: B last Q rise (B falls), B last Q fall, A last rise, A last fall.", "",
                "| corner | cell | B-last rise | B-last fall | A-last rise | A-last fall | worst |",
                "|---|---|---|---|---|---|---|"]
        vs = [bn_variant(wn, un) for wn in BN_N for un in BN_U1N]
        rs = measure([(v, "tt", 4, ("B",)) for v in vs])
        out += [f"| tt | sizing: NMOS of i1/m3/m4 {v.name.split('_')[1]}, u1 NMOS {v.name.split('_')[2]} (x 0.01 um) | "
                + " | ".join(_fmt(x) for x in r["delays"]) + f" | {_fmt(r['worst'])} |" for v, r in zip(vs, rs)]
        faster = {c2: True for c2 in BN_PAIRS}
        for corner in ("tt", "ss", "ff"):
            a, *bs = measure([(bn, corner, 4, ("B",))] + [(inv_plus(c2), corner, 4, ("B",)) for c2 in BN_PAIRS])
            for name, x in [("C2_BN_INV", a)] + [(f"INV_1 + {c2}", b) for c2, b in zip(BN_PAIRS, bs)]:
                out.append(f"| {corner} | {name} | " + " | ".join(_fmt(v) for v in x["delays"]) + f" | {_fmt(x['worst'])} |")
            for c2, b in zip(BN_PAIRS, bs):
                faster[c2] &= a["ok"] and b["ok"] and all(u < v for u, v in zip(a["delays"], b["delays"]))
        out += [""] + [f"- against INV_1 + {c2}: faster at every event and corner: {'yes' if faster[c2] else 'NO'};"
                       f" area {sites(bn)} against {area[c2]} sites: {'smaller' if sites(bn) < area[c2] else 'NOT smaller'};"
                       f" tau tt R+C {_fmt(tau_ps('C2_BN_INV'))} ps against {_fmt(tau_ps(c2))} ps"
                       for c2 in BN_PAIRS]
    # 5. walks
    for n in [n for n in WALKS if n in cells.names()]:
        w = walk(cells.get(n))
        out += ["", f"## 5. Walk of {n} ({sites(cells.get(n))} sites), L4", "",
                "One input change (through its INV_1) every 10 ns; delay where Q must change; every step ends with Q "
                "within 10 % of the logic's rail: " + ", ".join(f"{c} {all(ok for *_, ok in r)}" for c, r in w.items()),
                "", "| step | " + " | ".join(w) + " |", "|---|" + "---|" * len(w)]
        out += [f"| {s} | " + " | ".join(_fmt(w[c][i][1]) for c in w) + " |" for i, (s, _, _) in enumerate(w["tt"])]
    text = "\n".join(out) + "\n"
    tools.write_atomic(path, text)
    say(text)
    return text
