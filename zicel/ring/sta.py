"""The ring's period and per-stage delay predicted from the Liberty (OpenSTA) at the routed loads.

OpenSTA computes every arc delay of the block (report_dcalc: the Liberty's NLDM tables at
the load of the routed net from the SPEF, pi model and effective capacitance). A ring
is nothing but loops: the SDC cuts one arc per loop (design.disabled_arcs), and OpenSTA
3.1.0 cuts further arcs of its own while levelising (Levelize::searchThru does not look
at set_disable_timing), so behind every cut the propagated slew would be 0. The slews
are therefore closed around the loops here: each run assigns every cell input pin the
output slew that its driver's arcs gave in the run before (set_assigned_transition),
until no slew moves by more than SLEW_TOL (3 to 4 runs of about 1 s).

The ring's event graph: stage i rises (falls) when its forward input has risen (fallen)
and its reverse input has fallen (risen):
  c_{i-1}+ -> c_i+ : forward gate (OR2 / AND2, if any) + C-element A -> Q, rising
  c_{i+1}- -> c_i+ : reverse gate (INV_1 / NAND2 / NOR2) falling-to-rising + B -> Q, rising
and the same with every edge swapped. Its period is the maximum cycle mean, found by
running the graph with these fixed delays from the reset state (`period`): the
timed event graph of a live ring becomes periodic after a transient, and the mean over
WINDOW whole periods after WARMUP is exact for any cyclicity up to 6. The three kinds of
loop of design.py are reported beside it (`bounds`).
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from .. import cells as cells_mod
from .. import kit, tools
from .design import Design, links

SLEW_TOL = 1e-4         # ns: the slews are closed when no pin moves by more (0.1 ps; delays then move < 0.1 ps)
MAX_RUNS = 8            # OpenSTA runs at most; not converged by then is an error
WARMUP, WINDOW = 60, 120   # event-graph run: periods skipped, periods averaged (120 = lcm(1..6) * 2)

_ARC = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])\n(?:.*\n)*?Delay = (-?[\d.]+)\n(?:.*\n)*?Slew = (-?[\d.]+)", re.M)
_BLOCK = re.compile(r"^### (\S+) (\S+) (\S+)\n(.*?)(?=^### |\Z)", re.S | re.M)
EDGE = {"^": "r", "v": "f"}


def cell_arcs(d: Design) -> list[tuple[str, str, str]]:
    """(instance, input pin, output pin) of every cell of the block."""
    out = []
    for cell, inst, pins in d.insts:
        c = cells_mod.get(cell)
        for i in c.inputs:
            for o in c.outputs:
                out.append((inst, i, o))
    return out


def drivers(d: Design) -> dict[str, tuple[str, str]]:
    """net -> (instance, output pin) for every net a cell drives."""
    out = {}
    for cell, inst, pins in d.insts:
        outs = set(cells_mod.get(cell).outputs)
        for p, net in pins.items():
            if p in outs:
                out[net] = (inst, p)
    return out


def dcalc(run: Path, name: str, sdc: Path, lib: Path, d: Design, slews: dict, work: Path, tag: str) -> tuple[dict, list]:
    """One OpenSTA run: {(inst, in_pin, out_pin): {(in_edge, out_edge): (delay, slew)}} and warnings.
    SLEWS: net -> {'r': ns, 'f': ns}, assigned to every input pin on that net."""
    cmds = [f"read_liberty {lib}", f"read_verilog {run / (name + '_routed.v')}", f"link_design {name}",
            f"read_sdc {sdc}", f"read_spef {run / (name + '.spef')}"]
    loads: dict = {}
    for cell, inst, pins in d.insts:
        ins = set(cells_mod.get(cell).inputs)
        for p, net in pins.items():
            if p in ins and net in slews:
                loads.setdefault(net, []).append(f"{inst}/{p}")
    for net, pins in sorted(loads.items()):
        for e, flag in (("r", "-rise"), ("f", "-fall")):
            cmds.append(f"set_assigned_transition {flag} {slews[net][e]:.6f} [get_pins {{{' '.join(pins)}}}]")
    for inst, i, o in cell_arcs(d):
        cmds += [f'puts "### {inst} {i} {o}"', f"report_dcalc -from [get_pins {inst}/{i}] -to [get_pins {inst}/{o}] -digits 6"]
    script = work / f"sta_{tag}.tcl"
    script.write_text("\n".join(cmds + ["exit"]) + "\n")
    log = work / f"sta_{tag}.log"
    rc = kit.run([tools.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], log)
    text = log.read_text(errors="replace")
    warnings = re.findall(r"^(?:Warning|Error).*", text, re.M)
    if rc != 0:
        warnings.append(f"sta exit {rc}; see {log}")
    arcs: dict = {}
    for m in _BLOCK.finditer(text):
        inst, i, o, body = m.groups()
        for _, ei, _, eo, dl, sl in _ARC.findall(body):
            arcs.setdefault((inst, i, o), {})[(EDGE[ei], EDGE[eo])] = (float(dl), float(sl))
    return arcs, warnings


def closed_slews(arcs: dict, d: Design) -> dict:
    """net -> {'r', 'f'}: the largest output slew of the driver's arcs for each output edge."""
    out = {}
    for net, (inst, o) in drivers(d).items():
        for (i_inst, _, o_pin), table in arcs.items():
            if i_inst == inst and o_pin == o:
                for (_, eo), (_, sl) in table.items():
                    cur = out.setdefault(net, {"r": 0.0, "f": 0.0})
                    cur[eo] = max(cur[eo], sl)
    return out


def stage_delays(arcs: dict, d: Design) -> list[dict]:
    """Per stage i: forward and reverse delays (ns) for the output rising ('r') and falling ('f')."""
    out = []
    for i, (fwd, rev) in enumerate(links(d.reset), start=1):
        def a(inst, i_pin, o_pin, ei, eo):
            return arcs[(inst, i_pin, o_pin)][(ei, eo)][0]
        g_f = (lambda e: a(f"g_f{i}", "A", "X", e, e)) if fwd != "wire" else (lambda e: 0.0)
        inv = {"r": "f", "f": "r"}
        out.append({
            "fwd": {e: g_f(e) + a(f"s{i}", "A", "Q", e, e) for e in "rf"},
            # c_i rises after r_i rises, i.e. after c_{i+1} falls (the reverse gate inverts)
            "rev": {e: a(f"g_r{i}", "A", "Y", inv[e], e) + a(f"s{i}", "B", "Q", e, e) for e in "rf"},
            "fwd_gate": fwd, "rev_gate": rev})
    return out


def period(d: Design, st: list[dict]) -> float:
    """Maximum cycle mean of the ring's event graph (ns): the graph run from the reset
    state with fixed delays, mean period of stage 1 over WINDOW periods after WARMUP."""
    n = d.stages
    v = list(d.reset)
    last = [0.0] * n            # time each c_i took its present value
    rises: list[float] = []
    while len(rises) < WARMUP + WINDOW + 1:
        best = None
        for i in range(n):
            w = 1 - v[i]
            if v[i - 1] == w and v[(i + 1) % n] == 1 - w:
                e = "r" if w else "f"
                t = max(last[i - 1] + st[i]["fwd"][e], last[(i + 1) % n] + st[i]["rev"][e])
                if best is None or t < best[0]:
                    best = (t, i, w)
        if best is None:
            raise ValueError(f"{d.name}: the ring's event graph deadlocks from {d.reset}")
        t, i, w = best
        v[i], last[i] = w, t
        if i == 0 and w == 1:
            rises.append(t)
    return (rises[-1] - rises[WARMUP]) / WINDOW


def bounds(d: Design, st: list[dict]) -> dict:
    """The three kinds of loop of design.py, ns, from the arc delays: a token carries one
    edge round the forward loop (N_T / 2 tokens of each edge share it); a bubble runs the
    reverse loop with alternating edges (round twice for odd L); the slowest stage pair."""
    n, nt, nb = d.stages, d.tokens, d.stages - d.tokens
    fwd = max(sum(s["fwd"][e] for s in st) for e in "rf") * 2 / nt
    if n % 2:
        rev = sum(s["rev"]["r"] + s["rev"]["f"] for s in st) / nb
    else:
        rev = max(sum(s["rev"]["rf"[(i + k) % 2]] for i, s in enumerate(st)) for k in (0, 1)) * 2 / nb
    local = [st[(i + 1) % n]["fwd"]["r"] + st[i]["rev"]["f"] + st[(i + 1) % n]["fwd"]["f"] + st[i]["rev"]["r"]
             for i in range(n)]
    return {"tokens": fwd, "bubbles": rev, "pair": max(local), "pair_stage": 1 + local.index(max(local))}


def run_sta(run: Path, name: str, sdc: Path, lib: Path, d: Design, corner: str) -> dict:
    """Closed-slew OpenSTA runs at CORNER; the ring's predicted period and per-stage delay."""
    work = run / "sta" / corner
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    slews: dict = {}
    res = {"corner": corner, "liberty": str(lib), "warnings": [], "errors": [], "runs": 0}
    for k in range(MAX_RUNS):
        arcs, warnings = dcalc(run, name, sdc, lib, d, slews, work, str(k))
        res["runs"] = k + 1
        res["warnings"] = warnings
        new = closed_slews(arcs, d)
        moved = max((abs(new[n][e] - slews.get(n, {}).get(e, -1.0)) for n in new for e in "rf"), default=0.0)
        slews = new
        if moved <= SLEW_TOL:
            break
    else:
        res["errors"].append(f"slews not closed after {MAX_RUNS} OpenSTA runs (last move {moved * 1e3:.2f} ps); see {work}")
    missing = [a for a in cell_arcs(d) if a not in arcs]
    if missing:
        res["errors"].append(f"OpenSTA gave no delay for {', '.join('/'.join(a) for a in missing[:4])}; see {work}")
        return res
    st = stage_delays(arcs, d)
    t = period(d, st)
    res.update({"stages": st, "period_ns": t, "per_stage_ns": t * d.tokens / (2 * d.stages),
                "bounds": bounds(d, st), "slews": slews,
                "divider": divider_margin(arcs, d)})
    return res


def divider_margin(arcs: dict, d: Design) -> dict:
    """What the first toggle needs of the ring: after t0 rises the slave passes the master
    (EN -> Q) and the inverter makes the master's next D; after t0 falls the master
    (EN -> Q, opened by tn0) must hold it before t0 rises again. Each is within half a ring period."""
    def worst(inst, i, o):
        return max(v[0] for v in arcs[(inst, i, o)].values())
    slave = worst("ds1", "EN", "Q") + worst("di1", "A", "Y")
    master = worst("u_tapn", "A", "Y") + worst("dm1", "EN", "Q")
    return {"slave_ns": slave, "master_ns": master}


def candidates(st: list[dict], max_stages: int = 8, topology: str = "cma") -> list[tuple[float, int, int, tuple]]:
    """Why these stages and tokens: (period ns, L, N_T, reset state) of every ring of up to
    MAX_STAGES stages with an even number of tokens, each stage given the delays this ring's
    STA found for a stage with the same reset gates (design.links), the best reset state
    (token spacing) of each (L, N_T); fastest first."""
    kinds = {}
    for s in st:
        kinds.setdefault(("fwd", s["fwd_gate"]), s["fwd"])
        kinds.setdefault(("rev", s["rev_gate"]), s["rev"])
    out = []
    for n in range(3, max_stages + 1):
        best: dict = {}
        for k in range(2 ** (n - 1)):
            reset = (1,) + tuple((k >> i) & 1 for i in range(n - 1))
            d = Design(topology, reset)
            try:
                stages = [{"fwd": kinds[("fwd", a)], "rev": kinds[("rev", b)]} for a, b in links(reset)]
            except KeyError:        # a gate this ring does not have
                continue
            if d.tokens == 0 or d.tokens == n:
                continue
            t = period(d, stages)
            if d.tokens not in best or t < best[d.tokens][0]:
                best[d.tokens] = (t, n, d.tokens, reset)
        out += best.values()
    return sorted(out)
