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
from .config import DC_ABSTOL, DC_OPTIONS, LEAK_WALK, SETTLED, SLEWS, SPICE_OPTIONS, T0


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
    output settled at its logic value."""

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
            steps = schedule(logic, [(s, None, i) for i, s in enumerate(states)], start)
        else:
            steps = [(start, 0)]
        lines = [head(SPICE_OPTIONS), dut(cell)]
        lines += sources(logic, start, steps, uniform(len(steps), T0, LEAK_WALK, ramp_of(SLEWS[0])), c.vdd)
        lines.append(f".tran {LEAK_WALK / 10:.3e} {T0 + len(steps) * LEAK_WALK:.6e}")
        probes = [node(o) for o in cell.outputs] + [f"xdut.{n}" for n in internal]
        for k, (s, i) in enumerate(steps):
            if i is not None:
                lines += [f".meas tran w{i}_{j} find v({p}) at={T0 + (k + 1) * LEAK_WALK * 0.999:.6e}"
                          for j, p in enumerate(probes)]

        def dc_job(m: dict) -> Job:
            dl = [head(DC_OPTIONS)]
            for i, s in enumerate(states):
                names = {"VDD": f"vdd_{i}", "VSS": "VSS"}
                dl.append(f"VDD_{i} vdd_{i} 0 {c.vdd}")
                dl += [f"V{p}_{i} {node(p)}_{i} 0 {v * c.vdd}" for p, v in zip(logic.inputs, s.vec)]
                dl.append(f"X{i} " + " ".join(names.get(p, f"{node(p)}_{i}") for p in ports(cell)) + f" {cell.name}")
                for j, p in enumerate(probes):
                    where = f"{p}_{i}" if j < len(cell.outputs) else f"x{i}.{p[5:]}"
                    dl.append(f".nodeset v({where})={m[f'w{i}_{j}']:.6g}")
            # the DC point: a two-point sweep of an unconnected source (.meas needs a sweep)
            dl += ["VSWEEP n_sweep 0 0", ".dc VSWEEP 0 1 1"]
            for i in range(len(states)):
                dl.append(f".meas dc l{i} find i(VDD_{i}) at=0")
                dl += [f".meas dc o{i}_{o.lower()} find v({node(o)}_{i}) at=0" for o in cell.outputs]

            def parse_dc(md: dict) -> list:
                out = []
                for i, s in enumerate(states):
                    want = logic.outputs(s)
                    for o in cell.outputs:
                        v = md.get(f"o{i}_{o.lower()}")
                        if v is None or abs(v - want[o] * c.vdd) > SETTLED * c.vdd:
                            return [{"error": f"DC state {logic.when(s) or 'tie'}: {o} = {v} V, logic says {want[o]}"}]
                    i_vdd = -md[f"l{i}"]
                    p_w = i_vdd * c.vdd if abs(i_vdd) > DC_ABSTOL else 0.0
                    out.append({"when": logic.when(s), "power": p_w * 1e12})
                return [{"states": out}]
            return Job(cell.name, "leakage", "leak_dc", "\n".join(dl) + "\n", parse_dc)

        def parse(m: dict):
            missing = [k for k in (f"w{i}_{j}" for i in range(len(states)) for j in range(len(probes))) if k not in m]
            return [{"error": f"walk measurement {missing[0]} missing"}] if missing else dc_job(m)
        return [Job(cell.name, "leakage", "leak_walk", "\n".join(lines) + "\n", parse)]
