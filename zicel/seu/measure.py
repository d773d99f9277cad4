"""Qcrit of every net of a cell in every memory state (measure), the weakest of them, where results live."""
from __future__ import annotations

import json
import time

from .. import cells as cells_mod
from .. import logic, tools
from ..errors import ZicelError
from . import nodes
from .bench import levels, new_bench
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
