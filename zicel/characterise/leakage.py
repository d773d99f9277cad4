"""The leakage bench: VDD x the DC supply current in every reachable state."""
from __future__ import annotations

import re
from pathlib import Path

from .. import spice
from ..cells import Cell
from ..corners import Corner
from ..errors import ZicelError
from ..logic import Logic
from ..netlist import ports
from .bench import Job, dut, leak_netlist, node, ramp_of, register, schedule, sources, uniform
from .config import DC_ABSTOL, DC_OPTIONS, LEAK_WALK, LEAK_WALK_OPTIONS, SETTLED, SLEWS, T0


def internal_nets(path: Path, name: str) -> list[str]:
    """Nets of subcircuit NAME in PATH that are not its ports (device and C terminals)."""
    text = path.read_text()
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ZicelError(f"{path}: no .subckt {name}")
    ports = set(m.group(1).split())
    nets = set()
    for ln in m.group(2).splitlines():
        t = ln.split()
        if t and t[0][0] in "XxCcRr":
            nets.update(t[1:5] if t[0][0] in "Xx" else t[1:3])
    return sorted(nets - ports - {"0"})


# Starts of the DC solution, tried in turn for the states whose outputs came out other
# than the logic says (Newton can land in the other stored state, or on the unstable
# equilibrium between): every node at its value at the end of the walk; the same
# clamped to the rails (a floating stack node's -0.3 V undershoot forward-biases its
# junctions); only the nodes the walk left at a rail (those hold the state).
NODESETS = ("walk", "clamped", "rails")
DC_TIMEOUT = 60           # s: a DC solve still iterating by then (they take 0.1-10 s) has found no operating point
# Nor has one that ngspice ends with its transient op after gmin and source stepping
# failed: the deck of every state gave C4_CSU_INV -95,717 pW (one state at ff),
# C4_CMO_INV -388,980 pW (ff) and TIELO 133,760 pW (tt_m40), where the states solved
# alone give 11.1, 19.9 and 0 pW; whether such a deck got there before DC_TIMEOUT
# depended on the machine's load, so the written leakage did too.
NOT_DC = re.compile(r"Transient op started")
# So the DC decks run with the transient op off (optran's step 0, in their folder's .spiceinit:
# there the deck's own options still set Newton, gmin and source stepping, as OP_HELP needs): a
# deck whose stepping fails ends there, as an abort, instead of running into DC_TIMEOUT
# (C4_CMA_INV's deck of every state at ff: 32 s instead of 60); NOT_DC still rejects a log that
# shows a transient op (the .spiceinit not read)
NO_OPTRAN = "optran 1 1 1 0 0 0\n"


@register("leakage")
class LeakageBench:
    """Leakage = VDD x the DC supply current in each reachable state, on the
    C-only netlist (CELL_c.spice): DC currents do not depend on wire
    resistance, and the milliohm wire resistors of the R+C netlist bury
    sub-pA currents in float rounding (KCL over the sources then misses by
    ~0.4 pA). The DC solution is the infinite-time limit of a hold; a
    transient hold is not (at tt high-impedance nodes still move after 20 us).
    Two runs: a transient walks the cell through every state (LEAK_WALK per
    state) and records every node; then one DC deck holds one copy of the cell
    per state, each with its own supply, its nodes .nodeset to those records
    (selecting the stored state of a C-element), and checks that every
    output settled at its logic value; a state that did not is solved again,
    alone in a deck, from the next start of NODESETS."""

    INITS = (NO_OPTRAN,)    # the .spiceinit additions of the folders its later decks run in (keys.cell_key)

    @staticmethod
    def jobs(cell: Cell, c: Corner) -> list[Job]:
        if cell.kind in ("fill", "tap"):   # no devices in the extracted netlist
            return []
        logic = Logic(cell)
        states = logic.reachable()
        start = logic.initial()
        net = leak_netlist(cell)
        internal = internal_nets(net, cell.name)

        def head(options: str) -> str:
            return (f"* zicel lib: {cell.name} leakage\n" + spice.header(c, options) + f".include {net}\n").rstrip()
        if logic.inputs:
            # single-input steps in the states' order: the walk's node values are the DC
            # solves' starts, and these are the ones they were validated from (with inputs
            # changing together, C4_CMA_INV's !A&B&C&D&!Q solved to Q = 1 from every start)
            steps = schedule(logic, [(s, None, i) for i, s in enumerate(states)], start, short=False)
        else:
            steps = [(start, 0)]
        lines = [head(LEAK_WALK_OPTIONS), dut(cell)]
        lines += sources(logic, start, steps, uniform(len(steps), T0, LEAK_WALK, ramp_of(SLEWS[0])), c.vdd)
        lines.append(f".tran {LEAK_WALK / 10:.3e} {T0 + len(steps) * LEAK_WALK:.6e}")
        probes = [node(o) for o in cell.outputs] + [f"xdut.{n}" for n in internal]
        for k, (s, i) in enumerate(steps):
            if i is not None:
                lines += [f".meas tran w{i}_{j} find v({p}) at={T0 + (k + 1) * LEAK_WALK * 0.999:.6e}"
                          for j, p in enumerate(probes)]

        def start_value(v: float, strategy: str) -> float | None:
            if strategy == "walk":
                return v
            if strategy == "clamped":
                return min(max(v, 0.0), c.vdd)
            return v if min(abs(v), abs(v - c.vdd)) <= SETTLED * c.vdd else None   # "rails"

        def dc_job(m: dict, todo: list[int], strategy: int, done: dict, retry: list) -> Job:
            dl = [head(DC_OPTIONS)]
            for i in todo:
                s = states[i]
                names = {"VDD": f"vdd_{i}", "VSS": "VSS"}
                dl.append(f"VDD_{i} vdd_{i} 0 {c.vdd}")
                dl += [f"V{p}_{i} {node(p)}_{i} 0 {v * c.vdd}" for p, v in zip(logic.inputs, s.vec)]
                dl.append(f"X{i} " + " ".join(names.get(p, f"{node(p)}_{i}") for p in ports(cell)) + f" {cell.name}")
                for j, p in enumerate(probes):
                    where = f"{p}_{i}" if j < len(cell.outputs) else f"x{i}.{p[5:]}"
                    v = start_value(m[f"w{i}_{j}"], NODESETS[strategy])
                    if v is not None:
                        dl.append(f".nodeset v({where})={v:.6g}")
            # the DC point: a two-point sweep of an unconnected source (.meas needs a sweep)
            dl += ["VSWEEP n_sweep 0 0", ".dc VSWEEP 0 1 1"]
            for i in todo:
                dl.append(f".meas dc l{i} find i(VDD_{i}) at=0")
                dl += [f".meas dc o{i}_{o.lower()} find v({node(o)}_{i}) at=0" for o in cell.outputs]

            def parse_dc(md: dict):
                for i in todo:
                    s = states[i]
                    want = logic.outputs(s)
                    bad = [(o, md.get(f"o{i}_{o.lower()}")) for o in cell.outputs
                           if md.get(f"o{i}_{o.lower()}") is None
                           or abs(md[f"o{i}_{o.lower()}"] - want[o] * c.vdd) > SETTLED * c.vdd]
                    if not bad:
                        i_vdd = -md[f"l{i}"]
                        p_w = i_vdd * c.vdd if abs(i_vdd) > DC_ABSTOL else 0.0
                        done[i] = {"when": logic.when(s), "power": p_w * 1e12}
                    elif strategy + 1 < len(NODESETS):
                        retry.append((i, strategy + 1))
                    else:
                        return [{"error": f"DC state {logic.when(s) or 'tie'}: {bad[0][0]} = {bad[0][1]} V, logic"
                                          f" says {want[bad[0][0]]} from every start ({', '.join(NODESETS)})"}]
                if retry:   # one state per deck from here: a hard copy does not hold up the others
                    i, k = retry.pop(0)
                    return dc_job(m, [i], k, done, retry)
                return [{"states": [done[i] for i in range(len(states))]}]
            name = f"leak_dc_{NODESETS[strategy]}" + (f"_{todo[0]}" if len(todo) == 1 else "")
            # no operating point from this start (an abort, NOT_DC, or still iterating at DC_TIMEOUT):
            # the same states, each alone, from the next start
            later = [(i, strategy + 1) for i in todo] if strategy + 1 < len(NODESETS) else []
            fallback = (lambda: dc_job(m, [later[0][0]], later[0][1], done, retry + later[1:])) if later else None
            return Job(cell.name, "leakage", name, "\n".join(dl) + "\n", parse_dc, timeout=DC_TIMEOUT,
                       fallback=fallback, reject=NOT_DC, init=NO_OPTRAN)

        def parse(m: dict):
            missing = [k for k in (f"w{i}_{j}" for i in range(len(states)) for j in range(len(probes))) if k not in m]
            return [{"error": f"walk measurement {missing[0]} missing"}] if missing else \
                dc_job(m, list(range(len(states))), 0, {}, [])
        return [Job(cell.name, "leakage", "leak_walk", "\n".join(lines) + "\n", parse)]
