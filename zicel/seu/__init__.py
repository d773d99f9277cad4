"""Soft errors (`zicel seu`): the critical charge Qcrit of every internal node and
output of a state-holding cell, in each of its memory states, on its Magic R+C
netlist.

    nodes     memory states (zicel.logic), table nets found in the R+C netlist
    bench     level run (walk into the state) and strike probes (.ic start), cached
    search    Qcrit of one node by bracketing and bisection to 1 %
    report    reports/seu.md (`zicel seu all`), the sensitivity run, C2_DICE_INV's cost

A strike is the reference paper's double-exponential current (config.TAU_A,
TAU_B) on one R+C node of the net, with the polarity that can flip it: out of a
net held high (the electrons a struck n+ drain collects), into a net held low
(holes at a p+ drain). A flip: an output ends more than VDD/2 from the rail it
held and has settled there (not returning). Results: build/seu/CELL_CORNER[_tauS].json.
"""
from __future__ import annotations

import json
import time

from .. import cells as cells_mod
from .. import corners, logic, tools
from ..errors import ZicelError
from . import nodes
from .bench import levels, new_bench
from .config import TAU_A, TAU_B, TAU_SCALES
from .search import NO_FLIP, qcrit


def result_path(cell: str, corner: str, tag: str = ""):
    return tools.build("seu", f"{cell}_{corner}{tag}.json")


def measure(cell_name: str, corner: str, tau_scale: float = 1.0, prior: dict | None = None, say=print) -> dict:
    """Qcrit of every internal net and output of CELL_NAME in every memory state at
    CORNER -> build/seu/CELL_CORNER[TAG].json. One job per net walks the states in
    turn, each search guessing from the net's last one, or from PRIOR (a result of
    the same cell at another corner)."""
    t0 = time.time()
    b = new_bench(cell_name, corner, tau_scale, say)
    cell = b.cell
    lg = logic.Logic(cell)
    states = nodes.memory_states(cell)
    nets = nodes.internal_nets(cell) + cell.outputs
    lvs = tools.parallel(lambda s: levels(b, s), states)
    before = {(r["state"], r["net"]): r["qcrit"] for r in (prior or {}).get("results", [])}
    say(f"seu {cell.name} {corner}: {len(states)} memory states x {len(nets)} nets = {len(states) * len(nets)} searches")

    def one(net):
        out, guess, ratio = [], None, 1.0     # ratio: this corner's Qcrit of NET over PRIOR's, last seen
        for k in range(len(states)):
            if (k, net) in before:
                q0 = before[(k, net)]
                guess = NO_FLIP if q0 is None else q0 * ratio
            r = {"state": k, **qcrit(b, states[k], lvs[k], net, guess)}
            if before.get((k, net)) and r["qcrit"]:
                ratio = r["qcrit"] / before[(k, net)]
            say(f"  {cell.name} {corner} {lg.when(states[k]):22s} {net:6s} {'high' if r['high'] else 'low ':4s} "
                + ("no flip <= 1 pC" if r["qcrit"] is None else f"{r['qcrit'] * 1e15:.2f} fC") + f" ({r['probes']} probes)")
            guess = NO_FLIP if r["qcrit"] is None else r["qcrit"]
            out.append(r)
        return out

    res = sorted((r for rs in tools.parallel(one, nets, label=f"seu {cell.name} {corner}", say=say) for r in rs),
                 key=lambda r: (r["state"], nets.index(r["net"])))
    tau_a, tau_b = b.taus
    out = {"cell": cell.name, "corner": corner, "vdd": b.corner.vdd, "temp": b.corner.temp,
           "tau_a": tau_a, "tau_b": tau_b, "tau_scale": tau_scale, "nets": nets,
           "states": [{"when": lg.when(s), "vec": list(s.vec), "qs": list(s.qs),
                       "levels": {n: v for n, (_, v) in lvs[k].items()}} for k, s in enumerate(states)],
           "results": res, "probes": sum(r["probes"] for r in res), "wall_s": round(time.time() - t0, 1)}
    bad = [r for r in res if not r["monotone"]]
    if bad:
        raise ZicelError(f"{cell.name} {corner}: flips not monotone in the charge at {bad[0]['net']} "
                         f"({lg.when(states[bad[0]['state']])}): {bad[0]['seen']}")
    tools.write_atomic(result_path(cell.name, corner, b.tag), json.dumps(out, indent=1))
    return out


def weakest(res: dict) -> dict | None:
    """The (state, net) with the smallest Qcrit, or None when nothing flips."""
    got = [r for r in res["results"] if r["qcrit"] is not None]
    return min(got, key=lambda r: r["qcrit"]) if got else None


def state_holding() -> list[str]:
    """Every cell whose logic stores, fewest searches (memory states x nets) first."""
    names = [n for n in cells_mod.names() if logic.is_state_holding(cells_mod.get(n))]

    def searches(n):
        c = cells_mod.get(n)
        return len(nodes.memory_states(c)) * (len(nodes.internal_nets(c)) + len(c.outputs))
    return sorted(names, key=lambda n: (searches(n), n))


def seu_cmd(cell_arg: str, corner_list: list[str], taus: list[str], say=print) -> list[str]:
    """`zicel seu CELL|all --corner C[,C] [--taus half,double]`: measure and print;
    'all' measures every state-holding cell at tt and ss (and any other corner given)
    and writes reports/seu.md."""
    from .report import write_report
    for t in taus:
        if t not in TAU_SCALES:
            raise ZicelError(f"unknown --taus {t!r}; use {', '.join(TAU_SCALES)} (comma-separated)")
    names = state_holding() if cell_arg == "all" else [cell_arg]
    if cell_arg != "all" and not logic.is_state_holding(cells_mod.get(cell_arg)):
        raise ZicelError(f"{cell_arg}: no state-holding output in cells/{cell_arg}.yaml's logic; "
                         f"zicel seu takes one of {', '.join(state_holding())} or all")
    corner_list = list(dict.fromkeys((["tt", "ss"] if cell_arg == "all" else []) + corner_list))
    for c in corner_list:      # bad input: one line before anything runs
        corners.corner(c)
    say(f"seu: strike I(t) = Ipeak (exp(-t/tau_a) - exp(-t/tau_b)), tau_a {TAU_A * 1e12:g} ps, "
        f"tau_b {TAU_B * 1e12:g} ps (times {', '.join(f'{TAU_SCALES[t]:g}' for t in taus)})")
    errors = []
    for name in names:
        for t in taus:
            prior = None
            for c in corner_list:
                try:
                    r = prior = measure(name, c, TAU_SCALES[t], prior, say)
                except ZicelError as e:     # the other cells still run; the command fails at the end
                    errors.append(str(e))
                    say(f"seu {name} {c}: FAIL {e}")
                    continue
                w = weakest(r)
                say(f"seu {name} {c} taus x{TAU_SCALES[t]:g}: weakest "
                    + ("none: no node flips up to 1 pC" if w is None else
                       f"{w['net']} in {r['states'][w['state']]['when']}: {w['qcrit'] * 1e15:.2f} fC")
                    + f" ({r['probes']} probes, {r['wall_s']:.0f} s)")
    if cell_arg == "all":
        say(f"seu: wrote {write_report()}")
    return errors
